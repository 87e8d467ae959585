source [file join [file dirname [info script]] common.tcl]
source [file join $root analysis ota.tcl]

set cases [file join $root tests cases]
set good [file join $cases otadata]
set bad [file join $cases otadata_bad]
set typical [file join $good otadata_tt_27.txt]
set coefficients [sizing::mismatch_coefficients]
set data [sizing::load_ota_corners $good $sizing::ota_corners]

# Tables of lsf_ota as drawn, which the decks give with their defaults
set drawn_folder [file join $cases otadata_drawn]
set drawn [sizing::load_ota_corners $drawn_folder $sizing::ota_corners]

proc millivolts {value} {
    format %.4f [expr {$value * 1e3}]
}

# The tt_27 table with some values replaced, written to the scratch folder
proc with_values {file replacements {source ""}} {
    global typical scratch
    if {$source eq ""} {
        set source $typical
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    foreach {name value} $replacements {
        set text [regsub -line "^$name = .*$" $text "$name = $value"]
    }
    set path [file join $scratch $file]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc checks_of {values} {
    global coefficients
    set analysis [sizing::ota_analyse [dict create tt_27 $values] $coefficients]
    lmap row [dict get $analysis checks] {dict get $row pass}
}

# Formulas against hand-worked numbers

test ota-1.1 {the first-stage output is VDD - VSG5, moved by the follower's VGS either way} {
    list [format %.4f [sizing::first_stage_output 1.2 0.375]] \
        [format %.4f [sizing::first_stage_output 1.2 0.375 -0.25]] \
        [format %.4f [sizing::first_stage_output 1.2 0.375 0.5]]
} {0.8250 0.5750 1.3250}

# 0.825 - (0.9 - 0.449) = 0.374 V, less 44.7 mV of VDSAT1
test ota-1.2 {the pair's VDS and drain margin} {
    set vds [sizing::pair_drain_voltage 0.825 0.9 0.449]
    list [format %.4f $vds] [format %.4f [sizing::pair_margin $vds 0.0447]]
} {0.3740 0.3293}

test ota-1.3 {the tail margin is VCM - VGS1 - VDSAT2} {
    format %.4f [sizing::tail_margin 0.9 0.449 0.0918]
} 0.3592

test ota-1.4 {the load margin is VDD - V1 - VDSAT3} {
    format %.4f [sizing::load_margin 1.2 0.825 0.2535]
} 0.1215

test ota-1.5 {the room above and below VCM} {
    list [format %.4f [sizing::room_above 1.2 0.9 0.0507]] [format %.4f [sizing::room_below 0.9 0.1441]]
} {0.2493 0.7559}

# 5.456 mV um / sqrt(80 um2) = 0.6100 mV, 10.89 mV um / sqrt(32 um2) = 1.9251 mV
test ota-1.6 {the threshold sigma of the input pair and of a load} {
    list [millivolts [sizing::threshold_sigma 5.456e-3 20 4]] [millivolts [sizing::threshold_sigma 10.89e-3 2 16]]
} {0.6100 1.9251}

# 2 (0.61)^2 = 0.7442, 2 (1.627 / 6.58)^2 (1.92512)^2 = 0.4532, sqrt(1.1974) = 1.0942 mV
test ota-1.7 {the input offset sigma, and the pair alone when the loads have no gm} {
    list [millivolts [sizing::offset_sigma 0.61e-3 1.92512e-3 6.58 1.627]] \
        [millivolts [sizing::offset_sigma 0.61e-3 1.92512e-3 6.58 0.0]]
} {1.0942 0.8627}

test ota-1.8 {the kit's mismatch coefficients are read from its continuous models} {
    set coefficients
} {nfet_01v8_lvt 0.005456 pfet_01v8_lvt 0.01089}

test ota-1.9 {a missing coefficient and one given twice with two values fail} {
    list [error_of {sizing::mismatch_coefficients [file join $bad models_global_no_pfet.spice]}] \
        [regexp {models_global_twice.spice gives sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt more than once, as 0.005456 and 0.006} \
            [error_of {sizing::mismatch_coefficients [file join $bad models_global_twice.spice]}]] \
        [regexp {model file .*none.spice is missing} [error_of {sizing::mismatch_coefficients [file join $bad none.spice]}]]
} [list "[file join $bad models_global_no_pfet.spice] has no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt" 1 1]

# From the tt_27 table: V1 = 1.2 - 0.374764, VDS1 = V1 - (0.9 - 0.449147),
# tail 0.9 - 0.449147 - 0.0917775, load 1.2 - V1 - 0.253413
test ota-1.10 {one corner's figures chain the table's values} {
    set figures [sizing::ota_figures [dict get $data tt_27] $coefficients]
    lmap name {v1 pair_vds pair_margin tail_margin load_margin room_above room_below} {
        format %.5f [dict get $figures $name]
    }
} {0.82524 0.37438 0.32968 0.35908 0.12135 0.24935 0.75586}

test ota-1.11 {the level shift moves V1 by the follower's VGS, and needs the follower's figures} {
    set values [sizing::read_ota_data [file join $cases otadata_follower otadata_tt_27.txt]]
    set nvt [sizing::ota_figures $values $coefficients nvt]
    set lvt [sizing::ota_figures $values $coefficients lvt]
    list [format %.6f [dict get $nvt v1]] [format %.6f [dict get $lvt v1]] [dict get $lvt pair_vds_sim] \
        [error_of {sizing::ota_figures [dict get $data tt_27] $coefficients nvt}] \
        [error_of {sizing::ota_figures $values $coefficients hvt}]
} {0.574005 1.330602 {} {the OTA data have no follower_nvt_vgs_v (run analysis/otadata.sp with follower=1)} {level shift 'hvt' is none of none, nvt, lvt}}

# Limits, just past and just inside

set figures [sizing::ota_figures [dict get $data tt_27] $coefficients]
set values [dict get $data tt_27]

test ota-2.1 {a pair drain margin of 49.9 mV fails and 50.1 mV passes} {
    set vds [dict get $figures pair_vds]
    list [checks_of [dict replace $values vdsat1_v [expr {$vds - 0.0499}]]] \
        [checks_of [dict replace $values vdsat1_v [expr {$vds - 0.0501}]]]
} {{0 1 1} {1 1 1}}

test ota-2.2 {a tail margin of 49.9 mV fails and 50.1 mV passes} {
    set room [expr {[dict get $values vcm_v] - [dict get $values vgs1_v]}]
    list [checks_of [dict replace $values vdsat2_v [expr {$room - 0.0499}]]] \
        [checks_of [dict replace $values vdsat2_v [expr {$room - 0.0501}]]]
} {{1 0 1} {1 1 1}}

test ota-2.3 {a load margin of 49.9 mV fails and 50.1 mV passes} {
    set room [expr {[dict get $values vdd_v] - [dict get $figures v1]}]
    list [checks_of [dict replace $values vdsat3_v [expr {$room - 0.0499}]]] \
        [checks_of [dict replace $values vdsat3_v [expr {$room - 0.0501}]]]
} {{1 1 0} {1 1 1}}

test ota-2.4 {the rows state the limits of the variables} {
    lmap row [sizing::ota_rows [sizing::ota_worst [dict create tt_27 $figures]]] {dict get $row limit}
} {{>= 50.0 mV} {>= 50.0 mV} {>= 50.0 mV}}

# Worst corners

proc corner_figures {pair tail load above below offset} {
    dict create pair_margin $pair tail_margin $tail load_margin $load room_above $above \
        room_below $below offset_sigma $offset
}

test ota-3.1 {the least margin and the greatest offset are picked in both orders} {
    set a [corner_figures 0.10 0.30 0.20 0.25 0.70 1.0e-3]
    set b [corner_figures 0.20 0.20 0.10 0.24 0.75 1.1e-3]
    set forward [sizing::ota_worst [dict create ss_0 $a ff_70 $b]]
    set backward [sizing::ota_worst [dict create ff_70 $b ss_0 $a]]
    list [expr {$forward eq $backward}] [dict map {name pick} $forward {lindex $pick 0}]
} {1 {pair_margin ss_0 tail_margin ff_70 load_margin ff_70 room_above ff_70 room_below ss_0 offset_sigma ff_70}}

test ota-3.2 {the same picks follow the values when the corners trade them} {
    set a [corner_figures 0.10 0.30 0.20 0.25 0.70 1.0e-3]
    set b [corner_figures 0.20 0.20 0.10 0.24 0.75 1.1e-3]
    dict map {name pick} [sizing::ota_worst [dict create ss_0 $b ff_70 $a]] {lindex $pick 0}
} {pair_margin ff_70 tail_margin ss_0 load_margin ss_0 room_above ss_0 room_below ff_70 offset_sigma ss_0}

test ota-3.3 {a tie goes to the first corner name in both orders} {
    set a [corner_figures 0.10 0.30 0.20 0.25 0.70 1.0e-3]
    list [lindex [dict get [sizing::ota_worst [dict create tt_70 $a ff_0 $a]] load_margin] 0] \
        [lindex [dict get [sizing::ota_worst [dict create ff_0 $a tt_70 $a]] load_margin] 0]
} {ff_0 ff_0}

test ota-3.4 {the worst corners of the committed tables} {
    set analysis [sizing::ota_analyse $data $coefficients]
    lmap row [dict get $analysis checks] {
        list [dict get $row corner] [format %.1f [expr {[dict get $row value] * 1e3}]] [dict get $row pass]
    }
} {{sf_0 132.7 1} {fs_0 325.7 1} {fs_70 -239.4 0}}

test ota-3.5 {the worst corners of lsf_ota as drawn} {
    set analysis [sizing::ota_analyse $drawn $coefficients]
    set rows [lmap row [dict get $analysis checks] {
        list [dict get $row corner] [format %.1f [expr {[dict get $row value] * 1e3}]] [dict get $row pass]
    }]
    lassign [dict get $analysis worst offset_sigma] corner sigma
    lappend rows [list $corner [format %.3f [expr {$sigma * 1e3}]]]
} {{sf_0 131.0 1} {fs_0 243.1 1} {fs_70 116.5 1} {sf_0 0.770}}

# OTA data files

test ota-4.1 {a missing file fails and names it} {
    error_of {sizing::read_ota_data [file join $bad otadata_none.txt]}
} "OTA data file [file join $bad otadata_none.txt] is missing (analysis/otadata.sp and analysis/otaoffset.sp write it)"

test ota-4.2 {a missing name fails and names the file and the name} {
    error_of {sizing::read_ota_data [file join $bad missing_name.txt]}
} "[file join $bad missing_name.txt] lacks gm3_us"

test ota-4.3 {a garbled number fails and names the file and the line} {
    error_of {sizing::read_ota_data [file join $bad garbled_number.txt]}
} "[file join $bad garbled_number.txt] line 14: vdsat1_v = '0.0446x' is not a number"

test ota-4.4 {a value past a double and a nan fail at their line} {
    list [error_of {sizing::read_ota_data [file join $bad overflow.txt]}] \
        [error_of {sizing::read_ota_data [file join $bad nan.txt]}]
} [list "[file join $bad overflow.txt] line 12: vsg5_v = '1e400' is too large for a double" \
    "[file join $bad nan.txt] line 31: offset_sigma_sim_mv = 'nan' is not a number"]

test ota-4.5 {a line without =, a name given twice and an empty file fail} {
    list [error_of {sizing::read_ota_data [file join $bad garbled_line.txt]}] \
        [error_of {sizing::read_ota_data [file join $bad duplicate.txt]}] \
        [error_of {sizing::read_ota_data [file join $bad empty.txt]}]
} [list "[file join $bad garbled_line.txt] line 9: cannot parse 'vgs1_v 0.449147' (expected name = value)" \
    "[file join $bad duplicate.txt] line 43: vgs1_v is given twice" \
    "OTA data file [file join $bad empty.txt] is empty"]

test ota-4.6 {29 offset samples fail and 30 pass} {
    list [error_of {sizing::read_ota_data [file join $bad samples_29.txt]}] \
        [dict get [sizing::read_ota_data [file join $bad samples_30.txt]] offset_samples]
} [list "[file join $bad samples_29.txt] line 33: offset_samples = 29.0 is not a whole number of 30 or more" 30.0]

test ota-4.7 {offset samples of another candidate or without mismatch fail} {
    list [error_of {sizing::read_ota_data [file join $bad other_candidate.txt]}] \
        [error_of {sizing::read_ota_data [file join $bad no_mismatch.txt]}]
} [list "[file join $bad other_candidate.txt] line 42: offset_i1_ua = 0.3 differs from i1_ua = 0.25, so the offset samples are of another candidate" \
    "[file join $bad no_mismatch.txt] line 31: offset_sigma_sim_mv = 0.0 must be above zero"]

# vdd_v - vsg5_v = 0.825236 V in the tt_27 table
test ota-4.8 {offset samples biased 10.1 mV off the first-stage output fail, 9.9 mV pass, either way} {
    set results {}
    foreach offset {0.0101 -0.0101 0.0099 -0.0099} {
        set path [with_values bias_$offset.txt [list offset_v1_v [expr {0.825236 + $offset}]]]
        lappend results [regexp {offset_v1_v = .* is more than 0.01 V from vdd_v - vsg5_v = 0.825236 V} [error_of {sizing::read_ota_data $path}]]
    }
    set results
} {1 1 0 0}

test ota-4.9 {some level-shift figures without the rest fail} {
    error_of {sizing::read_ota_data [file join $bad follower_partial.txt]}
} "[file join $bad follower_partial.txt] has follower_i_ua, follower_nvt_vgs_v but not follower_lvt_vgs_v, follower_nvt_pair_vds_sim_v, which the level shift prints together"

test ota-4.10 {a corner without a table, a corner listed twice and a corner name that is not one fail} {
    list [regexp {OTA data file .*otadata_ff_85.txt is missing} [error_of {sizing::load_ota_corners $good {tt_27 ff_85}}]] \
        [error_of {sizing::load_ota_corners $good {tt_27 tt_27}}] \
        [regexp {corner 'tt 27' is not} [error_of {sizing::load_ota_corners $good {{tt 27}}}]]
} {1 {a corner is listed twice in 'tt_27 tt_27'} 1}

test ota-4.11 {a VCM at VDD fails} {
    error_of {sizing::read_ota_data [with_values vcm_at_vdd.txt {vcm_v 1.2 offset_vcm_v 1.2}]}
} "[file join $scratch vcm_at_vdd.txt] line 1: vcm_v = 1.2 is not below vdd_v = 1.2"

# The drawn tables also give every device's size and units

set drawn_typical [file join $drawn_folder otadata_tt_27.txt]

test ota-4.12 {a table with some of the sizes and not the rest fails} {
    error_of {sizing::read_ota_data [file join $bad sizes_partial.txt]}
} "[file join $bad sizes_partial.txt] has m1_units, m2_w_um, m2_l_um, m2_units, m3_units, m5_w_um, m5_l_um, m6_w_um, m6_l_um, m6_units but not m5_units, which the decks print together"

test ota-4.13 {units of 1.5 and of zero fail, and 2 passes} {
    list [error_of {sizing::read_ota_data [with_values units_half.txt {m3_units 1.5} $drawn_typical]}] \
        [error_of {sizing::read_ota_data [with_values units_zero.txt {m6_units 0} $drawn_typical]}] \
        [dict get [sizing::read_ota_data [with_values units_two.txt {m3_units 2} $drawn_typical]] m3_units]
} [list "[file join $scratch units_half.txt] line 13: m3_units = 1.5 is not a whole number of units" \
    "[file join $scratch units_zero.txt] line 19: m6_units = 0.0 must be above zero" 2.0]

# The drawn tables with tt_0 taken from another file
proc mixed_folder {name source} {
    global drawn_folder scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $drawn_folder otadata_*.txt] {
        file copy $path $folder
    }
    file copy -force $source [file join $folder otadata_tt_0.txt]
    return $folder
}

test ota-4.14 {tables of two OTAs fail together, whichever corner comes first} {
    set folder [mixed_folder mixed_old [file join $good otadata_tt_0.txt]]
    list [error_of {sizing::load_ota_corners $folder {tt_27 tt_0}}] \
        [error_of {sizing::load_ota_corners $folder {tt_0 tt_27}}]
} [list "[file join $scratch mixed_old otadata_tt_0.txt] gives m1_w_um = 20.0 and [file join $scratch mixed_old otadata_tt_27.txt] 10.0, so the tables are not of one OTA" \
    "[file join $scratch mixed_old otadata_tt_27.txt] gives m1_w_um = 10.0 and [file join $scratch mixed_old otadata_tt_0.txt] 20.0, so the tables are not of one OTA"]

test ota-4.15 {a driver L 1.7 ppm off fails and 0.17 ppm passes, and a table without the sizes fails beside one with them} {
    set off [mixed_folder mixed_off [with_values driver_off.txt {m5_l_um 6.00001} [file join $drawn_folder otadata_tt_0.txt]]]
    set near [mixed_folder mixed_near [with_values driver_near.txt {m5_l_um 6.000001} [file join $drawn_folder otadata_tt_0.txt]]]
    set handle [open [file join $drawn_folder otadata_tt_0.txt]]
    set text [read $handle]
    close $handle
    set bare [file join $scratch bare_tt_0.txt]
    set handle [open $bare w]
    foreach name [sizing::ota_size_names] {
        regsub -line "^$name = .*\n" $text {} text
    }
    puts -nonewline $handle $text
    close $handle
    set bare_folder [mixed_folder mixed_bare $bare]
    list [regexp {otadata_tt_0.txt gives m5_l_um = 6.00001 and .*otadata_tt_27.txt 6.0, so} [error_of {sizing::load_ota_corners $off {tt_27 tt_0}}]] \
        [dict size [sizing::load_ota_corners $near {tt_27 tt_0}]] \
        [regexp {otadata_tt_0.txt gives m1_units = none and .*otadata_tt_27.txt 4.0, so} [error_of {sizing::load_ota_corners $bare_folder {tt_27 tt_0}}]]
} {1 2 1}

# Second methods, on lsf_ota as drawn

test ota-5.1 {the pair's VDS by formula is within 20 mV of the half circuit at every corner of lsf_ota as drawn} {
    set far {}
    dict for {corner values} $drawn {
        set figures [sizing::ota_figures $values $coefficients]
        if {abs([dict get $figures pair_vds] - [dict get $figures pair_vds_sim]) > 0.020} {
            lappend far $corner
        }
    }
    set far
} {}

test ota-5.2 {the comparison catches a formula that leaves out VGS1 at every corner} {
    set caught 0
    dict for {corner values} $drawn {
        set wrong [expr {[sizing::first_stage_output [dict get $values vdd_v] [dict get $values vsg5_v]] - [dict get $values vcm_v]}]
        incr caught [expr {abs($wrong - [dict get $values pair_vds_sim_v]) > 0.020}]
    }
    set caught
} 13

test ota-5.3 {the pair's VDS of lsf_ota as drawn with the nvt follower is within 20 mV of its half circuit} {
    set values [sizing::read_ota_data [file join $drawn_folder follower_tt_27.txt]]
    set figures [sizing::ota_figures $values $coefficients nvt]
    expr {abs([dict get $figures pair_vds] - [dict get $figures pair_vds_sim]) <= 0.020}
} 1

# The sample sigma of N = 100 draws has a relative standard error of
# 1 / sqrt(2 (N - 1)) = 7.1 %, so 21 % at three sigma.  Every corner reuses the
# same draws, and for lsf_ota as drawn the formula lies 8.5 to 9.1 % above
# them at all thirteen, so a factor of 1.35 holds them and still catches a
# formula off by 2 either way.
set offset_factor 1.35

proc offset_within {formula samples} {
    global offset_factor
    expr {$formula <= $samples * $offset_factor && $formula >= $samples / $offset_factor}
}

test ota-5.4 {the offset formula is within a factor of 1.35 of the mismatch samples at every corner of lsf_ota as drawn} {
    set far {}
    dict for {corner values} $drawn {
        set figures [sizing::ota_figures $values $coefficients]
        if {![offset_within [dict get $figures offset_sigma] [dict get $figures offset_sigma_sim]]} {
            lappend far $corner
        }
    }
    set far
} {}

test ota-5.5 {the comparison catches the formula doubled or halved at every corner} {
    set caught 0
    dict for {corner values} $drawn {
        set figures [sizing::ota_figures $values $coefficients]
        foreach scale {2.0 0.5} {
            incr caught [expr {![offset_within [expr {$scale * [dict get $figures offset_sigma]}] [dict get $figures offset_sigma_sim]]}]
        }
    }
    set caught
} 26

# Document section and command

test ota-6.1 {the section gives every corner and the failing load margin at its worst corner} {
    set text [sizing::ota_section [sizing::ota_analyse $data $coefficients] "tclsh analysis/ota.tcl"]
    list [string match "## OTA headroom and offset*" $text] \
        [regexp -line {^\| tt_27 \| 449 \| 375 \| 374 \| 330 \| 359 \| 121 \| 249 \| 756 \| 1.09 \|$} $text] \
        [regexp -line {^\| load margin \| >= 50.0 mV \| fs_70 \| -239 \| fail \|$} $text] \
        [llength [regexp -all -inline -line {^\| (?:tt|ss|ff|sf|fs)_-?\d+(?:_lowv)? \| } $text]]
} {1 1 1 26}

test ota-6.2 {the command fails on the committed tables, whose load margin fails, and on a missing folder} {
    set here [pwd]
    cd $root
    set failing [catch {exec tclsh analysis/ota.tcl -data tests/cases/otadata 2>@1} output]
    set missing [catch {exec tclsh analysis/ota.tcl -data [file join $scratch no_otadata] 2>@1} message]
    cd $here
    list $failing [regexp -line {^\| load margin .* fail \|$} $output] $missing [regexp {^error: OTA data file .* is missing} $message]
} {1 1 1 1}

test ota-6.3 {the section lists lsf_ota's devices from the drawn tables, and none from tables without sizes} {
    set text [sizing::ota_section [sizing::ota_analyse $drawn $coefficients] "tclsh analysis/ota.tcl"]
    set old [sizing::ota_section [sizing::ota_analyse $data $coefficients] "tclsh analysis/ota.tcl"]
    list [regexp -line {^\| M1, input pair \| `nfet_01v8_lvt` \| 4 \| 2.5/20 \| 0.25 \|$} $text] \
        [regexp -line {^\| M2, tail \| `nfet_01v8_lvt` \| 2 \| 4/16 \| 0.5 \|$} $text] \
        [regexp -line {^\| M3, load \| `pfet_01v8_lvt` \| 2 \| 16/16 \| 0.25 \|$} $text] \
        [regexp -line {^\| M5, driver \| `pfet_01v8_lvt` \| 1 \| 100/6 \| 0.75 \|$} $text] \
        [regexp -line {^\| M6, sink \| `nfet_01v8_lvt` \| 3 \| 4/16 \| 0.75 \|$} $text] \
        [regexp -line {^\| tt_27 \| 536 \| 438 \| 398 \| 322 \| 272 \| 357 \| 241 \| 810 \| 0.75 \|$} $text] \
        [regexp {bench/ota.sp} $text] [regexp {candidate} $text] [regexp {W/L of a unit} $old]
} {1 1 1 1 1 1 1 0 0}

# Decks and the Makefile

test ota-7.1 {the offset deck refuses models without mismatch and the figures deck models with it} {
    set offset [error_of {bench_values analysis/otaoffset.sp [file join $scratch offset_plain] -process tt}]
    set figures [error_of {bench_values analysis/otadata.sp [file join $scratch figures_mm] -process tt_mm}]
    list [regexp {need the kit's mismatch, and MC_MM_SWITCH=0} $offset] [regexp {without mismatch, and MC_MM_SWITCH=1} $figures]
} {1 1}

test ota-7.2 {a failed offset run leaves no table, not even an earlier one} {
    set copy [file join $scratch make_otadata]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root Makefile] [file join $root bench] [file join $root netlist] [file join $root analysis] $copy
    file mkdir [file join $copy layout]
    file copy [file join $root layout sizes.tcl] [file join $copy layout]
    set table [file join $copy build analysis otadata_tt_27.txt]
    file mkdir [file dirname $table]
    set handle [open $table w]
    puts $handle "vcm_v = 0.9"
    close $handle
    after 1000
    set deck [file join $copy analysis otaoffset.sp]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle [string map {.control ".include lsf_nothing.spice\n.control"} $text]
    close $handle
    set status [catch {exec make -s -C $copy build/analysis/otadata_tt_27.txt 2>@1} output]
    list $status [glob -nocomplain -tails -directory [file dirname $table] *.txt*]
} {1 {}}

# The committed tables must be what the decks give now, to the printed digits
test ota-7.3 {the decks with their defaults give the drawn tt_27 table} {
    set values [dict merge \
        [bench_values analysis/otadata.sp [file join $scratch defaults_data] -process tt -temp 27] \
        [bench_values analysis/otaoffset.sp [file join $scratch defaults_offset] -process tt_mm -temp 27]]
    set table [sizing::read_ota_data [file join $drawn_folder otadata_tt_27.txt]]
    set differ {}
    dict for {name value} $table {
        if {![dict exists $values $name] || abs([dict get $values $name] - $value) > 1e-5 * abs($value)} {
            lappend differ $name
        }
    }
    list $differ [expr {[dict size $values] == [dict size $table]}]
} {{} 1}

# Decks against the netlist

set ota_netlist [file join $root netlist lsf_ota.spice]
set pair_netlist [file join $root netlist lsf_diffpair_w2p5_l20_f4.spice]
set mirror_netlist [file join $root netlist lsf_mirror_n_w4_l16_a1_b2.spice]
set deck_devices {analysis/otadata.sp {M1 M2 M3 M5 M6} analysis/otaoffset.sp {M1 M3 M5}}

# lsf_ota's netlist with some text replaced, written to the scratch folder
proc netlist_copy {name replacements {source ""}} {
    global ota_netlist scratch
    if {$source eq ""} {
        set source $ota_netlist
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [string map $replacements $text]
    close $handle
    return $path
}

proc differences_of {netlist {decks ""}} {
    global root deck_devices pair_netlist mirror_netlist
    if {$decks eq ""} {
        set decks $deck_devices
    }
    lmap {deck required} $decks {
        sizing::drawn_differences [file join $root $deck] $netlist $pair_netlist $mirror_netlist $required
    }
}

test ota-8.1 {the drawn sizes come from lsf_ota, its pair and its tail mirror} {
    sizing::drawn_sizes $ota_netlist $pair_netlist $mirror_netlist
} {M1 {model nfet_01v8_lvt w 2.5 l 20.0 units 4} M2 {model nfet_01v8_lvt w 4.0 l 16.0 units 2} M3 {model pfet_01v8_lvt w 16.0 l 16.0 units 2} M5 {model pfet_01v8_lvt w 100.0 l 6.0 units 1} M6 {model nfet_01v8_lvt w 4.0 l 16.0 units 3}}

test ota-8.2 {both decks' defaults are lsf_ota as drawn} {
    differences_of $ota_netlist
} {{} {}}

test ota-8.3 {a netlist with the driver at 100/4 um differs from both decks} {
    differences_of [file join $bad lsf_ota_driver_100_4.spice]
} {{{M5 l: 6.0 in the deck, 4.0 drawn}} {{M5 l: 6.0 in the deck, 4.0 drawn}}}

test ota-8.4 {a driver L of 6.0000001 um differs, 6.0 is the same, and units are counted} {
    set driver "XDRIVEA OUTP X1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=6\n"
    set sink "XSINKA3 OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16\n"
    set sinkb "XSINKB3 OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16\n"
    list [differences_of [netlist_copy driver_near.spice [list {w=100 l=6} {w=100 l=6.0000001}]] {analysis/otadata.sp {M1 M2 M3 M5 M6}}] \
        [differences_of [netlist_copy driver_same.spice [list {w=100 l=6} {w=100.0 l = 6.0}]] {analysis/otadata.sp {M1 M2 M3 M5 M6}}] \
        [differences_of [netlist_copy sinks_two.spice [list $sink {} $sinkb {}]] {analysis/otadata.sp {M1 M2 M3 M5 M6}}]
} {{{{M5 l: 6.0 in the deck, 6.0000001 drawn}}} {{}} {{{M6 units: 3.0 in the deck, 2 drawn}}}}

test ota-8.5 {a deck whose sinks and tail carry unequal currents a unit differs, and 750n is 0.75u} {
    set folder [file join $scratch deck_currents]
    set unequal [deck_copy analysis/otadata.sp [file join $folder unequal] {{ i2=0.75u } { i2=0.7u }}]
    set same [deck_copy analysis/otadata.sp [file join $folder same] {{ i2=0.75u } { i2=750n }}]
    list [sizing::drawn_differences $unequal $ota_netlist $pair_netlist $mirror_netlist] \
        [sizing::drawn_differences $same $ota_netlist $pair_netlist $mirror_netlist]
} {{{unit current: 0.25 uA a tail unit and 0.233333 uA a sink unit in the deck, which are the same unit drawn}} {}}

test ota-8.6 {a missing, short or uneven netlist fails} {
    set drivers "XDRIVEB OUTN X1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=6\n"
    set load "XLOADB2 X1B CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16\n"
    list [error_of {differences_of [file join $scratch lsf_ota_none.spice]}] \
        [regexp {no_driver_b.spice has no drivers on side B$} [error_of {differences_of [netlist_copy no_driver_b.spice [list $drivers {}]]}]] \
        [regexp {one_load_b.spice: the loads on side A \(.*units 2\) and on side B \(.*units 1\) differ$} \
            [error_of {differences_of [netlist_copy one_load_b.spice [list $load {}]]}]] \
        [regexp {narrow_load.spice line 10: XLOADA2 of the loads on side A is pfet_01v8_lvt 8.0/16.0, unlike pfet_01v8_lvt 16.0/16.0 before it$} \
            [error_of {differences_of [netlist_copy narrow_load.spice {"XLOADA2 X1A CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16" "XLOADA2 X1A CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8"}]}]] \
        [regexp {garbled_width.spice line 14: w = '1OO' is not a number$} \
            [error_of {differences_of [netlist_copy garbled_width.spice {"XDRIVEA OUTP X1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100" "XDRIVEA OUTP X1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1OO"}]}]] \
        [regexp {driver_m2.spice line 14: XDRIVEA of the drivers on side A has m=2, and only separate units are read$} \
            [error_of {differences_of [netlist_copy driver_m2.spice {"XDRIVEA OUTP X1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=6" "XDRIVEA OUTP X1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=6 m=2"}]}]]
} [list "netlist or deck [file join $scratch lsf_ota_none.spice] is missing" 1 1 1 1 1]

test ota-8.7 {a pair or mirror file without the called cell, or with uneven fingers, fails} {
    set uneven [netlist_copy uneven_pair.spice {"XB4 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20\n" ""} $pair_netlist]
    list [regexp "^XPAIR of .*lsf_ota.spice calls lsf_diffpair_w2p5_l20_f4, and .*lsf_mirror_n_w4_l16_a1_b2.spice has no .subckt lsf_diffpair_w2p5_l20_f4\$" \
            [error_of {sizing::drawn_sizes $ota_netlist $mirror_netlist $mirror_netlist}]] \
        [regexp "^XTAIL of .*lsf_ota.spice calls lsf_mirror_n_w4_l16_a1_b2, and .* has no .subckt lsf_mirror_n_w4_l16_a1_b2\$" \
            [error_of {sizing::drawn_sizes $ota_netlist $pair_netlist $pair_netlist}]] \
        [regexp {uneven_pair.spice: the input pair on side A \(.*units 4\) and on side B \(.*units 3\) differ$} \
            [error_of {sizing::drawn_sizes $ota_netlist $uneven $mirror_netlist}]]
} {1 1 1}

test ota-8.8 {a deck with a garbled or missing default, or a device off its parameters, fails} {
    set folder [file join $scratch deck_faults]
    set garbled [deck_copy analysis/otadata.sp [file join $folder garbled] {{ w5=100 } { w5=1oo }}]
    set missing [deck_copy analysis/otadata.sp [file join $folder missing] {{ n5=1 } { }}]
    set mult [deck_copy analysis/otadata.sp [file join $folder mult] {{xm5 d5 g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w5} l={l5} m={n5} mult={n5}} {xm5 d5 g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w5} l={l5} m={n5}}}]
    set length [deck_copy analysis/otadata.sp [file join $folder length] {{w={w6} l={l6}} {w={w6} l={l2}}}]
    set model [deck_copy analysis/otadata.sp [file join $folder model] {{xm3 x g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt} {xm3 x g3 vdd vdd sky130_fd_pr__nfet_01v8_lvt}}]
    set sink [deck_copy analysis/otadata.sp [file join $folder sink] {{xm6 d6 g6 0 0 } {* xm6 d6 g6 0 0 }}]
    lmap deck [list $garbled $missing $mult $length $model $sink] {
        regsub {^.*?(line \d+: |has )} [error_of {sizing::deck_sizes $deck}] {\1}
    }
} {{line 8: w5 = '1oo' is not a number} {has no .param n5} {line 52: xm5 has w={w5} but not mult={n5}} {line 77: xm6 has w={w6} but not l={l6}} {line 98: xm3 is nfet_01v8_lvt, and M3 is pfet_01v8_lvt before it} {has no device of M6 with w={w6}}}

cleanupTests
