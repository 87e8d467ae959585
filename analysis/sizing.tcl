#!/usr/bin/env tclsh
# Hand sizing of the notch biquad from the device data of analysis/devicedata.sp

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Bins of pfet_01v8_lvt
    variable w_min_um 0.42
    variable l_min_um 0.35
    variable l_max_um 20.0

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
        -g12_n 6
        -offset_mv 1.0
        -ota {}
        -otabench {}
    }
}

source [file join [file dirname [info script]] devicedata.tcl]
source [file join [file dirname [info script]] models.tcl]
source [file join [file dirname [info script]] compensation.tcl]
source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] ota.tcl]
source [file join [file dirname [info script]] document.tcl]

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

    # Integrator A scaled by k = n12 / n, C1 and G12 raised together by 1 / k
    set n12 ${-g12_n}
    if {$n12 > $n} {
        error "G12 of $n12 segments is more than the $n of Gin, so integrator A would swing more, not less"
    }

    # Equation 1 with the kit's K' and the body-biased threshold
    set kp [expr {[dict get $values kp_ua_v2] * 1e-6}]
    set overdrive_direct [expr {[dict get $values vcm_v] - [dict get $values vth_v]}]
    set lw_quad [expr {$kp * ${-vc} / $g_needed}]
    set lw_two [expr {$overdrive_direct > 0 ? $kp * $overdrive_direct / $g_needed : ""}]
    set g_equation [expr {$kp * (${-w_um} / ${-l_um}) * ${-vc}}]

    # Two-transistor resistor of the same G, gate on VSS
    set n_two [expr {max(1, round([direct_conductance $values ${-w_um} ${-l_um}] / $g_needed))}]

    dict create g_needed $g_needed g_segment $g_one ratio $ratio n $n nq $nq n12 $n12 \
        k [expr {double($n12) / $n}] \
        qp [expr {double($nq) / $n}] w ${-w_um} l ${-l_um} \
        lw_quad $lw_quad lw_two $lw_two g_equation $g_equation \
        overdrive_direct $overdrive_direct n_two $n_two \
        kp_ua_v2 [dict get $values kp_ua_v2]
}

# One corner

