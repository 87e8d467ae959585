source [file join [file dirname [info script]] models.tcl]

namespace eval sizing {
    variable ota_corners {tt_27 tt_0 tt_70 ss_0 ss_70 ff_0 ff_70 sf_0 fs_0 sf_70 fs_70 ss_0_lowv ff_70_lowv}

    # Requirements of the OTA candidate at every corner
    variable pair_margin_min_v 0.05
    variable tail_margin_min_v 0.05
    variable load_margin_min_v 0.05

    # The offset run biases its samples from a driver of its own, whose
    # threshold mismatch (about 2 mV) moves the first-stage output a little.
    variable offset_bias_spread_v 0.01
    variable offset_samples_min 30

    variable follower_types {nvt lvt}
}

# OTA data files

proc sizing::ota_required_names {} {
    list vcm_v vdd_v m1_w_um m1_l_um m3_w_um m3_l_um i1_ua i2_ua \
        vgs1_v vgs2_v vsg3_v vsg5_v vgs6_v \
        vdsat1_v gm1_us gds1_ns vdsat2_v gm2_us gds2_ns vdsat3_v gm3_us gds3_ns \
        vdsat5_v gm5_us gds5_ns vdsat6_v gm6_us gds6_ns \
        pair_vds_sim_v vsg5_sim_v \
        offset_sigma_sim_mv offset_mean_mv offset_samples offset_gm_us offset_v1_v \
        offset_vcm_v offset_vdd_v offset_m1_w_um offset_m1_l_um offset_m3_w_um offset_m3_l_um offset_i1_ua
}

# Printed only when the deck is asked for the level shift, and then all together
proc sizing::ota_follower_names {} {
    list follower_i_ua follower_nvt_vgs_v follower_lvt_vgs_v follower_nvt_pair_vds_sim_v
}

proc sizing::read_ota_data {path} {
    variable offset_bias_spread_v
    variable offset_samples_min
    lassign [read_table $path "OTA data" "analysis/otadata.sp and analysis/otaoffset.sp write it"] values lines

    set missing {}
    foreach name [ota_required_names] {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$path lacks [join $missing {, }]"
    }
    set followers {}
    set absent {}
    foreach name [ota_follower_names] {
        if {[dict exists $values $name]} {
            lappend followers $name
        } else {
            lappend absent $name
        }
    }
    if {[llength $followers] && [llength $absent]} {
        error "$path has [join $followers {, }] but not [join $absent {, }], which the level shift prints together"
    }

    # Quantities that cannot be zero or negative
    set positive {vcm_v vdd_v m1_w_um m1_l_um m3_w_um m3_l_um i1_ua i2_ua
        vgs1_v vgs2_v vsg3_v vsg5_v vgs6_v
        vdsat1_v gm1_us gds1_ns vdsat2_v gm2_us gds2_ns vdsat3_v gm3_us gds3_ns
        vdsat5_v gm5_us gds5_ns vdsat6_v gm6_us gds6_ns vsg5_sim_v
        offset_sigma_sim_mv offset_gm_us}
    if {[llength $followers]} {
        lappend positive follower_i_ua
    }
    foreach name $positive {
        if {[dict get $values $name] <= 0} {
            error "[entry $path $values $lines $name] must be above zero"
        }
    }
    if {[dict get $values vcm_v] >= [dict get $values vdd_v]} {
        error "[entry $path $values $lines vcm_v] is not below vdd_v = [dict get $values vdd_v]"
    }

    # The samples must be many enough and come from the same candidate and supply
    set samples [dict get $values offset_samples]
    if {$samples != round($samples) || $samples < $offset_samples_min} {
        error "[entry $path $values $lines offset_samples] is not a whole number of $offset_samples_min or more"
    }
    foreach name {vcm_v vdd_v m1_w_um m1_l_um m3_w_um m3_l_um i1_ua} {
        set figure [dict get $values $name]
        if {abs([dict get $values offset_$name] - $figure) > 1e-6 * abs($figure)} {
            error "[entry $path $values $lines offset_$name] differs from $name = $figure, so the offset samples are of another candidate"
        }
    }
    set output [expr {[dict get $values vdd_v] - [dict get $values vsg5_v]}]
    if {abs([dict get $values offset_v1_v] - $output) > $offset_bias_spread_v} {
        error [format "%s is more than %g V from vdd_v - vsg5_v = %.6g V, so the offset samples sit at another bias" \
            [entry $path $values $lines offset_v1_v] $offset_bias_spread_v $output]
    }
    return $values
}

