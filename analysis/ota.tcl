source [file join [file dirname [info script]] models.tcl]

namespace eval sizing {
    variable ota_corners {tt_27 tt_0 tt_70 ss_0 ss_70 ff_0 ff_70 sf_0 fs_0 sf_70 fs_70 ss_0_lowv ff_70_lowv}

    # Requirements of lsf_ota at every corner
    variable pair_margin_min_v 0.05
    variable tail_margin_min_v 0.05
    variable load_margin_min_v 0.05

    # The offset run biases its samples from a driver of its own, whose
    # threshold mismatch (about 2 mV) moves the first-stage output a little.
    variable offset_bias_spread_v 0.01
    variable offset_samples_min 30

    variable follower_types {nvt lvt}

    # Deck parameters of W, L and units of each device
    variable deck_parameters {M1 {w1 l1 nf1} M2 {w2 l2 n2} M3 {w3 l3 n3} M5 {w5 l5 n5} M6 {w6 l6 n6}}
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

# Sizes of the other devices and units in parallel, which older tables lack.
# Widths are of all units together, as m1_w_um and m3_w_um are.
proc sizing::ota_size_names {} {
    list m1_units m2_w_um m2_l_um m2_units m3_units m5_w_um m5_l_um m5_units m6_w_um m6_l_um m6_units
}

# Names that must agree between the corners of one OTA
proc sizing::ota_design_names {} {
    concat {vcm_v m1_w_um m1_l_um m3_w_um m3_l_um i1_ua i2_ua} [ota_size_names]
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
    foreach {group reason} {follower "the level shift prints together" size "the decks print together"} {
        set present {}
        set absent {}
        foreach name [ota_${group}_names] {
            if {[dict exists $values $name]} {
                lappend present $name
            } else {
                lappend absent $name
            }
        }
        if {[llength $present] && [llength $absent]} {
            error "$path has [join $present {, }] but not [join $absent {, }], which $reason"
        }
        set ${group}s $present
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
    lappend positive {*}$sizes
    foreach name $positive {
        if {[dict get $values $name] <= 0} {
            error "[entry $path $values $lines $name] must be above zero"
        }
    }
    if {[dict get $values vcm_v] >= [dict get $values vdd_v]} {
        error "[entry $path $values $lines vcm_v] is not below vdd_v = [dict get $values vdd_v]"
    }
    foreach name $sizes {
        if {[string match *_units $name] && [dict get $values $name] != round([dict get $values $name])} {
            error "[entry $path $values $lines $name] is not a whole number of units"
        }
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

    # A table left from other sizes must not mix in
    set first [lindex $corners 0]
    set reference [dict get $data $first]
    foreach corner [lrange $corners 1 end] {
        set values [dict get $data $corner]
        foreach name [ota_design_names] {
            set here [expr {[dict exists $values $name] ? [dict get $values $name] : "none"}]
            set there [expr {[dict exists $reference $name] ? [dict get $reference $name] : "none"}]
            if {"none" in [list $here $there] ? $here ne $there : abs($here - $there) > 1e-6 * abs($there)} {
                error "[file join $folder otadata_$corner.txt] gives $name = $here and [file join $folder otadata_$first.txt] $there, so the tables are not of one OTA"
            }
        }
    }
    return $data
}

# Sizes and currents of the devices in a table, or none for a table without them
proc sizing::ota_devices {values} {
    if {![dict exists $values m1_units]} {
        return {}
    }
    set devices {}
    foreach {device role type current} [list 1 "input pair" nfet_01v8_lvt [dict get $values i1_ua] \
            2 tail nfet_01v8_lvt [expr {2 * [dict get $values i1_ua]}] \
            3 load pfet_01v8_lvt [dict get $values i1_ua] \
            5 driver pfet_01v8_lvt [dict get $values i2_ua] \
            6 sink nfet_01v8_lvt [dict get $values i2_ua]] {
        set units [dict get $values m${device}_units]
        dict set devices M$device [dict create role $role type $type units [expr {round($units)}] \
            w [expr {[dict get $values m${device}_w_um] / $units}] l [dict get $values m${device}_l_um] current $current]
    }
    return $devices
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
        coefficients $coefficients devices [ota_devices [lindex $data 1]]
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

# Markdown section on lsf_ota's headroom and offset, for the sizing document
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
    lappend text "Each OTA is `lsf_ota`, a fully balanced two-stage Miller amplifier. The `nfet_01v8_lvt` input pair M1 has its gates on VCM and its body on VSS, its tail M2 sinks 2 I1, and `pfet_01v8_lvt` current sources M3 load it, with their gates on the common-mode feedback. Each first-stage output drives the gate of a common-source `pfet_01v8_lvt` M5, which an `nfet_01v8_lvt` M6 loads. $level Every figure below comes from one device at its own current and bias, simulated alone at each corner (analysis/otadata.sp). These are hand figures of the devices. The loaded figures of `lsf_ota` itself, in the biquad, come from `bench/ota.sp` (The OTA's loaded gain and crossover)."
    set devices [dict get $analysis devices]
    if {$devices ne ""} {
        lappend text "The decks' defaults are the devices that `lsf_ota` draws, and the table gives those of this run. Each group of parallel units is simulated as one instance with a multiplier, which carries the current of the separate units and averages their mismatch alike. Units and currents are of one side, except the tail's, which both sides share."
        set rows {}
        dict for {name device} $devices {
            dict with device {}
            lappend rows [list "$name, $role" `$type` $units [format %g/%g $w $l] [format %g $current]]
        }
        lappend text [ota_table {device type units {W/L of a unit (um)} {current (uA)}} $rows]
    }
    lappend text [format "The pair's drain sits at VDS1 = V1 - (VCM - VGS1), which must stay at least %.0f mV above its VDSAT. The tail needs VCM - VGS1 - VDSAT2 of at least %.0f mV and each load VDD - V1 - VDSAT3 of at least %.0f mV. Each output can swing VDD - VCM - VDSAT5 above VCM and VCM - VDSAT6 below it." \
        [expr {$pair_margin_min_v * 1e3}] [expr {$tail_margin_min_v * 1e3}] [expr {$load_margin_min_v * 1e3}]]
    lappend text [format "The input offset comes from the kit's threshold mismatch, sigma VT = A / sqrt(W L), with A = %.4g mV um for `nfet_01v8_lvt` and %.4g mV um for `pfet_01v8_lvt` (the kit's continuous models). W is the width of all units of a side together. The pair and the loads both count, sigma = sqrt(2 sigma VT1^2 + 2 (gm3 / gm1)^2 sigma VT3^2)." \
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

# Drawn sizes

# A SPICE number, with its scale suffix
proc sizing::spice_value {text what} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "$what '$text' is not a number"
    }
    set scale [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    expr {[number $mantissa $what] * $scale}
}

# Statements of a SPICE file as {line words}, comments dropped and + lines
# joined, with name = value written as one word
proc sizing::spice_statements {path} {
    if {![file exists $path]} {
        error "netlist or deck $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {(^|\s)[$;].*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path line $number: a + line with no statement before it"
            }
            lset statements end 1 [concat [lindex $statements end 1] [string range $line 1 end]]
            continue
        }
        lappend statements [list $number [regexp -all -inline {\S+} $line]]
    }
    return $statements
}

# Kit devices and subcircuit calls inside one .subckt: name, nodes, cell and
# parameters of each
proc sizing::subckt_instances {path cell} {
    set inside 0
    set ports {}
    set instances {}
    foreach statement [spice_statements $path] {
        lassign $statement number words
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [dict create ports $ports instances $instances]
        } elseif {$inside && [string match x* $first]} {
            set positional [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            set parameters {}
            foreach word [lsearch -all -inline -glob $words *=*] {
                lassign [split $word =] name value
                dict set parameters [string tolower $name] $value
            }
            if {[llength $positional] < 2} {
                error "$path line $number: [lindex $words 0] has no nodes and cell"
            }
            lappend instances [dict create name [lindex $words 0] line $number \
                nodes [lrange $positional 0 end-1] cell [lindex $positional end] parameters $parameters]
        }
    }
    error [expr {$inside ? "$path: .subckt $cell has no .ends" : "$path has no .subckt $cell"}]
}

# Model, unit W and L and the number of units of a group of kit devices, which must all be alike
proc sizing::device_group {path label instances} {
    if {![llength $instances]} {
        error "$path has no $label"
    }
    set group {}
    foreach instance $instances {
        set cell [dict get $instance cell]
        if {![string match sky130_fd_pr__* $cell]} {
            error "$path line [dict get $instance line]: [dict get $instance name] of the $label is $cell, not a kit device"
        }
        set device [dict create model [string range $cell 14 end]]
        foreach name {w l} {
            if {![dict exists $instance parameters $name]} {
                error "$path line [dict get $instance line]: [dict get $instance name] of the $label has no $name"
            }
            dict set device $name [spice_value [dict get $instance parameters $name] "$path line [dict get $instance line]: $name ="]
        }
        foreach name {m mult nf} {
            if {[dict exists $instance parameters $name] && [dict get $instance parameters $name] ne "1"} {
                error "$path line [dict get $instance line]: [dict get $instance name] of the $label has $name=[dict get $instance parameters $name], and only separate units are read"
            }
        }
        if {$group eq ""} {
            set group $device
        } elseif {$device ne $group} {
            error "$path line [dict get $instance line]: [dict get $instance name] of the $label is [dict get $device model] [dict get $device w]/[dict get $device l], unlike [dict get $group model] [dict get $group w]/[dict get $group l] before it"
        }
    }
    dict set group units [llength $instances]
}

# Both sides of a balanced group, which must be alike
proc sizing::balanced_group {path label sides} {
    lassign $sides a b
    set group [device_group $path "$label on side A" $a]
    set other [device_group $path "$label on side B" $b]
    if {$group ne $other} {
        error "$path: the $label on side A ($group) and on side B ($other) differ"
    }
    return $group
}

# Instances whose name matches a pattern, or whose drain is a node
proc sizing::named {instances pattern} {
    lmap instance $instances {
        if {![regexp $pattern [dict get $instance name]]} continue
        set instance
    }
}

proc sizing::drained_by {instances node} {
    lmap instance $instances {
        if {[lindex [dict get $instance nodes] 0] ne $node} continue
        set instance
    }
}

# The subcircuit that one instance of lsf_ota calls, from its own file
proc sizing::called_cell {ota_path instances name path} {
    set found [named $instances "^$name\$"]
    if {[llength $found] != 1} {
        error "$ota_path has [expr {[llength $found] ? "more than one" : "no"}] $name"
    }
    set cell [dict get [lindex $found 0] cell]
    if {[catch {subckt_instances $path $cell} called]} {
        error "$name of $ota_path calls $cell, and $called"
    }
    return $called
}

# Sizes of lsf_ota as its netlists draw it. The pair's fingers are the
# devices on its drain ports DA and DB, and the tail's units those on the
# mirror's output DOUT.
proc sizing::drawn_sizes {ota_path pair_path mirror_path} {
    set instances [dict get [subckt_instances $ota_path lsf_ota] instances]
    set sizes {}

    set pair [called_cell $ota_path $instances XPAIR $pair_path]
    lassign [dict get $pair ports] drain_a drain_b
    dict set sizes M1 [balanced_group $pair_path "input pair" [list \
        [drained_by [dict get $pair instances] $drain_a] [drained_by [dict get $pair instances] $drain_b]]]

    set mirror [called_cell $ota_path $instances XTAIL $mirror_path]
    set output [lindex [dict get $mirror ports] 1]
    dict set sizes M2 [device_group $mirror_path "tail's output units" [drained_by [dict get $mirror instances] $output]]

    foreach {device prefix label} {M3 XLOAD loads M5 XDRIVE drivers M6 XSINK sinks} {
        dict set sizes $device [balanced_group $ota_path $label [list \
            [named $instances "^${prefix}A\\d*\$"] [named $instances "^${prefix}B\\d*\$"]]]
    }
    return $sizes
}

# Default sizes of an OTA deck, after checking that every instance of a
# device uses that device's parameters for W, L and the units. The devices
# named in required must have an instance, and only those with one have a model.
proc sizing::deck_sizes {path {required {M1 M2 M3 M5 M6}}} {
    variable deck_parameters
    set defaults {}
    set devices {}
    foreach statement [spice_statements $path] {
        lassign $statement number words
        set first [string tolower [lindex $words 0]]
        if {$first eq ".param"} {
            foreach word [lrange $words 1 end] {
                if {![regexp {^(\w+)=([^\{].*)$} $word -> name value]} {
                    continue
                }
                if {[dict exists $defaults $name]} {
                    error "$path line $number: .param $name is given twice"
                }
                dict set defaults $name [spice_value $value "$path line $number: $name ="]
            }
        } elseif {[string match x* $first]} {
            set model [lsearch -inline -glob $words sky130_fd_pr__*]
            set width [lsearch -inline -glob $words w=*]
            dict for {device names} $deck_parameters {
                lassign $names w l units
                if {$width ne "w=\{$w\}"} {
                    continue
                }
                foreach expected [list "l=\{$l\}" "m=\{$units\}" "mult=\{$units\}"] {
                    if {$expected ni $words} {
                        error "$path line $number: [lindex $words 0] has w=\{$w\} but not $expected"
                    }
                }
                set model [string range $model 14 end]
                if {[dict exists $devices $device] && [dict get $devices $device] ne $model} {
                    error "$path line $number: [lindex $words 0] is $model, and $device is [dict get $devices $device] before it"
                }
                dict set devices $device $model
            }
        }
    }
    set sizes {}
    dict for {device names} $deck_parameters {
        if {[dict exists $devices $device]} {
            dict set sizes $device model [dict get $devices $device]
        } elseif {$device in $required} {
            error "$path has no device of $device with w=\{[lindex $names 0]\}"
        }
        foreach key {w l units} name $names {
            if {![dict exists $defaults $name]} {
                error "$path has no .param $name"
            }
            dict set sizes $device $key [dict get $defaults $name]
        }
    }
    foreach name {i1 i2} {
        if {![dict exists $defaults $name]} {
            error "$path has no .param $name"
        }
        dict set sizes $name [dict get $defaults $name]
    }
    return $sizes
}

# How an OTA deck's defaults differ from lsf_ota as drawn, one line a difference
proc sizing::drawn_differences {deck_path ota_path pair_path mirror_path {required {M1 M2 M3 M5 M6}}} {
    set deck [deck_sizes $deck_path $required]
    set drawn [drawn_sizes $ota_path $pair_path $mirror_path]
    set differences {}
    dict for {device figures} $drawn {
        dict for {key value} $figures {
            if {![dict exists $deck $device $key]} {
                continue
            }
            set given [dict get $deck $device $key]
            if {$key eq "model" ? $given ne $value : abs($given - $value) > 1e-9 * abs($value)} {
                lappend differences "$device $key: $given in the deck, $value drawn"
            }
        }
    }

    # The tail's units and the sinks mirror the same diode
    if {[dict get $drawn M2 w] == [dict get $drawn M6 w] && [dict get $drawn M2 l] == [dict get $drawn M6 l]} {
        set tail [expr {2 * [dict get $deck i1] / [dict get $deck M2 units]}]
        set sink [expr {[dict get $deck i2] / [dict get $deck M6 units]}]
        if {abs($sink - $tail) > 1e-9 * $tail} {
            lappend differences [format "unit current: %g uA a tail unit and %g uA a sink unit in the deck, which are the same unit drawn" \
                [expr {$tail * 1e6}] [expr {$sink * 1e6}]]
        }
    }
    return $differences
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
