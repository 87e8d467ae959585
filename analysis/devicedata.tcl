namespace eval sizing {
    variable vc_points_mv {10 25 50 75 100 125 150 175 200 250 300 400 500 600 800 1000 1200}
    variable all_corners {tt_27 tt_0 tt_70 ss_0 ss_70 ff_0 ff_70 sf_0 fs_0}

    # Quads whose incremental G is taken at a large input, for the cubic term
    variable bend_segments {13 6}
    variable nominal tt_27
    variable table_w_um 0.42
    variable table_l_um 20.0

    # G of a table segment must lie within this factor of equation 1 either
    # way.  The nine corners of make devicedata run from 0.75 of it (fs_0, at
    # the knee) to 1.31 (sf_0, at 10 mV), and a figure ten times off falls far outside.
    variable equation_factor 2.0

    # Six-digit figures and the solver's noise stay well inside these
    variable rounding 1e-4
    variable direct_spread 1e-3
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

# Device data files

proc sizing::required_names {} {
    variable vc_points_mv
    variable bend_segments
    set names {vcm_v vdd_v vwell_v vlarge_v kp_ua_v2 vth_v cch_direct_ff_um2 cwell_direct_ff_um2 cj_join_ff
        gmid_nfet_per_v nfet_id_ua nfet_w_um nfet_l_um mim_ff_um2 mim_ff_um}
    set prefixes {g_seg_ns self_seg_ns cch_cross_ff_um2 cwell_cross_ff_um2}
    foreach segments $bend_segments {
        lappend prefixes g_bend_n${segments}_pct
    }
    foreach prefix $prefixes {
        foreach point $vc_points_mv {
            lappend names ${prefix}_$point
        }
    }
    return $names
}

# Lines of name = value, blank lines and # comments, as a dict of values and
# a dict of the line each came from. kind names the file in errors and
# writer the deck that makes it.
proc sizing::read_table {path kind writer} {
    if {![file exists $path]} {
        error "$kind file $path is missing ($writer)"
    }
    if {[catch {open $path} handle]} {
        error "cannot read $kind file $path: $handle"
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
        error "$kind file $path is empty"
    }
    list $values $lines
}

proc sizing::read_device_data {path} {
    variable vc_points_mv
    lassign [read_table $path "device data" "analysis/devicedata.sp writes it"] values lines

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
    foreach {name what} {vcm_v VCM vwell_v {the well voltage} vlarge_v {the large input}} {
        set expected [dict get $data $nominal $name]
        dict for {corner values} $data {
            if {abs([dict get $values $name] - $expected) > 1e-6} {
                error "$corner was run at $what = [dict get $values $name] V and $nominal at $expected V"
            }
        }
    }
}