proc sizing::load_ota_corners {folder corners} {
    if {![llength $corners]} {
        error "no OTA corners to load"
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "a corner is listed twice in '$corners'"
    }
    set data {}
    foreach corner $corners {
        if {![regexp {^[a-z]+_-?[0-9]+(_[a-z]+)?$} $corner]} {
            error "corner '$corner' is not PROCESS_TEMPERATURE with an optional suffix (for example ss_0_lowv)"
        }
        dict set data $corner [read_ota_data [file join $folder otadata_$corner.txt]]
    }
    return $data
}

# OTA bench files

proc sizing::read_otabench {path} {
    lassign [read_table $path "OTA bench" "bench/ota.sp writes it through make otabench"] values lines
    set missing {}
    foreach name {a0_db crossover_hz} {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$path lacks [join $missing {, }]"
    }

    # An OTA with a loaded gain of one or less holds no virtual ground, and the
    # lead's first-order model would not hold for it either
    foreach name {a0_db crossover_hz} {
        if {[dict get $values $name] <= 0} {
            error "[entry $path $values $lines $name] must be above zero"
        }
    }
    dict create a0_db [dict get $values a0_db] a0 [expr {pow(10, [dict get $values a0_db] / 20.0)}] \
        crossover_hz [dict get $values crossover_hz]
}

proc sizing::load_otabench {folder corners} {
    set data {}
    foreach corner $corners {
        dict set data $corner [read_otabench [file join $folder otabench_$corner.txt]]
    }
    return $data
}

# Kit mismatch

# Threshold mismatch coefficients of the kit in V um, as the continuous
# models use them: sigma VT = coefficient / sqrt(W L) with W and L in um.
proc sizing::mismatch_coefficients {{path ""}} {
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit's mismatch coefficients cannot be read"
        }
        set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    }
    if {![file exists $path]} {
        error "the kit's model file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set coefficients {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        set name sw_mm_vth0_sky130_fd_pr__$device
        set found [regexp -all -inline -line "(?:^|\[\\s+\])$name\\s*=\\s*(\[^\\s;\]+)" $text]
        if {![llength $found]} {
            error "$path has no $name"
        }
        set values [lsort -unique [lmap {- value} $found {number $value "$path: $name ="}]]
        if {[llength $values] > 1} {
            error "$path gives $name more than once, as [join $values { and }]"
        }
        if {$values <= 0} {
            error "$path: $name = $values must be above zero"
        }
        dict set coefficients $device [lindex $values 0]
    }
    return $coefficients
}

proc sizing::threshold_sigma {coefficient w l} {
    expr {$coefficient / sqrt($w * $l)}
}

# Input offset of the first stage: the pair's threshold difference and the
# loads' difference referred through gm3 / gm1
proc sizing::offset_sigma {sigma1 sigma3 gm1 gm3} {
    expr {sqrt(2 * $sigma1 * $sigma1 + 2 * pow($gm3 / $gm1, 2) * $sigma3 * $sigma3)}
}

# Headroom

# The follower raises the first-stage output by its VGS, which a native
# device can make negative.
proc sizing::first_stage_output {vdd vsg5 {shift 0.0}} {
    expr {$vdd - $vsg5 + $shift}
}

proc sizing::pair_drain_voltage {v1 vcm vgs1} {
    expr {$v1 - ($vcm - $vgs1)}
}

proc sizing::pair_margin {vds vdsat1} {
    expr {$vds - $vdsat1}
}

proc sizing::tail_margin {vcm vgs1 vdsat2} {
    expr {$vcm - $vgs1 - $vdsat2}
}

proc sizing::load_margin {vdd v1 vdsat3} {
    expr {$vdd - $v1 - $vdsat3}
}

proc sizing::room_above {vdd vcm vdsat5} {
    expr {$vdd - $vcm - $vdsat5}
}

proc sizing::room_below {vcm vdsat6} {
    expr {$vcm - $vdsat6}
}

# One corner

