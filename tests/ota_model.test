source [file join [file dirname [info script]] common.tcl]
source [file join $root analysis ota.tcl]

set cases [file join $root tests cases]
set good [file join $cases otadata]
set bad [file join $cases otadata_bad]
set typical [file join $good otadata_tt_27.txt]
set coefficients [sizing::mismatch_coefficients]
set data [sizing::load_ota_corners $good $sizing::ota_corners]

proc millivolts {value} {
    format %.4f [expr {$value * 1e3}]
}

# The tt_27 table with some values replaced, written to the scratch folder
proc with_values {file replacements} {
    global typical scratch
    set handle [open $typical]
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

# Second methods

test ota-5.1 {the pair's VDS by formula is within 20 mV of the half circuit at every committed corner} {
    set far {}
    dict for {corner values} $data {
        set figures [sizing::ota_figures $values $coefficients]
        if {abs([dict get $figures pair_vds] - [dict get $figures pair_vds_sim]) > 0.020} {
            lappend far $corner
        }
    }
    set far
} {}

test ota-5.2 {the comparison catches a formula that leaves out VGS1 at every corner} {
    set caught 0
    dict for {corner values} $data {
        set wrong [expr {[sizing::first_stage_output [dict get $values vdd_v] [dict get $values vsg5_v]] - [dict get $values vcm_v]}]
        incr caught [expr {abs($wrong - [dict get $values pair_vds_sim_v]) > 0.020}]
    }
    set caught
} 13

test ota-5.3 {the pair's VDS with the nvt follower is within 20 mV of its half circuit} {
    set values [sizing::read_ota_data [file join $cases otadata_follower otadata_tt_27.txt]]
    set figures [sizing::ota_figures $values $coefficients nvt]
    expr {abs([dict get $figures pair_vds] - [dict get $figures pair_vds_sim]) <= 0.020}
} 1

# The sample sigma of N = 100 draws has a relative standard error of
# 1 / sqrt(2 (N - 1)) = 7.1 %, so 21 % at three sigma.  Every corner reuses the
# same draws, and the formula lies 11 to 13 % above them at all thirteen, so a
# factor of 1.35 holds them and still catches a formula off by 2 either way.
set offset_factor 1.35

proc offset_within {formula samples} {
    global offset_factor
    expr {$formula <= $samples * $offset_factor && $formula >= $samples / $offset_factor}
}

test ota-5.4 {the offset formula is within a factor of 1.35 of the mismatch samples at every committed corner} {
    set far {}
    dict for {corner values} $data {
        set figures [sizing::ota_figures $values $coefficients]
        if {![offset_within [dict get $figures offset_sigma] [dict get $figures offset_sigma_sim]]} {
            lappend far $corner
        }
    }
    set far
} {}

test ota-5.5 {the comparison catches the formula doubled or halved at every corner} {
    set caught 0
    dict for {corner values} $data {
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

cleanupTests
