#!/usr/bin/env tclsh
# Hand sizing of the notch biquad from the device data of analysis/devicedata.sp

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi 3.14159265358979
    variable boltzmann 1.380649e-23

    # Device data
    variable vc_points_mv {10 25 50 75 100 125 150 175 200 250 300 400 500 600 800 1000 1200}
    variable all_corners {tt_27 tt_0 tt_70 ss_0 ss_70 ff_0 ff_70}
    variable nominal tt_27
    variable table_w_um 0.42
    variable table_l_um 20.0

    # G of a table segment must lie within this factor of equation 1 either
    # way.  The seven corners of make devicedata run from 0.77 of it (ff_70, at
    # the knee) to 1.37 (ss_0, at 10 mV), and a figure ten times off falls far outside.
    variable equation_factor 2.0

    # Six-digit figures and the solver's noise stay well inside these
    variable rounding 1e-4
    variable direct_spread 1e-3

    # Bins of pfet_01v8_lvt
    variable w_min_um 0.42
    variable l_min_um 0.35
    variable l_max_um 20.0

    # Specification and budgets
    variable range_low_hz 80.0
    variable range_high_hz 125.0
    variable depth_min_db 40.0
    variable phase_allotment_deg 0.2
    variable noise_low_hz 10.0
    variable noise_high_hz 110.0
    variable noise_allotment_uv 70.0

    # A compensation capacitor must buy at least this much depth
    variable compensation_gain_db 1.0

    # Depth reported when the phase errors cancel exactly
    variable depth_ceiling_db 120.0

    variable defaults {
        -data {}
        -doc {}
        -sizes {}
        -corners {}
        -a0 1e4
        -fu_hz 200e3
        -beta 1.0
        -vc 0.125
        -c_pf 20.0
        -f0_hz 100.0
        -w_um 0.42
        -l_um 20.0
        -qp 0.7
        -mim_side_um 30.0
    }
}

# Numbers

proc sizing::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what '$text' is not a number"
    }
    scan $text %g value
    if {![finite $value]} {
        error "$what '$text' is too large for a double"
    }
    if {$value == 0 && [regexp {[1-9]} [regsub {[eE].*} $text {}]]} {
        error "$what '$text' is too small for a double"
    }
    return $value
}

proc sizing::finite {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc sizing::degrees {radians} {
    variable pi
    expr {$radians * 180.0 / $pi}
}

proc sizing::radians {degrees} {
    variable pi
    expr {$degrees * $pi / 180.0}
}

# Device data files

proc sizing::required_names {} {
    variable vc_points_mv
    set names {vcm_v vdd_v kp_ua_v2 vth_v cch_direct_ff_um2 cwell_direct_ff_um2 cj_join_ff
        gmid_nfet_per_v nfet_id_ua nfet_w_um nfet_l_um mim_ff_um2 mim_ff_um}
    foreach prefix {g_seg_ns self_seg_ns cch_cross_ff_um2 cwell_cross_ff_um2} {
        foreach point $vc_points_mv {
            lappend names ${prefix}_$point
        }
    }
    return $names
}

proc sizing::read_device_data {path} {
    variable vc_points_mv
    if {![file exists $path]} {
        error "device data file $path is missing (analysis/devicedata.sp writes it)"
    }
    if {[catch {open $path} handle]} {
        error "cannot read device data file $path: $handle"
    }
    set text [read $handle]
    close $handle

    set values {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $number: cannot parse '$line' (expected name = value)"
        }
        if {[dict exists $values $name]} {
            error "$path line $number: $name is given twice"
        }
        if {[catch {number $value "$path line $number: $name ="} parsed]} {
            error $parsed
        }
        dict set values $name $parsed
        dict set lines $name $number
    }
    if {![dict size $values]} {
        error "device data file $path is empty"
    }

    set missing {}
    foreach name [required_names] {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 6} {
        error "$path lacks [join [lrange $missing 0 5] {, }] and [expr {[llength $missing] - 6}] more"
    } elseif {[llength $missing]} {
        error "$path lacks [join $missing {, }]"
    }

    # Quantities that cannot be zero or negative
    set positive {vcm_v vdd_v kp_ua_v2 vth_v cch_direct_ff_um2 cwell_direct_ff_um2
        gmid_nfet_per_v nfet_id_ua nfet_w_um nfet_l_um mim_ff_um2}
    foreach prefix {g_seg_ns self_seg_ns cch_cross_ff_um2 cwell_cross_ff_um2} {
        foreach point $vc_points_mv {
            lappend positive ${prefix}_$point
        }
    }
    foreach name $positive {
        if {[dict get $values $name] <= 0} {
            error "[entry $path $values $lines $name] must be above zero"
        }
    }
    foreach name {cj_join_ff mim_ff_um} {
        if {[dict get $values $name] < 0} {
            error "[entry $path $values $lines $name] must not be negative"
        }
    }
    if {[dict get $values vcm_v] >= [dict get $values vdd_v]} {
        error "[entry $path $values $lines vcm_v] is not below vdd_v = [dict get $values vdd_v]"
    }
    check_device_data $path $values $lines
    return $values
}

# G of one table segment at VC by equation 1, in nS.  The direct device has
# its gate on VSS and the cross device on VC, so G = gA - gB grows as
# K' (W/L) VC until the cross pair turns off at VC = VCM - |V_T|.
proc sizing::equation_conductance {values vc} {
    variable table_w_um
    variable table_l_um
    set overdrive [expr {[dict get $values vcm_v] - [dict get $values vth_v]}]
    expr {[dict get $values kp_ua_v2] * 1e3 * ($table_w_um / $table_l_um) * min($vc, $overdrive)}
}