# Figures of one corner in volts, with the level shift none, nvt or lvt
proc sizing::ota_figures {values coefficients {shift none}} {
    variable follower_types
    if {$shift ni [concat none $follower_types]} {
        error "level shift '$shift' is none of none, [join $follower_types {, }]"
    }
    dict with values {}
    set follower 0.0
    if {$shift ne "none"} {
        if {![dict exists $values follower_${shift}_vgs_v]} {
            error "the OTA data have no follower_${shift}_vgs_v (run analysis/otadata.sp with follower=1)"
        }
        set follower [dict get $values follower_${shift}_vgs_v]
    }
    set v1 [first_stage_output $vdd_v $vsg5_v $follower]
    set vds [pair_drain_voltage $v1 $vcm_v $vgs1_v]
    set sigma1 [threshold_sigma [dict get $coefficients nfet_01v8_lvt] $m1_w_um $m1_l_um]
    set sigma3 [threshold_sigma [dict get $coefficients pfet_01v8_lvt] $m3_w_um $m3_l_um]
    set figures [dict create shift $shift vgs1 $vgs1_v vsg5 $vsg5_v follower_vgs $follower v1 $v1 \
        pair_vds $vds pair_margin [pair_margin $vds $vdsat1_v] \
        tail_margin [tail_margin $vcm_v $vgs1_v $vdsat2_v] \
        load_margin [load_margin $vdd_v $v1 $vdsat3_v] \
        room_above [room_above $vdd_v $vcm_v $vdsat5_v] room_below [room_below $vcm_v $vdsat6_v] \
        sigma_vt1 $sigma1 sigma_vt3 $sigma3 \
        offset_sigma [offset_sigma $sigma1 $sigma3 $gm1_us $gm3_us] \
        offset_sigma_sim [expr {$offset_sigma_sim_mv * 1e-3}] offset_samples $offset_samples]
    # analysis/otadata.sp has no half circuit with the nfet_01v8_lvt follower
    switch -- $shift {
        none {
            dict set figures pair_vds_sim $pair_vds_sim_v
        }
        nvt {
            dict set figures pair_vds_sim [dict get $values follower_nvt_pair_vds_sim_v]
        }
        default {
            dict set figures pair_vds_sim ""
        }
    }
    return $figures
}

# All corners

# Worst corner of every figure: the least room, the greatest offset
proc sizing::ota_worst {corners} {
    set worst {}
    foreach {name order} {pair_margin least tail_margin least load_margin least
            room_above least room_below least offset_sigma greatest} {
        set values {}
        dict for {corner figures} $corners {
            dict set values $corner [dict get $figures $name]
        }
        dict set worst $name [pick $values $order]
    }
    return $worst
}

proc sizing::ota_rows {worst} {
    variable pair_margin_min_v
    variable tail_margin_min_v
    variable load_margin_min_v
    set rows {}
    foreach {name label limit} [list pair_margin "input pair drain margin" $pair_margin_min_v \
            tail_margin "tail margin" $tail_margin_min_v load_margin "load margin" $load_margin_min_v] {
        lassign [dict get $worst $name] corner value
        lappend rows [check_row $label ">= [expr {$limit * 1e3}] mV" $corner $value [expr {$value >= $limit}]]
    }
    return $rows
}

proc sizing::ota_analyse {data coefficients {shift none}} {
    set corners {}
    dict for {corner values} $data {
        if {[catch {ota_figures $values $coefficients $shift} figures]} {
            error "$corner: $figures"
        }
        dict set corners $corner $figures
    }
    set worst [ota_worst $corners]
    dict create shift $shift corners $corners worst $worst checks [ota_rows $worst] \
        coefficients $coefficients
}

# Document section

proc sizing::ota_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc sizing::millivolts {value} {
    format %.0f [expr {$value * 1e3}]
}

