source [file join [file dirname [info script]] devicedata.tcl]

namespace eval sizing {
    variable pi 3.14159265358979
    variable boltzmann 1.380649e-23

    # Specification and budgets
    variable range_low_hz 80.0
    variable range_high_hz 125.0
    variable depth_min_db 40.0
    variable phase_allotment_deg 0.2
    variable noise_low_hz 10.0
    variable noise_high_hz 110.0
    variable noise_allotment_uv 70.0

    # Depth reported when the phase errors cancel exactly
    variable depth_ceiling_db 120.0
}

# Angles

proc sizing::degrees {radians} {
    variable pi
    expr {$radians * 180.0 / $pi}
}

proc sizing::radians {degrees} {
    variable pi
    expr {$degrees * $pi / 180.0}
}

# Tables against VC

# At VC = 0 both pairs have the same gate, so G = 0, gB = gA and the
# cross device holds the direct device's channel charge.
proc sizing::vc_table {values prefix} {
    variable vc_points_mv
    set first [lindex $vc_points_mv 0]
    switch -- $prefix {
        g_seg_ns {
            set start 0.0
        }
        self_seg_ns {
            set start [expr {[dict get $values self_seg_ns_$first] + [dict get $values g_seg_ns_$first]}]
        }
        cch_cross_ff_um2 {
            set start [dict get $values cch_direct_ff_um2]
        }
        cwell_cross_ff_um2 {
            set start [dict get $values cwell_direct_ff_um2]
        }
        default {
            # A bend table holds its first value below the first point
            if {![regexp {^g_bend_n[0-9]+_pct$} $prefix]} {
                error "no table $prefix"
            }
            set start [dict get $values ${prefix}_$first]
        }
    }
    set table [list 0.0 $start]
    foreach point $vc_points_mv {
        lappend table [expr {$point / 1000.0}] [dict get $values ${prefix}_$point]
    }
    return $table
}

proc sizing::interpolate {table vc} {
    set last [lindex $table end-1]
    if {$vc < 0 || $vc > $last} {
        error "VC = $vc V is outside the device data (0 to $last V)"
    }
    foreach {v0 y0} [lrange $table 0 end-2] {v1 y1} [lrange $table 2 end] {
        if {$v1 eq ""} {
            break
        }
        if {$vc <= $v1} {
            return [expr {$y0 + ($y1 - $y0) * ($vc - $v0) / ($v1 - $v0)}]
        }
    }
    return [lindex $table end]
}

# Lowest VC at which the table reaches target, or "" when it never does
proc sizing::solve_vc {table target} {
    set pairs {}
    foreach {vc value} $table {
        lappend pairs [list $vc $value]
    }
    foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
        lassign $low v0 y0
        lassign $high v1 y1
        if {$y0 <= $target && $target <= $y1 && $y1 > $y0} {
            return [expr {$v0 + ($v1 - $v0) * ($target - $y0) / ($y1 - $y0)}]
        }
    }
    return ""
}