proc sizing::entry {path values lines name} {
    return "$path line [dict get $lines $name]: $name = [dict get $values $name]"
}

proc sizing::check_device_data {path values lines} {
    variable vc_points_mv
    variable table_w_um
    variable table_l_um
    variable equation_factor
    variable rounding
    variable direct_spread

    if {[dict get $values vth_v] >= [dict get $values vcm_v]} {
        error "[entry $path $values $lines vth_v] is not below vcm_v = [dict get $values vcm_v], so equation 1 gives no G to compare the table with"
    }

    # G against equation 1
    foreach point $vc_points_mv {
        set name g_seg_ns_$point
        set expected [equation_conductance $values [expr {$point / 1000.0}]]
        set ratio [expr {[dict get $values $name] / $expected}]
        if {$ratio > $equation_factor || $ratio < 1.0 / $equation_factor} {
            error [format "%s is %.4g times the %.5g nS of equation 1 with kp_ua_v2 = %s, vth_v = %s and W/L = %g/%g um, outside a factor of %g" \
                [entry $path $values $lines $name] $ratio $expected [dict get $values kp_ua_v2] \
                [dict get $values vth_v] $table_w_um $table_l_um $equation_factor]
        }
    }

    # The cross pair only turns further off as VC rises, so G never falls
    # and the self-admittance gA + gB never drops below G = gA - gB
    set previous ""
    foreach point $vc_points_mv {
        set g [dict get $values g_seg_ns_$point]
        set self [dict get $values self_seg_ns_$point]
        if {$previous ne "" && $g < [dict get $values g_seg_ns_$previous] * (1 - $rounding)} {
            error "[entry $path $values $lines g_seg_ns_$point] is below g_seg_ns_$previous = [dict get $values g_seg_ns_$previous], but G cannot fall as VC rises"
        }
        if {$self < $g * (1 - $rounding)} {
            error "[entry $path $values $lines self_seg_ns_$point] is below g_seg_ns_$point = $g, which would need a negative cross conductance"
        }
        set previous $point
    }

    # Self-admittance plus G is 2 gA, which does not depend on VC.  The median
    # keeps one wrong figure from moving the reference.
    set sums [lsort -real [lmap point $vc_points_mv {
        expr {[dict get $values self_seg_ns_$point] + [dict get $values g_seg_ns_$point]}
    }]]
    set median [lindex $sums [expr {[llength $sums] / 2}]]
    foreach point $vc_points_mv {
        set sum [expr {[dict get $values self_seg_ns_$point] + [dict get $values g_seg_ns_$point]}]
        if {abs($sum - $median) > $direct_spread * $median} {
            error [format "%s and g_seg_ns_%s = %s sum to %g nS, %.3f %% %s the median %g nS over VC, but the sum is 2 gA, which VC does not change" \
                [entry $path $values $lines self_seg_ns_$point] $point [dict get $values g_seg_ns_$point] \
                $sum [expr {100 * abs($sum - $median) / $median}] [expr {$sum > $median ? "above" : "below"}] $median]
        }
    }
}

proc sizing::corner_kelvin {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(-?[0-9]+)$} $corner -> - celsius]} {
        error "corner '$corner' is not PROCESS_TEMPERATURE (for example ss_0)"
    }
    expr {273.15 + $celsius}
}

proc sizing::load_corners {folder corners} {
    variable nominal
    if {$nominal ni $corners} {
        error "the corners must include $nominal, where the sizing is done"
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "a corner is listed twice in '$corners'"
    }
    set data {}
    foreach corner $corners {
        corner_kelvin $corner
        dict set data $corner [read_device_data [file join $folder devicedata_$corner.txt]]
    }
    check_common_mode $data
    return $data
}