proc sizing::corner_figures {corner values nominal_values design options} {
    variable pi
    variable phase_allotment_deg
    dict with options {}
    set n [dict get $design n]
    set nq [dict get $design nq]
    set n_two [dict get $design n_two]
    set n12 [dict get $design n12]
    set k [dict get $design k]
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

    # G12 is k of the length at 1 / k of the conductance, so its lag is
    # -w0 dCp12 / (6 G12) with G12 = w0 C / k
    set cp_residual_12 [expr {[line_capacitance [channel_capacitance $values 0.0] $w $l $n12 $join]
        - [line_capacitance [channel_capacitance $values $vc_lock] $w $l $n12 $join]}]
    set residual_12 [expr {-$cp_residual_12 * $k / (6 * $c)}]
    lassign [line_pole $values $w $l $n_two] g_two cp_two wp_two

    # Phase at integrator A, before compensation
    # C1 = C / k, so the lead of the self-admittance against w0 C1 is k of the plan's
    set lead [expr {$k * [gain_lead [list $self_ratio $self_ratio] ${-a0}]}]
    set lag [bandwidth_lag ${-f0_hz} ${-fu_hz} ${-beta}]
    set phase_a [expr {$lead - $lag + $residual}]

    # Least A0 that keeps the gain lead alone within the allotment
    set a0_least [expr {2 * $k * $self_ratio / [radians $phase_allotment_deg]}]

    # Feedback factor from the channel capacitance on the virtual ground (Cp / 3 a device)
    set beta_estimate [expr {$c / ($c + 2 * ($cp_direct + $cp_cross) / 3)}]

    # Scaling leaves both noise transfers to the output as they were, and
    # G12's own noise current grows with its self-admittance
    set self_12 [expr {$self_segment / $n12}]
    set noise [quad_noise_uv [corner_kelvin $corner] $c $g_lock $g_gq \
        [expr {2 * $self_quad}] [expr {$self_12 + $self_gq}]]

    # Linearity under the 10 Hz signal: Gin carries the input, G12 integrator A
    variable signal_vpp
    variable interference_vpp
    set signal_amplitude [expr {$signal_vpp / 2}]
    set gq_g12 [expr {double($n12) / $nq}]
    set vlarge [dict get $values vlarge_v]
    set shift_in [quad_shift [bend $values $n $vc_lock] $signal_amplitude $vlarge]
    set shift_12 [quad_shift [bend $values $n12 $vc_lock] [expr {$gq_g12 * $signal_amplitude}] $vlarge]
    set shift [notch_shift $shift_in $shift_12]
    set cross [cross_overdrive [dict get $values vcm_v] [dict get $values vth_v] $vc_lock]

    # Signal a side on each quad, and Gin's with the interference added
    set side [expr {$signal_amplitude / 2}]
    set interference_side [expr {$interference_vpp / 4}]

    set gm [expr {[dict get $values gmid_nfet_per_v] * [dict get $values nfet_id_ua] * 1e-6}]

    dict create c $c g_lock $g_lock vc_lock $vc_lock self_ratio $self_ratio \
        bottom $bottom top $top top_equation $top_equation overdrive_direct $overdrive_direct \
        cp_direct $cp_direct cp_cross $cp_cross cp_residual $cp_residual residual $residual \
        wp_w0_quad [expr {$cp_residual != 0 ? 6 * $c / abs($cp_residual) : ""}] \
        wp_hz_quad [expr {$cp_residual != 0 ? 6 * $g_lock / abs($cp_residual) / (2 * $pi) : ""}] \
        cp_two $cp_two wp_w0_two [expr {6 * $c / $cp_two}] \
        wp_hz_two [expr {$wp_two / (2 * $pi)}] \
        a0 ${-a0} fu_hz ${-fu_hz} beta ${-beta} a0_least $a0_least \
        lead $lead lag $lag phase_a $phase_a phase_12 $residual_12 residual_12 $residual_12 \
        shift_in $shift_in shift_12 $shift_12 shift $shift cross $cross \
        swing_ratio [expr {$cross > 0 ? $side / $cross : ""}] \
        swing_ratio_both [expr {$cross > 0 ? ($side + $interference_side) / $cross : ""}] \
        beta_estimate $beta_estimate noise $noise gm $gm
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
    set n12 [dict get $options -g12_n]
    if {![string is digit -strict $n12] || [scan $n12 %d] < 1} {
        error "option -g12_n = $n12 is not a whole number of segments of one or more"
    }
    dict set options -g12_n [scan $n12 %d]
    set offset [number [dict get $options -offset_mv] "option -offset_mv"]
    if {$offset <= 0} {
        error "option -offset_mv = $offset must be above zero"
    }
    dict set options -offset_mv $offset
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

proc sizing::analyse {data options {ota {}} {otabench {}}} {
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

    # The OTA bench's crossover is the loop's, so it holds the feedback factor
    set corners {}
    dict for {corner values} $data {
        set corner_options $options
        if {$otabench ne ""} {
            if {![dict exists $otabench $corner]} {
                error "the OTA bench has no corner $corner"
            }
            set bench [dict get $otabench $corner]
            dict set corner_options -a0 [dict get $bench a0]
            dict set corner_options -fu_hz [dict get $bench crossover_hz]
            dict set corner_options -beta 1.0
        }
        dict set corners $corner [corner_figures $corner $values $nominal_values $design $corner_options]
    }

    set compensation [choose_compensation $corners $qp [dict get $options -c_pf]]
    set ratio [dict get $compensation ratio]
    foreach corner [dict keys $corners] {
        set figures [dict get $corners $corner]
        set phase [expr {[dict get $figures phase_a] - $ratio}]
        dict set corners $corner phase_compensated $phase
        dict set corners $corner depth_uncompensated [depth_db [dict get $figures phase_a] [dict get $figures phase_12] $qp]
        dict set corners $corner depth [depth_db $phase [dict get $figures phase_12] $qp]
        dict set corners $corner depth_signal [signal_depth_db $phase [dict get $figures phase_12] $qp [dict get $figures shift]]
    }

    set checks [concat [range_rows [column $corners bottom] [column $corners top]] \
        [list [depth_row [column $corners depth]] [phase_row [column $corners phase_compensated]] \
            [signal_depth_row [column $corners depth_signal]] [swing_row [column $corners swing_ratio]]]]

    # Swing needs, with the OTA's Pelgrom offset and room at each corner where
    # OTA data are given, and with -offset_mv where not
    foreach corner [dict keys $corners] {
        set sigma [expr {[dict get $options -offset_mv] * 1e-3}]
        if {$ota ne ""} {
            if {![dict exists $ota corners $corner]} {
                error "the OTA data have no corner $corner"
            }
            set sigma [dict get $ota corners $corner offset_sigma]
        }
        lassign [corner_swing $design [dict get $corners $corner self_ratio] $sigma] need output_need
        dict set corners $corner need $need
        dict set corners $corner output_need $output_need
    }
    if {$ota ne ""} {
        foreach corner [dict keys $corners] {
            set amplifier [dict get $ota corners $corner]
            set need [dict get $corners $corner need]
            set output_need [dict get $corners $corner output_need]
            dict set corners $corner room_a [expr {[dict get $amplifier room_above] - [dict get $need total]}]
            dict set corners $corner room_out [expr {[dict get $amplifier room_above] - $output_need}]
            dict set corners $corner amplifier $amplifier
        }
        lappend checks [room_row "integrator A's swing within the OTA" [column $corners room_a]] \
            [room_row "output swing within the OTA" [column $corners room_out]]
        set checks [concat $checks [lmap check [dict get $ota checks] {
            dict set check value [expr {[dict get $check value] * 1e3}]
        }]]
    }

    # Least OTA figures that keep each term within the allotment alone
    set allotment [radians $phase_allotment_deg]
    lassign [pick [column $corners self_ratio] greatest] ratio_corner ratio_value
    lassign [pick [column $corners gm] least] gm_corner gm_value
    set least [dict create \
        a0_least [expr {2 * [dict get $design k] * $ratio_value / $allotment}] ratio_corner $ratio_corner \
        fu_least [expr {[dict get $options -f0_hz] / (($otabench eq "" ? [dict get $options -beta] : 1.0) * $allotment)}] \
        gm_least $gm_value gm_corner $gm_corner \
        miller_f [expr {$gm_value / (2 * $pi * [dict get $options -fu_hz])}]]

    dict create options $options design $design corners $corners compensation $compensation \
        checks $checks least $least amplifier $ota otabench $otabench data_nominal $nominal_values \
        picks [dict create noise [pick [column $corners noise] greatest] \
            top [pick [column $corners top] least] bottom [pick [column $corners bottom] greatest] \
            depth [pick [column $corners depth] least]] \
        vcm [dict get $nominal_values vcm_v] vwell [dict get $nominal_values vwell_v]
}

# Output files

proc sizing::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Command line

proc sizing::main {arguments} {
    variable root
    variable defaults
    variable all_corners
    if {[llength $arguments] % 2} {
        error "usage: tclsh analysis/sizing.tcl ?-data DIR? ?-doc FILE? ?-sizes FILE? ?-a0 A0? ?-fu_hz HZ? ?-beta B? ?-vc V? ?-c_pf PF? ?-f0_hz HZ? ?-w_um UM? ?-l_um UM? ?-qp QP? ?-mim_side_um UM? ?-g12_n N? ?-offset_mv MV? ?-ota DIR? ?-otabench DIR? ?-corners LIST?"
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
    if {[catch {
        foreach name {-a0 -fu_hz -beta} {
            if {[dict get $options -otabench] ne "" && [dict exists $arguments $name]} {
                error "option $name cannot go with -otabench, whose tables give A0 and the crossover at every corner"
            }
        }
        size $options $command
    } passed details]} {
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
    set ota {}
    if {[dict get $options -ota] ne ""} {
        variable ota_corners
        set ota [ota_analyse [load_ota_corners [dict get $options -ota] $ota_corners] [mismatch_coefficients]]
    }
    set otabench {}
    if {[dict get $options -otabench] ne ""} {
        set otabench [load_otabench [dict get $options -otabench] [dict keys $data]]
    }
    set result [analyse $data $options $ota $otabench]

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