proc sizing::table_max {table} {
    set largest ""
    foreach {vc value} $table {
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# Conductance

# Conductance of one segment of W by L, scaled from the 0.42 by 20 um table
proc sizing::segment_scale {w l} {
    variable table_w_um
    variable table_l_um
    expr {($w / $table_w_um) * ($table_l_um / $l)}
}

# G of an N-segment quad at VC, in siemens
proc sizing::quad_conductance {values vc n w l} {
    expr {[interpolate [vc_table $values g_seg_ns] $vc] * [segment_scale $w $l] * 1e-9 / $n}
}

# gA does not depend on VC, and at any VC it is (self + G) / 2
proc sizing::direct_conductance {values w l} {
    expr {([dict get $values self_seg_ns_10] + [dict get $values g_seg_ns_10]) / 2
        * [segment_scale $w $l] * 1e-9}
}

# Capacitance

# Unit of the MIM array at one corner, area and perimeter, in fF
proc sizing::mim_unit {values side} {
    expr {[dict get $values mim_ff_um2] * $side * $side + [dict get $values mim_ff_um] * 4 * $side}
}

# Channel capacitance per area of a device with its gate at vc, in F/um2.
# Gate and well are both AC ground, so Cp takes both.  At vc = 0 this is
# the direct device.
proc sizing::channel_capacitance {values vc} {
    expr {([interpolate [vc_table $values cch_cross_ff_um2] $vc]
        + [interpolate [vc_table $values cwell_cross_ff_um2] $vc]) * 1e-15}
}

# A join at fraction x along the line adds c x (1 - x) to the first-order
# term, the same weight that gives a uniform line its Cp / 6.  Summed over the
# N - 1 joins this is c (N^2 - 1) / (6 N), so the joins count as c (N^2 - 1) / N in Cp.
proc sizing::line_capacitance {per_area w l n join} {
    expr {$per_area * $w * $l * $n + $join * ($n * $n - 1.0) / $n}
}

# Two-transistor line of n segments with its gate on VSS: G in siemens,
# Cp in farads and the distributed pole wp = 6 G / Cp in rad/s
proc sizing::line_pole {values w l n} {
    set g [expr {[direct_conductance $values $w $l] / $n}]
    set cp [line_capacitance [channel_capacitance $values 0.0] $w $l $n \
        [expr {[dict get $values cj_join_ff] * 1e-15}]]
    list $g $cp [expr {6 * $g / $cp}]
}

# Phase budget

# Lead of finite gain, loaded by the self-admittance (gA + gB) / G of every quad on the node
proc sizing::gain_lead {ratios a0} {
    set sum 0.0
    foreach ratio $ratios {
        set sum [expr {$sum + $ratio}]
    }
    expr {$sum / $a0}
}

proc sizing::bandwidth_lag {f0 fu beta} {
    expr {$f0 / ($beta * $fu)}
}

# Integrator A's output sits 90 degrees from the input at the zero, so the lock
# lands near it.  A phase error phi at integrator A leaves |H| = phi sqrt(1 + Qp^2)
# at the lock.  A phase error of G12 against Cf moves the zero off the axis and
# adds Qp phi12 to the real part, hence the hypot below.  G21 and GQ only move
# the poles.  Both phases count a lead as positive.
proc sizing::depth_db {phase_a phase_12 qp} {
    variable depth_ceiling_db
    set residue [expr {hypot($phase_a, $qp * ($phase_a + $phase_12))}]
    if {$residue <= pow(10, -$depth_ceiling_db / 20.0)} {
        return $depth_ceiling_db
    }
    expr {-20 * log10($residue)}
}

# Worst corner

# Ties go to the first corner name in sorted order, so the pick never
# depends on the order of the corners in the input.
proc sizing::pick {values order} {
    if {$order ni {greatest least}} {
        error "pick order '$order' is neither greatest nor least"
    }
    if {![dict size $values]} {
        error "no corners to pick from"
    }
    set best ""
    foreach corner [lsort [dict keys $values]] {
        set value [dict get $values $corner]
        if {![finite $value]} {
            error "$corner has no figure to compare ('$value')"
        }
        if {$best eq "" || ($order eq "greatest" && $value > $best_value)
                || ($order eq "least" && $value < $best_value)} {
            set best $corner
            set best_value $value
        }
    }
    list $best $best_value
}

# Checks

proc sizing::check_row {name limit corner value pass} {
    dict create name $name limit $limit corner $corner value $value pass $pass
}

proc sizing::range_rows {bottoms tops} {
    variable range_low_hz
    variable range_high_hz
    lassign [pick $bottoms greatest] low_corner low_value
    lassign [pick $tops least] high_corner high_value
    list \
        [check_row "lowest notch" "<= $range_low_hz Hz" $low_corner $low_value \
            [expr {$low_value <= $range_low_hz}]] \
        [check_row "highest notch" ">= $range_high_hz Hz" $high_corner $high_value \
            [expr {$high_value >= $range_high_hz}]]
}

proc sizing::depth_row {depths {name "depth at the lock"}} {
    variable depth_min_db
    lassign [pick $depths least] corner value
    check_row $name ">= $depth_min_db dB" $corner $value [expr {$value >= $depth_min_db}]
}

proc sizing::phase_row {phases} {
    variable phase_allotment_deg
    set sizes {}
    dict for {corner phase} $phases {
        dict set sizes $corner [expr {abs([degrees $phase])}]
    }
    lassign [pick $sizes greatest] corner value
    check_row "phase error at integrator A" "<= $phase_allotment_deg deg" $corner $value \
        [expr {$value <= $phase_allotment_deg}]
}

# Noise

# Each device adds 4kT g into its virtual ground, so a quad puts 4kT 2 (gA + gB)
# into the differential current i_d there.  From integrator A the output
# sees G12 / D and from integrator B s C1 / D.
proc sizing::quad_noise_uv {kelvin c g gq self_a self_b} {
    variable pi
    variable boltzmann
    variable noise_low_hz
    variable noise_high_hz
    set density_a [expr {4 * $boltzmann * $kelvin * 2 * $self_a}]
    set density_b [expr {4 * $boltzmann * $kelvin * 2 * $self_b}]
    set steps 2000
    set step [expr {($noise_high_hz - $noise_low_hz) / $steps}]
    set sum 0.0
    for {set index 0} {$index <= $steps} {incr index} {
        set omega [expr {2 * $pi * ($noise_low_hz + $index * $step)}]
        set real [expr {$g * $g - $omega * $omega * $c * $c}]
        set imaginary [expr {$omega * $c * $gq}]
        set magnitude [expr {$real * $real + $imaginary * $imaginary}]
        set density [expr {($g * $g * $density_a + $omega * $omega * $c * $c * $density_b) / $magnitude}]
        set weight [expr {$index == 0 || $index == $steps ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $density}]
    }
    expr {sqrt($sum * $step / 3) * 1e6}
}