# Markdown section on the OTA candidate's headroom and offset, for the sizing document
proc sizing::ota_section {analysis command} {
    variable pair_margin_min_v
    variable tail_margin_min_v
    variable load_margin_min_v
    set corners [dict get $analysis corners]
    set coefficients [dict get $analysis coefficients]
    set shift [dict get $analysis shift]
    set run "Run: `$command`."

    lappend text "## OTA headroom and offset"
    switch -- $shift {
        none {
            set level "There is no level shift, so the first-stage output V1 sits one VSG5 below VDD."
        }
        nvt {
            set level "An `nfet_03v3_nvt` follower between the stages moves the first-stage output by its own VGS, so V1 = VDD - VSG5 + VGSF. The native device's VGSF is negative, so V1 drops."
        }
        lvt {
            set level "An `nfet_01v8_lvt` follower between the stages raises the first-stage output by its own VGS, so V1 = VDD - VSG5 + VGSF."
        }
    }
    lappend text "Each OTA is a fully balanced two-stage Miller amplifier. The `nfet_01v8_lvt` input pair M1 has its gates on VCM and its body on VSS, its tail M2 sinks 2 I1, and `pfet_01v8_lvt` current sources M3 load it, with their gates on the common-mode feedback. Each first-stage output drives the gate of a common-source `pfet_01v8_lvt` M5, which an `nfet_01v8_lvt` M6 loads. $level Every figure below comes from one device at its own current and bias, simulated alone at each corner (analysis/otadata.sp)."
    lappend text [format "The pair's drain sits at VDS1 = V1 - (VCM - VGS1), which must stay at least %.0f mV above its VDSAT. The tail needs VCM - VGS1 - VDSAT2 of at least %.0f mV and each load VDD - V1 - VDSAT3 of at least %.0f mV. Each output can swing VDD - VCM - VDSAT5 above VCM and VCM - VDSAT6 below it." \
        [expr {$pair_margin_min_v * 1e3}] [expr {$tail_margin_min_v * 1e3}] [expr {$load_margin_min_v * 1e3}]]
    lappend text [format "The input offset comes from the kit's threshold mismatch, sigma VT = A / sqrt(W L), with A = %.4g mV um for `nfet_01v8_lvt` and %.4g mV um for `pfet_01v8_lvt` (the kit's continuous models). The pair and the loads both count, sigma = sqrt(2 sigma VT1^2 + 2 (gm3 / gm1)^2 sigma VT3^2)." \
        [expr {[dict get $coefficients nfet_01v8_lvt] * 1e3}] [expr {[dict get $coefficients pfet_01v8_lvt] * 1e3}]]

    set rows {}
    dict for {corner figures} $corners {
        lappend rows [list $corner [millivolts [dict get $figures vgs1]] [millivolts [dict get $figures vsg5]] \
            [millivolts [dict get $figures pair_vds]] [millivolts [dict get $figures pair_margin]] \
            [millivolts [dict get $figures tail_margin]] [millivolts [dict get $figures load_margin]] \
            [millivolts [dict get $figures room_above]] [millivolts [dict get $figures room_below]] \
            [format %.2f [expr {[dict get $figures offset_sigma] * 1e3}]]]
    }
    lappend text [ota_table {corner {VGS1 (mV)} {VSG5 (mV)} {pair VDS (mV)} {pair margin (mV)} {tail margin (mV)} {load margin (mV)} {room above VCM (mV)} {room below VCM (mV)} {offset sigma (mV)}} $rows]
    lappend text $run

    lappend text "Two second methods check the formulas. A half circuit of the first stage and the driver, with an ideal loop on the load's gate that holds the driver's drain at VCM in place of the common-mode feedback, gives the pair's VDS directly. One hundred samples of the input pair with its loads under the kit's own mismatch (its `_mm` sections, fixed seed, analysis/otaoffset.sp) give the offset spread. The sample sigma of 100 draws carries about 7 % of sampling error (1 / sqrt(2 (N - 1))), and every corner reuses the same draws."
    set rows {}
    dict for {corner figures} $corners {
        set simulated [dict get $figures pair_vds_sim]
        lappend rows [list $corner [millivolts [dict get $figures pair_vds]] \
            [expr {$simulated eq "" ? "none" : [millivolts $simulated]}] \
            [format %.2f [expr {[dict get $figures offset_sigma] * 1e3}]] \
            [format %.2f [expr {[dict get $figures offset_sigma_sim] * 1e3}]]]
    }
    lappend text [ota_table {corner {pair VDS, formula (mV)} {pair VDS, half circuit (mV)} {offset sigma, formula (mV)} {offset sigma, samples (mV)}} $rows]
    lappend text $run

    set rows {}
    foreach check [dict get $analysis checks] {
        lappend rows [list [dict get $check name] [dict get $check limit] [dict get $check corner] \
            [millivolts [dict get $check value]] [expr {[dict get $check pass] ? "pass" : "fail"}]]
    }
    set worst [dict get $analysis worst]
    foreach {name label} {room_above "room above VCM" room_below "room below VCM"} {
        lassign [dict get $worst $name] corner value
        lappend rows [list $label "" $corner [millivolts $value] ""]
    }
    lassign [dict get $worst offset_sigma] corner value
    lappend rows [list "offset sigma" "" $corner [format %.2f [expr {$value * 1e3}]] ""]
    lappend text [ota_table {figure limit {worst corner} {value (mV)} result} $rows]
    lappend text $run
    return [join $text \n\n]
}

# Command line

proc sizing::ota_main {arguments} {
    variable ota_corners
    set options [dict merge [dict create -data build/analysis -corners $ota_corners -shift none] $arguments]
    foreach name [dict keys $options] {
        if {$name ni {-data -corners -shift}} {
            error "unknown option $name (known: -data, -corners, -shift)"
        }
    }
    set data [load_ota_corners [dict get $options -data] [dict get $options -corners]]
    set analysis [ota_analyse $data [mismatch_coefficients] [dict get $options -shift]]
    puts [ota_section $analysis [string trim "tclsh analysis/ota.tcl $arguments"]]
    set passed 1
    foreach check [dict get $analysis checks] {
        if {![dict get $check pass]} {
            set passed 0
        }
    }
    return $passed
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh analysis/ota.tcl ?-data DIR? ?-corners LIST? ?-shift none|nvt|lvt?"
        exit 1
    }
    if {[catch {sizing::ota_main $argv} passed]} {
        puts stderr "error: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
