# Linearity of the quads under signal, and integrator A's swing

source [file join [file dirname [info script]] devicedata.tcl]
source [file join [file dirname [info script]] models.tcl]

namespace eval sizing {
    # Largest 10 Hz signal, differential peak to peak at the output, and the
    # largest 100 Hz interference, differential peak to peak at the input
    variable signal_vpp 0.2
    variable interference_vpp 0.2

    # Each quad's peak swing a side is aimed at half its cross pair's overdrive or less
    variable swing_aim 0.5

    # Offsets are taken at 3 sigma
    variable offset_sigmas 3.0
}

# Mean G shift of a quad under a sine of differential amplitude, as a
# fraction. The incremental G at a differential input v is G0 (1 + bend) with
# bend = 3 G3 v^2 / G0, so a small pilot riding on the sine sees a mean of
# G0 (1 + bend (amplitude / v)^2 / 2).
proc sizing::quad_shift {bend_pct amplitude vlarge} {
    if {$vlarge <= 0} {
        error "the large input of the bend table is $vlarge V, not above zero"
    }
    expr {0.5 * $bend_pct / 100.0 * pow($amplitude / $vlarge, 2)}
}

# The zero sits at sqrt(Gin G12 / (C1 Cf)), so it moves by half the sum
proc sizing::notch_shift {shift_in shift_12} {
    expr {($shift_in + $shift_12) / 2.0}
}

# Depth at the small-signal lock with the zero moved by shift. The lock's
# mistuning of G leaves phase_a in one part of H and Qp (phase_a + phase_12)
# in the other. The signal comes after the lock, and a zero moved by shift
# adds -2 Qp shift to the first part, so a lag and a falling G partly cancel
# rather than adding in quadrature.
proc sizing::signal_depth_db {phase_a phase_12 qp shift} {
    variable depth_ceiling_db
    set residue [expr {hypot($phase_a - 2 * $qp * $shift, $qp * ($phase_a + $phase_12))}]
    if {$residue <= pow(10, -$depth_ceiling_db / 20.0)} {
        return $depth_ceiling_db
    }
    expr {-20 * log10($residue)}
}

# Cross pair overdrive at the lock, VCM - VC - |V_T|, with the wells on the
# threshold's own bias
proc sizing::cross_overdrive {vcm vth vc} {
    expr {$vcm - $vc - $vth}
}

# Swing a side of integrator A. gq_g12 is GQ / G12 and k the scaling of C1
# and G12. ratio is (gA + gB) / G of the quads on a virtual ground, sigma_a
# and sigma_b are the two OTAs' input offset sigmas in volts, signal is the
# output's amplitude a side and interference the input's. Integrator A
# carries GQ / G12 of the output in the passband and k of the input at the
# notch, where Gin / (w0 C1) = k.
proc sizing::swing_need {gq_g12 k ratio sigma_a sigma_b signal interference} {
    variable offset_sigmas
    set share [expr {$gq_g12 * $signal}]
    set notch [expr {$k * $interference}]
    set gain_a [expr {2 * $gq_g12 * $ratio}]
    set gain_b [expr {(1 + $gq_g12) * $ratio}]
    set offset [expr {$offset_sigmas * hypot($gain_a * $sigma_a, $gain_b * $sigma_b)}]
    dict create share $share notch $notch gain_a $gain_a gain_b $gain_b offset $offset \
        total [expr {$share + $notch + $offset}]
}

# Swing a side of integrator B, the filter's output, which carries
# 2 (gA + gB) / G of OTA A's offset and none of its own at DC
proc sizing::output_need {ratio sigma_a signal} {
    variable offset_sigmas
    expr {$signal + $offset_sigmas * 2 * $ratio * $sigma_a}
}

# Bend of an n-segment quad at vc, in percent, from the device data's table
proc sizing::bend {values segments vc} {
    variable bend_segments
    if {$segments ni $bend_segments} {
        error "the device data bends only quads of [join $bend_segments { and }] segments, not $segments"
    }
    interpolate [vc_table $values g_bend_n${segments}_pct] $vc
}

proc sizing::signal_depth_row {depths} {
    depth_row $depths "depth with the 10 Hz signal"
}

proc sizing::swing_row {ratios} {
    variable swing_aim
    lassign [pick $ratios greatest] corner value
    check_row "quad swing over cross overdrive" "<= $swing_aim" $corner $value [expr {$value <= $swing_aim}]
}

# Integrator A's and the output's swing need a side at one corner, with
# both OTAs at the same input offset sigma
proc sizing::corner_swing {design ratio sigma} {
    variable signal_vpp
    variable interference_vpp
    set side [expr {$signal_vpp / 4}]
    set gq_g12 [expr {double([dict get $design n12]) / [dict get $design nq]}]
    set need [swing_need $gq_g12 [dict get $design k] $ratio $sigma $sigma $side [expr {$interference_vpp / 4}]]
    list $need [output_need $ratio $sigma $side]
}

# Room left between an OTA's output range and a swing need, in mV
proc sizing::room_row {name rooms} {
    lassign [pick $rooms least] corner value
    check_row $name ">= 0 mV" $corner [expr {$value * 1e3}] [expr {$value >= 0}]
}