# Every corner must come from one VCM, since the sizing fixes it
proc sizing::check_common_mode {data} {
    variable nominal
    set vcm [dict get $data $nominal vcm_v]
    dict for {corner values} $data {
        if {abs([dict get $values vcm_v] - $vcm) > 1e-6} {
            error "$corner was run at VCM = [dict get $values vcm_v] V and $nominal at $vcm V"
        }
    }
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
            error "no table $prefix"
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

# Limits of the inputs

proc sizing::check_geometry {w l} {
    variable w_min_um
    variable l_min_um
    variable l_max_um
    set w [number $w "W"]
    set l [number $l "L per segment"]
    if {$w < $w_min_um} {
        error "W = $w um is below the $w_min_um um of the narrowest pfet_01v8_lvt bin"
    }
    if {$l > $l_max_um} {
        error "L per segment = $l um is above the $l_max_um um of the longest pfet_01v8_lvt bin"
    }
    if {$l < $l_min_um} {
        error "L per segment = $l um is below the $l_min_um um minimum of pfet_01v8_lvt"
    }
    return [list $w $l]
}

proc sizing::check_overdrive {vc} {
    set vc [number $vc "overdrive VC"]
    if {$vc <= 0} {
        error "overdrive VC = $vc V must be above zero (at VC = 0 every quad has G = 0)"
    }
    return $vc
}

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

# Sizing at the nominal corner

proc sizing::size_quads {values options} {
    variable pi
    dict with options {}
    set g_needed [expr {2 * $pi * ${-f0_hz} * ${-c_pf} * 1e-12}]
    set g_one [quad_conductance $values ${-vc} 1 ${-w_um} ${-l_um}]
    set ratio [expr {$g_one / $g_needed}]
    set n [expr {round($ratio)}]
    if {$n < 1} {
        error [format "one segment of %g by %g um gives %.3g nS at VC = %g V, below the %.3g nS that %g Hz needs with %g pF (raise VC or shorten the segment)" \
            ${-w_um} ${-l_um} [expr {$g_one * 1e9}] ${-vc} [expr {$g_needed * 1e9}] ${-f0_hz} ${-c_pf}]
    }
    set nq [expr {max(1, round($n * ${-qp}))}]

    # Equation 1 with the kit's K' and the body-biased threshold
    set kp [expr {[dict get $values kp_ua_v2] * 1e-6}]
    set overdrive_direct [expr {[dict get $values vcm_v] - [dict get $values vth_v]}]
    set lw_quad [expr {$kp * ${-vc} / $g_needed}]
    set lw_two [expr {$overdrive_direct > 0 ? $kp * $overdrive_direct / $g_needed : ""}]
    set g_equation [expr {$kp * (${-w_um} / ${-l_um}) * ${-vc}}]

    # Two-transistor resistor of the same G, gate on VSS
    set n_two [expr {max(1, round([direct_conductance $values ${-w_um} ${-l_um}] / $g_needed))}]

    dict create g_needed $g_needed g_segment $g_one ratio $ratio n $n nq $nq \
        qp [expr {double($nq) / $n}] w ${-w_um} l ${-l_um} \
        lw_quad $lw_quad lw_two $lw_two g_equation $g_equation \
        overdrive_direct $overdrive_direct n_two $n_two \
        kp_ua_v2 [dict get $values kp_ua_v2]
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

proc sizing::depth_row {depths} {
    variable depth_min_db
    lassign [pick $depths least] corner value
    check_row "depth at the lock" ">= $depth_min_db dB" $corner $value [expr {$value >= $depth_min_db}]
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

# One corner

proc sizing::corner_figures {corner values nominal_values design options} {
    variable pi
    dict with options {}
    set n [dict get $design n]
    set nq [dict get $design nq]
    set n_two [dict get $design n_two]
    set w ${-w_um}
    set l ${-l_um}
    set omega [expr {2 * $pi * ${-f0_hz}}]

    set c [expr {${-c_pf} * 1e-12 * [mim_unit $values ${-mim_side_um}] / [mim_unit $nominal_values ${-mim_side_um}]}]

    set g_quad {}
    foreach {vc value} [vc_table $values g_seg_ns] {
        lappend g_quad $vc [quad_conductance $values $vc $n $w $l]
    }
    set g_lock [expr {$omega * $c}]
    set vc_lock [solve_vc $g_quad $g_lock]
    if {$vc_lock eq ""} {
        error [format "%s: the %d-segment quad reaches at most %.3g nS, below the %.3g nS that %g Hz needs with %.3g pF, so it never locks" \
            $corner $n [expr {[table_max $g_quad] * 1e9}] [expr {$g_lock * 1e9}] ${-f0_hz} [expr {$c * 1e12}]]
    }
    set self_segment [expr {[interpolate [vc_table $values self_seg_ns] $vc_lock] * [segment_scale $w $l] * 1e-9}]
    set self_quad [expr {$self_segment / $n}]
    set self_gq [expr {$self_segment / $nq}]
    set g_gq [expr {$g_lock * $n / $nq}]
    set self_ratio [expr {$self_quad / $g_lock}]

    # Range of the notch
    set bottom [expr {[interpolate $g_quad [lindex $g_quad 2]] / (2 * $pi * $c)}]
    set top [expr {[table_max $g_quad] / (2 * $pi * $c)}]
    set overdrive_direct [expr {[dict get $values vcm_v] - [dict get $values vth_v]}]
    set top_equation [expr {$overdrive_direct > 0
        ? [dict get $values kp_ua_v2] * 1e-6 * ($w / $l) * $overdrive_direct / $n / (2 * $pi * $c) : ""}]

    # Channel capacitance, in farads
    set join [expr {[dict get $values cj_join_ff] * 1e-15}]
    set cp_direct [line_capacitance [channel_capacitance $values 0.0] $w $l $n $join]
    set cp_cross [line_capacitance [channel_capacitance $values $vc_lock] $w $l $n $join]
    set cp_residual [expr {$cp_direct - $cp_cross}]
    set residual [expr {-$cp_residual / (6 * $c)}]
    lassign [line_pole $values $w $l $n_two] g_two cp_two wp_two

    # Phase at integrator A, before compensation
    set lead [gain_lead [list $self_ratio $self_ratio] ${-a0}]
    set lag [bandwidth_lag ${-f0_hz} ${-fu_hz} ${-beta}]
    set phase_a [expr {$lead - $lag + $residual}]

    # Feedback factor from the channel capacitance on the virtual ground (Cp / 3 a device)
    set beta_estimate [expr {$c / ($c + 2 * ($cp_direct + $cp_cross) / 3)}]

    set noise [quad_noise_uv [corner_kelvin $corner] $c $g_lock $g_gq \
        [expr {2 * $self_quad}] [expr {$self_quad + $self_gq}]]

    set gm [expr {[dict get $values gmid_nfet_per_v] * [dict get $values nfet_id_ua] * 1e-6}]

    dict create c $c g_lock $g_lock vc_lock $vc_lock self_ratio $self_ratio \
        bottom $bottom top $top top_equation $top_equation overdrive_direct $overdrive_direct \
        cp_direct $cp_direct cp_cross $cp_cross cp_residual $cp_residual residual $residual \
        wp_w0_quad [expr {$cp_residual != 0 ? 6 * $c / abs($cp_residual) : ""}] \
        wp_hz_quad [expr {$cp_residual != 0 ? 6 * $g_lock / abs($cp_residual) / (2 * $pi) : ""}] \
        cp_two $cp_two wp_w0_two [expr {6 * $c / $cp_two}] \
        wp_hz_two [expr {$wp_two / (2 * $pi)}] \
        lead $lead lag $lag phase_a $phase_a phase_12 $residual \
        beta_estimate $beta_estimate noise $noise gm $gm
}

# Compensation

proc sizing::least_depth {corners ratio qp} {
    set least ""
    dict for {corner figures} $corners {
        set depth [depth_db [expr {[dict get $figures phase_a] - $ratio}] [dict get $figures phase_12] $qp]
        if {$least eq "" || $depth < $least} {
            set least $depth
        }
    }
    return $least
}

# A capacitor Cc beside Gin turns integrator A's phase by Cc / C at the lock,
# a lag when it comes from the opposite input phase (beside the cross pair)
# and a lead from the same phase (beside the direct pair).  Drawn from the
# same MIM as C, the ratio holds at every corner.  The least depth has a
# single peak in the ratio, so a ternary search finds it.
proc sizing::choose_compensation {corners qp c_pf} {
    variable compensation_gain_db
    variable phase_allotment_deg
    variable depth_min_db
    set span 0.0
    dict for {corner figures} $corners {
        set span [expr {max($span, abs([dict get $figures phase_a]) + abs([dict get $figures phase_12]))}]
    }
    set low [expr {-2 * $span}]
    set high [expr {2 * $span}]
    for {set step 0} {$step < 200} {incr step} {
        set first [expr {$low + ($high - $low) / 3}]
        set second [expr {$high - ($high - $low) / 3}]
        if {[least_depth $corners $first $qp] < [least_depth $corners $second $qp]} {
            set low $first
        } else {
            set high $second
        }
    }
    set best_ff [expr {round(($low + $high) / 2 * $c_pf * 1e4) / 10.0}]
    set ratio [expr {$best_ff * 1e-3 / $c_pf}]
    set without [least_depth $corners 0.0 $qp]
    set with [least_depth $corners $ratio $qp]
    set kind [expr {$best_ff > 0 ? "cross" : ($best_ff < 0 ? "direct" : "none")}]
    set best [format "%.1f fF %s" [expr {abs($best_ff)}] \
        [expr {$kind eq "cross" ? "from the opposite input phase" : "from the same input phase"}]]

    set phases {}
    set sizes {}
    dict for {corner figures} $corners {
        dict set phases $corner [dict get $figures phase_a]
        dict set sizes $corner [expr {abs([dict get $figures phase_a])}]
    }
    lassign [pick $sizes greatest] worst_corner worst_value
    lassign [pick $phases greatest] lead_corner lead_value
    lassign [pick $phases least] lag_corner lag_value
    set worst_deg [degrees $worst_value]

    if {$worst_deg <= $phase_allotment_deg && $without >= $depth_min_db} {
        set reason [format "without it the phase error at integrator A is at most %.3f degrees (%s), within the %g degree allotment, and the least depth is %.1f dB" \
            $worst_deg $worst_corner $phase_allotment_deg $without]
        if {$kind ne "none"} {
            append reason [format ". The best capacitor, %s, would raise the least depth to %.1f dB" $best $with]
        }
        return [dict create kind none c_ff 0.0 ratio 0.0 without $without with $without reason $reason]
    }
    if {$kind eq "none" || $with - $without < $compensation_gain_db} {
        set reason [format "no fixed capacitor raises the least depth by %g dB or more (%.1f dB at best), since integrator A runs from %.3f degrees at %s to %.3f degrees at %s and one capacitor turns every corner alike" \
            $compensation_gain_db $with [degrees $lag_value] $lag_corner [degrees $lead_value] $lead_corner]
        return [dict create kind none c_ff 0.0 ratio 0.0 without $without with $without reason $reason]
    }
    if {$worst_deg > $phase_allotment_deg} {
        set reason [format "without it the phase error at integrator A reaches %.3f degrees at %s, past the %g degree allotment, and with it the least depth rises from %.1f to %.1f dB" \
            $worst_deg $worst_corner $phase_allotment_deg $without $with]
    } else {
        set reason [format "without it the least depth is %.1f dB, below the %g dB limit, and with it %.1f dB" \
            $without $depth_min_db $with]
    }
    dict create kind $kind c_ff [expr {abs($best_ff)}] ratio $ratio without $without with $with reason $reason
}

# Corners that bound the chosen capacitor: the shallowest of those that a
# slightly larger capacitor would deepen, and of those it would make
# shallower, each as {corner depth}, or "" when no corner moves that way.
proc sizing::compensation_bounds {corners qp ratio} {
    set step [expr {$ratio < 0 ? -1e-6 : 1e-6}]
    set gaining {}
    set losing {}
    dict for {corner figures} $corners {
        set phase_a [dict get $figures phase_a]
        set phase_12 [dict get $figures phase_12]
        set depth [depth_db [expr {$phase_a - $ratio}] $phase_12 $qp]
        set larger [depth_db [expr {$phase_a - $ratio - $step}] $phase_12 $qp]
        if {$larger > $depth} {
            dict set gaining $corner $depth
        } elseif {$larger < $depth} {
            dict set losing $corner $depth
        }
    }
    set bounds {}
    foreach group [list $gaining $losing] {
        lappend bounds [expr {[dict size $group] ? [pick $group least] : ""}]
    }
    return $bounds
}

# Whole analysis

proc sizing::check_options {options} {
    variable defaults
    dict for {name value} $options {
        if {![dict exists $defaults $name]} {
            error "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
    }
    foreach name {-a0 -fu_hz -beta -c_pf -f0_hz -qp -mim_side_um} {
        set value [number [dict get $options $name] "option $name"]
        if {$value <= 0} {
            error "option $name = $value must be above zero"
        }
        dict set options $name $value
    }
    if {[dict get $options -beta] > 1} {
        error "option -beta = [dict get $options -beta] is a feedback factor and cannot exceed 1"
    }
    lassign [check_geometry [dict get $options -w_um] [dict get $options -l_um]] w l
    dict set options -w_um $w
    dict set options -l_um $l
    dict set options -vc [check_overdrive [dict get $options -vc]]
    return $options
}

# One figure of every corner
proc sizing::column {corners name} {
    set values {}
    dict for {corner figures} $corners {
        dict set values $corner [dict get $figures $name]
    }
    return $values
}

proc sizing::analyse {data options} {
    variable pi
    variable nominal
    variable defaults
    variable phase_allotment_deg
    variable vc_points_mv
    set options [check_options [dict merge $defaults $options]]
    if {![dict exists $data $nominal]} {
        error "no device data for $nominal, where the sizing is done"
    }
    check_common_mode $data
    set nominal_values [dict get $data $nominal]
    set top_vc [expr {[lindex $vc_points_mv end] / 1000.0}]
    if {[dict get $options -vc] > $top_vc} {
        error "overdrive VC = [dict get $options -vc] V is above the device data's $top_vc V"
    }
    set design [size_quads $nominal_values $options]
    set qp [dict get $design qp]

    set corners {}
    dict for {corner values} $data {
        dict set corners $corner [corner_figures $corner $values $nominal_values $design $options]
    }

    set compensation [choose_compensation $corners $qp [dict get $options -c_pf]]
    set ratio [dict get $compensation ratio]
    foreach corner [dict keys $corners] {
        set figures [dict get $corners $corner]
        set phase [expr {[dict get $figures phase_a] - $ratio}]
        dict set corners $corner phase_compensated $phase
        dict set corners $corner depth_uncompensated [depth_db [dict get $figures phase_a] [dict get $figures phase_12] $qp]
        dict set corners $corner depth [depth_db $phase [dict get $figures phase_12] $qp]
    }

    set checks [concat [range_rows [column $corners bottom] [column $corners top]] \
        [list [depth_row [column $corners depth]] [phase_row [column $corners phase_compensated]]]]

    # Least OTA figures that keep each term within the allotment alone
    set allotment [radians $phase_allotment_deg]
    lassign [pick [column $corners self_ratio] greatest] ratio_corner ratio_value
    lassign [pick [column $corners gm] least] gm_corner gm_value
    set ota [dict create \
        a0_least [expr {2 * $ratio_value / $allotment}] ratio_corner $ratio_corner \
        fu_least [expr {[dict get $options -f0_hz] / ([dict get $options -beta] * $allotment)}] \
        gm_least $gm_value gm_corner $gm_corner \
        miller_f [expr {$gm_value / (2 * $pi * [dict get $options -fu_hz])}]]

    dict create options $options design $design corners $corners compensation $compensation \
        checks $checks ota $ota data_nominal $nominal_values \
        picks [dict create noise [pick [column $corners noise] greatest] \
            top [pick [column $corners top] least] bottom [pick [column $corners bottom] greatest] \
            depth [pick [column $corners depth] least]] \
        vcm [dict get $nominal_values vcm_v]
}

# Output files

proc sizing::cell_name {w l n} {
    set name_w [string map {. p} [format %g $w]]
    set name_l [string map {. p} [format %g $l]]
    return "lsf_quad_w${name_w}_l${name_l}_n$n"
}

proc sizing::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc sizing::sizes_text {result command} {
    variable nominal
    set design [dict get $result design]
    set compensation [dict get $result compensation]
    set w [format %g [dict get $design w]]
    set l [format %g [dict get $design l]]
    set lines [list "# Generated by analysis/sizing.tcl ($command), do not edit" "set lsf_sizes \{"]
    foreach position {Gin G12 G21 GQ} {
        set n [dict get $design [expr {$position eq "GQ" ? "nq" : "n"}]]
        lappend lines "    $position {w $w l $l n $n cell [cell_name $w $l $n]}"
    }
    lappend lines "    vcm_v [dict get $result vcm]"
    lappend lines "    vc_v [format %.4f [dict get $result corners $nominal vc_lock]]"
    lappend lines "    c_pf [dict get $result options -c_pf]"
    lappend lines "    compensation {kind [dict get $compensation kind] c_ff [dict get $compensation c_ff]}"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc sizing::word_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc sizing::table_text {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc sizing::doc_text {result command} {
    variable nominal
    variable noise_low_hz
    variable noise_high_hz
    variable noise_allotment_uv
    variable phase_allotment_deg
    variable depth_min_db
    variable equation_factor
    variable direct_spread
    set options [dict get $result options]
    set design [dict get $result design]
    set corners [dict get $result corners]
    set compensation [dict get $result compensation]
    set ota [dict get $result ota]
    dict with options {}
    set n [dict get $design n]
    set nq [dict get $design nq]
    set run "Run: `$command`."
    set at_nominal [dict get $corners $nominal]
    set data_nominal [dict get $result data_nominal]
    set kind [dict get $compensation kind]

    lappend text "Generated by analysis/sizing.tcl with `$command`. Edit the script or its device data, not this file."
    lappend text "# Hand sizing of the notch biquad"
    lappend text [format "Each resistor of the biquad is a quad of %s segments of W = %g um and L = %g um a branch. `Gin`, `G12` and `G21` have %d segments and `GQ` has %d, so Qp = %d / %d = %.3f. The signal common mode is VCM = %g V. At tt, 27 C the quads give %g Hz with C = %g pF at VC = %.4f V, against the chosen overdrive of %g V." \
        pfet_01v8_lvt ${-w_um} ${-l_um} $n $nq $nq $n [dict get $design qp] [dict get $result vcm] \
        ${-f0_hz} ${-c_pf} [dict get $at_nominal vc_lock] ${-vc}]

    set rows {}
    foreach position {Gin G12 G21 GQ} {
        set count [expr {$position eq "GQ" ? $nq : $n}]
        lappend rows [list `$position` $count [format %g [expr {$count * ${-l_um}}]] \
            [format %.0f [expr {$count * ${-l_um} / ${-w_um}}]] \
            [format %.2f [expr {[dict get $at_nominal g_lock] * $n / $count * 1e9}]] `[cell_name ${-w_um} ${-l_um} $count]`]
    }
    lappend text [table_text {position segments {length (um)} L/W {G at tt 27 C lock (nS)} cell} $rows]
    lappend text $run

    lappend text "## Element values"
    lappend text "A triode device with no drain-source voltage conducts g = K' (W/L) (V_SG - |V_T|) (equation 1 of Papananos, Georgantas and Tsividis, IEE Proc. Circuits, Devices and Systems, 1997). In the quad the direct pair has its gate on VSS and the cross pair on VC, both at the common mode VCM, so the threshold cancels in the difference and G = gA - gB = K' (W/L) VC, with G defined as i_d / v_d. The integrator then has w0 = G / C."
    lappend text [format "With the data's K' = %.1f uA/V2 at tt, 27 C, %g Hz and %g pF need G = %.3f nS, so equation 1 gives L/W = %.0f for the quad at VC = %g V. A two-transistor resistor of the same G with its gate on VSS has the direct pair's overdrive VCM - |V_T| = %.3f V and needs L/W = %s. The sweep of one segment gives %.1f nS at VC = %g V, where equation 1 gives %.1f nS, that is %.2f segments of %g um, rounded to %d. The two-transistor resistor needs %d segments." \
        [dict get $design kp_ua_v2] ${-f0_hz} ${-c_pf} \
        [expr {[dict get $design g_needed] * 1e9}] [dict get $design lw_quad] ${-vc} \
        [dict get $design overdrive_direct] \
        [expr {[dict get $design lw_two] eq "" ? "no value (the direct pair is off)" : [format %.0f [dict get $design lw_two]]}] \
        [expr {[dict get $design g_segment] * 1e9}] ${-vc} [expr {[dict get $design g_equation] * 1e9}] \
        [dict get $design ratio] ${-l_um} $n [dict get $design n_two]]
    lappend text [format "Every device data file is checked before it is used. At every VC point the swept G of one segment must lie within a factor of %g of equation 1, K' (W/L) min(VC, VCM - |V_T|), with the file's own K' and threshold, so a figure ten times off stops the run with its file and line. G must not fall as VC rises, the self-admittance must not fall below G, and the self-admittance plus G, which is 2 gA, must stay within %g %% of its median over VC. A run that fails any check writes neither this file nor the sizes file." \
        $equation_factor [expr {100 * $direct_spread}]]

    lappend text "## Channel capacitance and the distributed pole"
    lappend text "A long triode channel is a uniform RC line of resistance R and capacitance Cp. Its transfer admittance to a virtual ground is y21 = (1/R) sqrt(sRCp) / sinh(sqrt(sRCp)) = 1/R - s Cp / 6 + 7 s^2 R Cp^2 / 360 - ... (equation 2), so the integrator gains a lag pole at wp = 6 / (R Cp) and wp / w0 = 6 C / Cp (equation 3)."
    set gate_part [dict get $data_nominal cch_direct_ff_um2]
    set well_part [dict get $data_nominal cwell_direct_ff_um2]
    lappend text [format "Cp takes the channel's capacitance to the gate and to the well, because both are AC ground. At tt, 27 C a direct device has %.2f fF/um2 to its gate and %.2f fF/um2 to its well, so the gate part alone would leave Cp %.0f %% low. Each join between two segments adds its junction capacitance at its own place on the line, which counts as cj (N^2 - 1) / N in Cp." \
        $gate_part $well_part [expr {100 * $well_part / ($gate_part + $well_part)}]]
    lappend text "In the quad the first-order terms of the direct and cross pairs subtract, so only the difference of their channel charge, to gate and well alike, is left. The joins sit at the same junction bias in both pairs and cancel. The residual lags G by (Cp,direct - Cp,cross) / (6 C) at the lock. The two-transistor resistor, sized above, is listed for comparison."
    set rows {}
    dict for {corner figures} $corners {
        set quad_wp [expr {[dict get $figures cp_residual] != 0}]
        lappend rows [list $corner [format %.4f [dict get $figures vc_lock]] \
            [format %.3f [expr {[dict get $figures cp_direct] * 1e12}]] \
            [format %.3f [expr {[dict get $figures cp_cross] * 1e12}]] \
            [format %.1f [expr {[dict get $figures cp_residual] * 1e15}]] \
            [expr {$quad_wp ? [format %.1f [expr {[dict get $figures wp_hz_quad] / 1e3}]] : "none"}] \
            [expr {$quad_wp ? [format %.0f [dict get $figures wp_w0_quad]] : "none"}] \
            [format %.4f [degrees [dict get $figures residual]]] \
            [format %.3f [expr {[dict get $figures cp_two] * 1e12}]] \
            [format %.0f [dict get $figures wp_hz_two]] \
            [format %.1f [dict get $figures wp_w0_two]]]
    }
    lappend text [table_text {corner {VC at lock (V)} {Cp direct (pF)} {Cp cross (pF)} {residual Cp (fF)} {quad wp (kHz)} {quad wp / w0} {quad residual (deg)} {two-transistor Cp (pF)} {two-transistor wp (Hz)} {two-transistor wp / w0}} $rows]
    lappend text $run

    lappend text "## Tuning range"
    lappend text [format "The top of the range is the largest G of the %d-segment quad over VC, reached once the cross pair is off, over 2 pi C at the corner. The bottom is G at VC = 10 mV. C at each corner scales the %g pF by the MIM unit of %g by %g um, area and perimeter, against tt. The specification asks for a bottom of 80 Hz or less and a top of 125 Hz or more at every corner. Equation 1 puts the top at K' (W/L) (VCM - |V_T|) / N, shown for comparison." \
        $n ${-c_pf} ${-mim_side_um} ${-mim_side_um}]
    set rows {}
    dict for {corner figures} $corners {
        lappend rows [list $corner [format %.2f [expr {[dict get $figures c] * 1e12}]] \
            [format %.3f [dict get $figures overdrive_direct]] \
            [format %.1f [dict get $figures bottom]] [format %.1f [dict get $figures top]] \
            [expr {[dict get $figures top_equation] eq "" ? "off" : [format %.1f [dict get $figures top_equation]]}]]
    }
    lappend text [table_text {corner {C (pF)} {VCM - abs(V_T) (V)} {bottom (Hz)} {top (Hz)} {top by equation 1 (Hz)}} $rows]
    lappend text $run

    lappend text "## Phase budget and notch depth"
    lappend text [format "The phase error at integrator A is phi = sum(gA + gB) / (A0 G) - w0 / (beta wu) + residual, with both quads `Gin` and `G21` loading the virtual ground, A0 = %g, wu = 2 pi %g Hz and beta = %g. A0 is the real part of 1 / A at %g Hz, which is the DC gain for a one-pole OTA. The channel capacitance on the virtual ground alone would make beta %.3f at tt, 27 C. Only `Gin`'s residual counts at integrator A, because `G21` carries the output, which is zero at the notch. `G12`'s residual moves the zero off the axis, so the depth at the lock is 1 / sqrt(phi^2 + Qp^2 (phi + phi12)^2), which is 1 / (phi sqrt(1 + Qp^2)) when `G12` is exact. A lead counts as positive. The allotment is %g degrees and the limit %g dB." \
        ${-a0} ${-fu_hz} ${-beta} ${-f0_hz} [dict get $at_nominal beta_estimate] $phase_allotment_deg $depth_min_db]
    set rows {}
    dict for {corner figures} $corners {
        set row [list $corner [format %.2f [dict get $figures self_ratio]] \
            [format %.4f [degrees [dict get $figures lead]]] \
            [format %.4f [degrees [dict get $figures lag]]] \
            [format %.4f [degrees [dict get $figures residual]]] \
            [format %.4f [degrees [dict get $figures phase_a]]] \
            [format %.1f [dict get $figures depth_uncompensated]]]
        if {$kind ne "none"} {
            lappend row [format %.4f [degrees [dict get $figures phase_compensated]]] \
                [format %.1f [dict get $figures depth]]
        }
        lappend rows $row
    }
    set header {corner {(gA + gB) / G} {gain lead (deg)} {bandwidth lag (deg)} {residual (deg)}}
    if {$kind eq "none"} {
        lappend header {phi (deg)} {depth (dB)}
    } else {
        lappend header {phi without Cc (deg)} {depth without Cc (dB)} {phi with Cc (deg)} {depth with Cc (dB)}
    }
    lappend text [table_text $header $rows]
    lappend text $run

    lappend text "### Compensation"
    lappend text "A compensation capacitor Cc must sit in parallel with the devices whose term it trims, from the input phase that they carry. Beside `Gin`'s direct pair, from each input phase to the same-side virtual ground of integrator A, it adds s Cc to the differential current and leads by Cc / C. Beside the cross pair, from the opposite input phase, it subtracts s Cc and lags by as much. The distributed residual of a quad is a lag, because the direct pair holds more channel charge than the cross pair, so only the same-phase capacitor can cancel it. From the opposite phase the capacitor adds the same lag again. This corrects the plan, which draws the compensation as a cross-coupled capacitor from the opposite input phase, as in the paper's Fig. 1. That wiring holds only where the resistor it compensates is itself cross-wired. The study bench `bench/integrator.sp` wires its capacitor in parallel with the direct pair."
    if {$kind eq "none"} {
        lappend text "No compensation capacitor is used, because [dict get $compensation reason]."
    } else {
        set ratio_deg [degrees [expr {abs([dict get $compensation ratio])}]]
        set place [expr {$kind eq "direct" ? "beside `Gin`'s direct pair, from the same input phase" : "beside `Gin`'s cross pair, from the opposite input phase"}]
        set turn [expr {$kind eq "direct" ? "lead" : "lag"}]
        set pick [format "A pair of %.1f fF is used %s, because %s. Drawn from the same MIM as C, it turns integrator A by Cc / C = %.3f degrees toward a %s at every corner." \
            [dict get $compensation c_ff] $place [dict get $compensation reason] $ratio_deg $turn]
        set deeper {}
        set shallower {}
        dict for {corner figures} $corners {
            if {[dict get $figures depth] > [dict get $figures depth_uncompensated]} {
                lappend deeper $corner
            } else {
                lappend shallower $corner
            }
        }
        append pick [format " It deepens the notch at %s" [word_list $deeper]]
        if {[llength $shallower]} {
            append pick [format " and costs depth at %s" [word_list $shallower]]
        }
        lassign [compensation_bounds $corners [dict get $design qp] [dict get $compensation ratio]] gaining losing
        if {$gaining ne "" && $losing ne ""} {
            append pick [format ". The value is where %s, which a larger capacitor would deepen, and %s, which it would make shallower, reach about the same depth (%.1f and %.1f dB)" \
                [lindex $gaining 0] [lindex $losing 0] [lindex $gaining 1] [lindex $losing 1]]
        } elseif {$gaining ne ""} {
            append pick [format ". The value is bounded by %s alone, which a larger capacitor would still deepen" [lindex $gaining 0]]
        } elseif {$losing ne ""} {
            append pick [format ". The value is bounded by %s alone, which a larger capacitor would make shallower" [lindex $losing 0]]
        }
        lappend text "$pick."
    }

    lappend text "## OTA"
    lappend text [format "The budget above uses A0 = %g (%.0f dB) and a unity-gain frequency of %g kHz at every corner. On its own the gain lead stays within the %g degree allotment at every corner for A0 of %.0f (%.1f dB) or more, set by (gA + gB) / G at %s, and the bandwidth lag for %.1f kHz or more. The input pair's gm is least at %s, %.2f uS, so a Miller capacitor of %.2f pF or less keeps %g kHz there." \
        ${-a0} [expr {20 * log10(${-a0})}] [expr {${-fu_hz} / 1e3}] $phase_allotment_deg \
        [dict get $ota a0_least] [expr {20 * log10([dict get $ota a0_least])}] [dict get $ota ratio_corner] \
        [expr {[dict get $ota fu_least] / 1e3}] [dict get $ota gm_corner] \
        [expr {[dict get $ota gm_least] * 1e6}] [expr {[dict get $ota miller_f] * 1e12}] [expr {${-fu_hz} / 1e3}]]

    lappend text "## Noise"
    lappend text [format "Every device of a quad adds 4kT g of current noise into its virtual ground, so each quad puts 4kT 2 (gA + gB) into the differential current there. Integrator A's noise reaches the output through G12 / D(s) and integrator B's through s C1 / D(s), with D(s) = s^2 C1 C2 + s C1 GQ + G12 G21. The table gives the differential output noise integrated from %g to %g Hz at the lock, against the quads' allotment of %g uVrms." \
        $noise_low_hz $noise_high_hz $noise_allotment_uv]
    set rows {}
    dict for {corner figures} $corners {
        lappend rows [list $corner [format %.1f [dict get $figures noise]]]
    }
    lappend text [table_text {corner {quad noise (uVrms)}} $rows]
    lappend text $run

    lappend text "## Checks"
    lappend text "Each row takes the worst corner. A corner is picked by its figure alone, so the order of the corners in the input does not change it."
    set rows {}
    foreach check [dict get $result checks] {
        lappend rows [list [dict get $check name] [dict get $check limit] [dict get $check corner] \
            [format %.3f [dict get $check value]] [expr {[dict get $check pass] ? "pass" : "fail"}]]
    }
    lappend text [table_text {check limit {worst corner} value result} $rows]
    lappend text $run
    return "[join $text \n\n]\n"
}

# Command line

proc sizing::main {arguments} {
    variable root
    variable defaults
    variable all_corners
    if {[llength $arguments] % 2} {
        error "usage: tclsh analysis/sizing.tcl ?-data DIR? ?-doc FILE? ?-sizes FILE? ?-a0 A0? ?-fu_hz HZ? ?-beta B? ?-vc V? ?-c_pf PF? ?-f0_hz HZ? ?-w_um UM? ?-l_um UM? ?-qp QP? ?-mim_side_um UM? ?-corners LIST?"
    }
    set options [dict merge $defaults $arguments]
    foreach {name path} {-data build/analysis -doc build/analysis/sizing.md -sizes build/analysis/sizes.tcl} {
        if {[dict get $options $name] eq ""} {
            dict set options $name [file join $root $path]
        }
    }
    if {[dict get $options -corners] eq ""} {
        dict set options -corners $all_corners
    }
    # The output files do not change the figures, so the recorded command leaves them out
    set command [string trim "tclsh analysis/sizing.tcl [dict remove $arguments -doc -sizes]"]

    # A run that fails must leave no sizing behind, not even an older one
    set outputs [list [dict get $options -doc] [dict get $options -sizes]]
    remove_outputs $outputs
    if {[catch {size $options $command} passed details]} {
        remove_outputs $outputs
        return -options $details $passed
    }
    return $passed
}

proc sizing::remove_outputs {paths} {
    foreach path $paths {
        foreach file [list $path $path.part] {
            if {[catch {file lstat $file status}]} {
                continue
            }
            if {$status(type) eq "directory"} {
                error "output $file is a folder"
            }
            file delete $file
        }
    }
}

proc sizing::size {options command} {
    check_options $options
    set data [load_corners [dict get $options -data] [dict get $options -corners]]
    set result [analyse $data $options]

    set failed 0
    foreach check [dict get $result checks] {
        set verdict [expr {[dict get $check pass] ? "pass" : "FAIL"}]
        if {![dict get $check pass]} {
            incr failed
        }
        puts [format "%-4s %-28s %-10s %s at %s" $verdict [dict get $check name] \
            [format %.3f [dict get $check value]] [dict get $check limit] [dict get $check corner]]
    }
    if {$failed} {
        puts "wrote no sizing, since $failed [expr {$failed == 1 ? "check" : "checks"}] failed"
        return 0
    }

    # Both files are written in full before either takes its name
    set texts [list [dict get $options -doc] [doc_text $result $command] \
        [dict get $options -sizes] [sizes_text $result $command]]
    foreach {path text} $texts {
        write_file $path.part $text
    }
    foreach {path text} $texts {
        file rename -force $path.part $path
    }
    puts "wrote [dict get $options -doc] and [dict get $options -sizes]"
    return 1
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch {sizing::main $argv} passed]} {
        puts stderr "error: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
