source [file join [file dirname [info script]] common.tcl]
source [file join $root analysis sizing.tcl]

set cases [file join $root tests cases]
set good [file join $cases devicedata]
set bad [file join $cases devicedata_bad]
set corners $sizing::all_corners
set data [sizing::load_corners $good $corners]

# Device data with every g_seg_ns figure of one corner scaled
proc scaled {data corner factor} {
    foreach point $sizing::vc_points_mv {
        dict set data $corner g_seg_ns_$point [expr {[dict get $data $corner g_seg_ns_$point] * $factor}]
    }
    return $data
}

# The committed tt_27 file with one value replaced, written to the scratch folder
proc with_value {name value file} {
    global good scratch
    set handle [open [file join $good devicedata_tt_27.txt]]
    set text [read $handle]
    close $handle
    set path [file join $scratch $file]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line "^$name = .*$" $text "$name = $value"]
    close $handle
    return $path
}

# Device data with every well value of one corner set by a script of the gate value
proc well_parts {data corner script} {
    foreach name [dict keys [dict get $data $corner] cch_*] {
        set gate [dict get $data $corner $name]
        dict set data $corner [string map {cch_ cwell_} $name] [apply [list gate $script] $gate]
    }
    return $data
}

# Limits of the inputs

test sizing-1.1 {L per segment 20.01 um is refused} {
    regexp {L per segment = 20.01 um is above} [error_of {sizing::check_geometry 0.42 20.01}]
} 1

test sizing-1.2 {L per segment 20 um and W 0.42 um are accepted} {
    sizing::check_geometry 0.42 20
} {0.42 20.0}

test sizing-1.3 {W 0.41 um is refused} {
    regexp {W = 0.41 um is below} [error_of {sizing::check_geometry 0.41 20}]
} 1

test sizing-1.4 {an overdrive of zero is refused} {
    regexp {overdrive VC = 0.0 V must be above zero} [error_of {sizing::check_overdrive 0}]
} 1

test sizing-1.5 {a negative overdrive is refused} {
    regexp {must be above zero} [error_of {sizing::check_overdrive -0.05}]
} 1

# At 1 mV a segment gives 1.391 nS, so 0.17 pF keeps the 13 segments that
# the bend tables of the device data cover
test sizing-1.6 {a tiny positive overdrive is accepted and sized} {
    set result [sizing::analyse $data {-vc 1e-3 -c_pf 0.17}]
    list [sizing::check_overdrive 1e-4] [dict get $result design n]
} {0.0001 13}

test sizing-1.7 {an overdrive that is not a number is refused} {
    regexp {overdrive VC '0.1V' is not a number} [error_of {sizing::check_overdrive 0.1V}]
} 1

test sizing-1.8 {the command refuses L per segment 20.01 um with a message} {
    file delete -force [file join $scratch refused.md] [file join $scratch refused.tcl]
    lassign [run_sizing -data $good -l_um 20.01 -doc [file join $scratch refused.md] \
        -sizes [file join $scratch refused.tcl]] status output
    list $status [regexp {error: L per segment = 20.01 um} $output] [file exists [file join $scratch refused.md]]
} {1 1 0}

# Tuning range

test sizing-2.1 {a top of 124.9 Hz fails the range row, in both orders} {
    lassign [sizing::range_rows {tt_27 8.0 ss_0 7.0} {tt_27 250.0 ss_0 124.9}] low high
    lassign [sizing::range_rows {ss_0 7.0 tt_27 8.0} {ss_0 124.9 tt_27 250.0}] low swapped
    list [dict get $high pass] [dict get $high corner] [expr {$high eq $swapped}]
} {0 ss_0 1}

test sizing-2.2 {a top of 125.1 Hz passes the range row} {
    lassign [sizing::range_rows {tt_27 8.0 ss_0 7.0} {tt_27 250.0 ss_0 125.1}] low high
    dict get $high pass
} 1

test sizing-2.3 {a bottom of 80.1 Hz fails and 79.9 Hz passes} {
    lassign [sizing::range_rows {tt_27 8.0 ff_0 80.1} {tt_27 250.0}] low
    lassign [sizing::range_rows {tt_27 8.0 ff_0 79.9} {tt_27 250.0}] passing
    list [dict get $low pass] [dict get $low corner] [dict get $passing pass]
} {0 ff_0 1}

test sizing-2.4 {ss_0 data scaled to a top of 124.9 Hz fails the range row there, 125.1 Hz passes} {
    set top [dict get [sizing::analyse $data {}] corners ss_0 top]
    set rows {}
    foreach target {124.9 125.1} {
        set result [sizing::analyse [scaled $data ss_0 [expr {$target / $top}]] {}]
        set high [lindex [dict get $result checks] 1]
        lappend rows [format %.2f [dict get $high value]] [dict get $high corner] [dict get $high pass]
    }
    set rows
} {124.90 ss_0 0 125.10 ss_0 1}

test sizing-2.5 {a corner that cannot reach 100 Hz fails with a message} {
    regexp {ss_0: the 13-segment quad reaches at most .* never locks} \
        [error_of {sizing::analyse [scaled $data ss_0 0.5] {}}]
} 1

# Worst corners

test sizing-3.1 {the greatest value is picked in both orders} {
    list [sizing::pick {ss_0 0.3 ff_70 0.5} greatest] [sizing::pick {ff_70 0.5 ss_0 0.3} greatest] \
        [sizing::pick {ss_0 0.5 ff_70 0.3} greatest] [sizing::pick {ff_70 0.3 ss_0 0.5} greatest]
} {{ff_70 0.5} {ff_70 0.5} {ss_0 0.5} {ss_0 0.5}}

test sizing-3.2 {the least value is picked in both orders} {
    list [sizing::pick {ss_0 124.0 tt_27 253.0} least] [sizing::pick {tt_27 253.0 ss_0 124.0} least] \
        [sizing::pick {ss_0 253.0 tt_27 124.0} least] [sizing::pick {tt_27 124.0 ss_0 253.0} least]
} {{ss_0 124.0} {ss_0 124.0} {tt_27 124.0} {tt_27 124.0}}

test sizing-3.3 {a tie is broken by name, whatever the order} {
    list [sizing::pick {tt_70 1.0 ff_0 1.0} greatest] [sizing::pick {ff_0 1.0 tt_70 1.0} greatest]
} {{ff_0 1.0} {ff_0 1.0}}

test sizing-3.4 {a corner without a figure cannot be picked} {
    regexp {ss_0 has no figure} [error_of {sizing::pick {tt_27 1.0 ss_0 abc} least}]
} 1

proc picks {result} {
    list [dict get $result picks] [lmap row [dict get $result checks] {dict get $row corner}] \
        [dict get $result compensation]
}

test sizing-3.5 {swapping corners in the input keeps every pick} {
    set forward [sizing::analyse $data {}]
    set swapped [sizing::analyse [sizing::load_corners $good {tt_27 fs_0 tt_0 tt_70 ff_70 ss_70 sf_0 ff_0 ss_0}] {}]
    expr {[picks $forward] eq [picks $swapped]}
} 1

test sizing-3.6 {the range pick follows the data when two corners trade data} {
    set traded $data
    dict set traded ss_0 [dict get $data ff_0]
    dict set traded ff_0 [dict get $data ss_0]
    list [lindex [dict get [sizing::analyse $data {}] picks top] 0] \
        [lindex [dict get [sizing::analyse $traded {}] picks top] 0]
} {ss_0 ff_0}

test sizing-3.9 {the corners that bound a capacitor are the shallowest on each side, in both orders} {
    set figures {a {phase_a -0.003 phase_12 0.0} b {phase_a 0.0015 phase_12 0.0} c {phase_a -0.001 phase_12 0.0}}
    set reordered [dict create c [dict get $figures c] b [dict get $figures b] a [dict get $figures a]]
    set forward [sizing::compensation_bounds $figures 0.69 -0.0005]
    set backward [sizing::compensation_bounds $reordered 0.69 -0.0005]
    list [lindex $forward 0 0] [lindex $forward 1 0] [expr {$forward eq $backward}]
} {a b 1}

test sizing-3.10 {a capacitor that every corner would still want larger has no bound on the other side} {
    lindex [sizing::compensation_bounds {a {phase_a -0.003 phase_12 0.0} b {phase_a -0.002 phase_12 0.0}} 0.69 -0.0005] 1
} {}

test sizing-3.7 {the compensation is the same in both orders and trims a common lead} {
    set figures {a {phase_a 0.006 phase_12 0.0} b {phase_a 0.005 phase_12 0.0}}
    set forward [sizing::choose_compensation $figures 0.69 20.0]
    set backward [sizing::choose_compensation [dict create b [dict get $figures b] a [dict get $figures a]] 0.69 20.0]
    list [dict get $forward kind] [dict get $forward c_ff] [expr {$forward eq $backward}]
} {cross 110.0 1}

test sizing-3.8 {no capacitor when the phase spans a lead and a lag of the same size} {
    set figures {a {phase_a 0.005 phase_12 0.0} b {phase_a -0.005 phase_12 0.0}}
    dict get [sizing::choose_compensation $figures 0.69 20.0] kind
} none

test sizing-3.11 {a capacitor that raises the least depth by more than 1 dB is picked within the allotment} {
    set figures {a {phase_a -0.003 phase_12 0.0} b {phase_a -0.001 phase_12 0.0}}
    set pick [sizing::choose_compensation $figures 0.69 20.0]
    set committed [dict get [sizing::analyse $data {}] compensation]
    list [dict get $pick kind] [dict get $pick c_ff] \
        [regexp {is at most 0.172 degrees \(a\), within the 0.2 degree allotment, and with it the least depth over the corners rises from 48.8 to 58.3 dB} \
            [dict get $pick reason]] \
        [dict get $committed kind] [expr {[dict get $committed with] - [dict get $committed without] > 1.0}] \
        [regexp {within the 0.2 degree allotment} [dict get $committed reason]]
} {direct 40.0 1 direct 1 1}

# A lag of 3 mrad and a lead of 2.34 mrad leave 1.01 dB to gain at the best
# capacitor, and a lead of 2.355 mrad 0.98 dB
test sizing-3.12 {a best gain of 1.01 dB picks the capacitor and one of 0.98 dB picks none} {
    set over [sizing::choose_compensation {a {phase_a -0.003 phase_12 0.0} b {phase_a 0.00234 phase_12 0.0}} 0.69 20.0]
    set under [sizing::choose_compensation {a {phase_a -0.003 phase_12 0.0} b {phase_a 0.002355 phase_12 0.0}} 0.69 20.0]
    list [dict get $over kind] [dict get $over c_ff] [format %.2f [expr {[dict get $over with] - [dict get $over without]}]] \
        [dict get $under kind] [dict get $under c_ff] [expr {[dict get $under with] == [dict get $under without]}] \
        [regexp {6.5 fF from the same input phase, would raise the least depth only from 48.8 to 49.7 dB \(0.98 dB\), less than the 1 dB} \
            [dict get $under reason]]
} {direct 6.6 1.01 none 0.0 1 1}

test sizing-3.13 {the pick is the same in both orders and the worst corner follows the data} {
    set figures {a {phase_a -0.003 phase_12 0.0} b {phase_a -0.001 phase_12 0.0}}
    set forward [sizing::choose_compensation $figures 0.69 20.0]
    set backward [sizing::choose_compensation [dict create b [dict get $figures b] a [dict get $figures a]] 0.69 20.0]
    set traded [sizing::choose_compensation {a {phase_a -0.001 phase_12 0.0} b {phase_a -0.003 phase_12 0.0}} 0.69 20.0]
    list [expr {$forward eq $backward}] [dict get $traded kind] [dict get $traded c_ff] \
        [regexp {0.172 degrees \(b\)} [dict get $traded reason]]
} {1 direct 40.0 1}

test sizing-3.14 {a best capacitor that rounds to 0 fF picks none and says so} {
    set pick [sizing::choose_compensation {a {phase_a 0.005 phase_12 0.0} b {phase_a -0.005 phase_12 0.0}} 0.69 20.0]
    list [dict get $pick kind] [dict get $pick c_ff] [dict get $pick ratio] \
        [regexp {reaches 0.286 degrees at a, past the 0.2 degree allotment, and the least depth is 44.3 dB without and with the best capacitor, which rounds to 0 fF} \
            [dict get $pick reason]]
} {none 0.0 0.0 1}

test sizing-3.15 {a worst phase error of 0.199 degrees is within the allotment and 0.201 degrees past it, and both pick a capacitor} {
    set rows {}
    foreach worst {-0.199 -0.201} {
        set figures [list a [list phase_a [sizing::radians $worst] phase_12 0.0] b [list phase_a [sizing::radians -0.05] phase_12 0.0]]
        set pick [sizing::choose_compensation $figures 0.69 20.0]
        lappend rows [dict get $pick kind] [regexp {(within|past) the 0.2 degree allotment} [dict get $pick reason] -> side] $side
    }
    set rows
} {direct 1 within direct 1 past}

test sizing-3.16 {missing or garbled phase figures fail the compensation} {
    list [error_of {sizing::choose_compensation {a {phase_a -0.003 phase_12 0.0} b {phase_12 0.0}} 0.69 20.0}] \
        [error_of {sizing::choose_compensation {a {phase_a -0.003} b {phase_a -0.001 phase_12 0.0}} 0.69 20.0}] \
        [error_of {sizing::choose_compensation {a {phase_a -0.003 phase_12 0.0} b {phase_a 1e-3x phase_12 0.0}} 0.69 20.0}] \
        [error_of {sizing::choose_compensation {} 0.69 20.0}]
} {{b has no phase_a figure for the compensation} {a has no phase_12 figure for the compensation} {b has no phase_a figure for the compensation ('1e-3x')} {no corners to choose a compensation capacitor for}}

# Device data files

test sizing-4.1 {a missing device data file fails} {
    error_of {sizing::read_device_data [file join $bad devicedata_none.txt]}
} "device data file [file join $bad devicedata_none.txt] is missing (analysis/devicedata.sp writes it)"

test sizing-4.2 {a device data file with no figures fails} {
    regexp {empty.txt is empty} [error_of {sizing::read_device_data [file join $bad empty.txt]}]
} 1

test sizing-4.3 {a line that does not parse fails and is named} {
    regexp {garbled.txt line 23: cannot parse 'self_seg_ns_50 759.572'} \
        [error_of {sizing::read_device_data [file join $bad garbled.txt]}]
} 1

test sizing-4.4 {a missing name fails} {
    regexp {missing_name.txt lacks cj_join_ff$} [error_of {sizing::read_device_data [file join $bad missing_name.txt]}]
} 1

test sizing-4.5 {a value that is not a number fails} {
    regexp {not_number.txt line 38: kp_ua_v2 = '66.2899u' is not a number} \
        [error_of {sizing::read_device_data [file join $bad not_number.txt]}]
} 1

test sizing-4.6 {a name given twice fails} {
    regexp {duplicate.txt line 65: vth_v is given twice} [error_of {sizing::read_device_data [file join $bad duplicate.txt]}]
} 1

test sizing-4.8 {device data with the gate part alone fails and names the well part} {
    regexp {no_well.txt lacks cwell_direct_ff_um2, cwell_cross_ff_um2_10, .* and 12 more$} \
        [error_of {sizing::read_device_data [file join $bad no_well.txt]}]
} 1

test sizing-4.9 {a well part of zero fails and 1e-6 fF/um2 passes} {
    list [regexp {line \d+: cwell_direct_ff_um2 = 0.0 must be above zero} \
            [error_of {sizing::read_device_data [with_value cwell_direct_ff_um2 0 well_zero.txt]}]] \
        [expr {[dict get [sizing::read_device_data [with_value cwell_direct_ff_um2 1e-6 well_tiny.txt]] cwell_direct_ff_um2] == 1e-6}]
} {1 1}

test sizing-4.10 {a negative well part of the cross device fails} {
    regexp {line \d+: cwell_cross_ff_um2_1200 = -0.001 must be above zero} \
        [error_of {sizing::read_device_data [with_value cwell_cross_ff_um2_1200 -0.001 well_negative.txt]}]
} 1

test sizing-4.7 {the command fails on a corner without a file} {
    lassign [run_sizing -data $good -corners {tt_27 ss_0 ff_85} -doc [file join $scratch missing.md] \
        -sizes [file join $scratch missing.tcl]] status output
    list $status [regexp {error: device data file .*devicedata_ff_85.txt is missing} $output]
} {1 1}

# Device data consistency

set edits [file join $cases devicedata_edits]

proc edited {file} {
    global edits
    sizing::read_device_data [file join $edits $file]
}

proc passes {file} {
    expr {![catch {edited $file}]}
}

# 56.2771 uA/V2 x 0.42 / 20 = 1.181819 uS/V, so 147.727 nS at 125 mV and
# 564.712 nS at 1.2 V, where VC is held at VCM - |V_T| = 0.477833 V
test sizing-8.1 {equation 1 for the tt_27 table against the hand figures, below and above the knee} {
    set values [dict get $data tt_27]
    set low [sizing::equation_conductance $values 0.125]
    set high [sizing::equation_conductance $values 1.2]
    list [format %.3f $low] [format %.3f $high] [format %.4f [expr {[dict get $values g_seg_ns_125] / $low}]]
} {147.727 564.712 1.0923}

test sizing-8.2 {G at 125 mV a tenth of its value fails and names the file, the line and the value} {
    set path [file join $edits g125_tenth.txt]
    string equal [error_of {sizing::read_device_data $path}] \
        "$path line 46: g_seg_ns_125 = 16.1368 is 0.1092 times the 147.73 nS of equation 1 with kp_ua_v2 = 56.2771, vth_v = 0.422167 and W/L = 0.42/20 um, outside a factor of 2"
} 1

# Equation 1 at 10 mV is 1.181819 uS/V x 10 mV = 11.818 nS
test sizing-8.3 {G at 10 mV 2.001 times equation 1 fails and 1.998 times passes} {
    list [regexp {g10_ratio_2p001.txt line 16: g_seg_ns_10 = 23.6482 is 2.001 times the 11.818 nS} \
            [error_of {edited g10_ratio_2p001.txt}]] \
        [passes g10_ratio_1p998.txt]
} {1 1}

test sizing-8.4 {G at 10 mV 0.499 times equation 1 fails and 0.501 times passes} {
    list [regexp {g10_ratio_0p499.txt line 16: g_seg_ns_10 = 5.89728 is 0.499 times the 11.818 nS} \
            [error_of {edited g10_ratio_0p499.txt}]] \
        [passes g10_ratio_0p501.txt]
} {1 1}

test sizing-8.5 {G falling 0.012 % from 125 to 150 mV fails and 0.006 % passes} {
    list [regexp {g150_falling.txt line 52: g_seg_ns_150 = 161.349 is below g_seg_ns_125 = 161.368, but G cannot fall} \
            [error_of {edited g150_falling.txt}]] \
        [passes g150_level.txt]
} {1 1}

test sizing-8.6 {a self-admittance 0.012 % below G fails and 0.009 % passes} {
    list [regexp {self1200_low.txt line 113: self_seg_ns_1200 = 477.206 is below g_seg_ns_1200 = 477.263} \
            [error_of {edited self1200_low.txt}]] \
        [passes self1200_level.txt]
} {1 1}

test sizing-8.7 {self-admittance plus G 0.1004 % off the median fails above and below, 0.0992 % passes} {
    list [regexp {self125_high.txt line 47: self_seg_ns_125 = 794.118346 and g_seg_ns_125 = 161.368 sum to 955.486 nS, 0.100 % above the median 954.528 nS} \
            [error_of {edited self125_high.txt}]] \
        [regexp {self125_low.txt line 47: self_seg_ns_125 = 792.201654 .* 0.100 % below the median 954.528 nS} \
            [error_of {edited self125_low.txt}]] \
        [passes self125_raised.txt] [passes self125_lowered.txt]
} {1 1 1 1}

test sizing-8.8 {a threshold equal to VCM fails, and 1 mV below it reaches the comparison with equation 1} {
    list [regexp {vth_at_vcm.txt line 6: vth_v = 0.9 is not below vcm_v = 0.9} [error_of {edited vth_at_vcm.txt}]] \
        [regexp {vth_below_vcm.txt line 16: g_seg_ns_10 = 13.9121 is 11.77 times the 1.1818 nS} [error_of {edited vth_below_vcm.txt}]]
} {1 1}

test sizing-8.9 {G of 1e400 fails when read and names the file and the line} {
    set path [file join $edits g125_overflow.txt]
    error_of {sizing::read_device_data $path}
} "[file join $edits g125_overflow.txt] line 46: g_seg_ns_125 = '1e400' is too large for a double"

test sizing-8.10 {a join capacitance of 1e-400 fails when read rather than becoming zero} {
    regexp {cj_underflow.txt line 7: cj_join_ff = '1e-400' is too small for a double} [error_of {edited cj_underflow.txt}]
} 1

test sizing-8.11 {numbers past a double fail on either sign, and a denormal or a written zero passes} {
    list [regexp {too large} [error_of {sizing::number 1e400 x}]] [regexp {too large} [error_of {sizing::number -1e400 x}]] \
        [regexp {too small} [error_of {sizing::number -1e-400 x}]] [sizing::number 1e-310 x] [sizing::number 0e-400 x]
} {1 1 1 1e-310 0.0}

# Command runs that fail

# Outputs of an earlier run, left where the next run writes
proc stale_outputs {name} {
    global scratch
    set paths [list [file join $scratch $name.md] [file join $scratch $name.tcl]]
    foreach path $paths {
        file delete -force $path.part
        set handle [open $path w]
        puts $handle "earlier run"
        close $handle
    }
    return $paths
}

proc left_behind {paths} {
    set found 0
    foreach path $paths {
        incr found [file exists $path]
        incr found [file exists $path.part]
    }
    return $found
}

test sizing-7.1 {G at 125 mV a tenth of its value stops the command, names the file and the value, and removes earlier outputs} {
    set folder [corner_folder tenth g125_tenth.txt]
    lassign [stale_outputs tenth] doc sizes
    lassign [run_sizing -data $folder -doc $doc -sizes $sizes] status output
    list $status [string first "error: [file join $folder devicedata_tt_27.txt] line 46: g_seg_ns_125 = 16.1368 is 0.1092 times" $output] \
        [left_behind [list $doc $sizes]]
} {1 0 0}

test sizing-7.2 {the same without earlier outputs writes none} {
    set folder [corner_folder tenth_fresh g125_tenth.txt]
    set doc [file join $scratch tenth_fresh.md]
    set sizes [file join $scratch tenth_fresh.tcl]
    file delete -force $doc $sizes
    lassign [run_sizing -data $folder -doc $doc -sizes $sizes] status output
    list $status [regexp {g_seg_ns_125 = 16.1368} $output] [left_behind [list $doc $sizes]]
} {1 1 0}

test sizing-7.3 {G of 1e400 stops the command at the file and the line} {
    set folder [corner_folder overflow g125_overflow.txt]
    lassign [stale_outputs overflow] doc sizes
    lassign [run_sizing -data $folder -doc $doc -sizes $sizes] status output
    list $status [lindex [split $output \n] 0] [left_behind [list $doc $sizes]]
} [list 1 "error: [file join $scratch overflow devicedata_tt_27.txt] line 46: g_seg_ns_125 = '1e400' is too large for a double" 0]

test sizing-7.4 {a failed sizing check on good data writes no outputs and removes earlier ones} {
    lassign [stale_outputs failed_check] doc sizes
    lassign [run_sizing -data $good -a0 800 -doc $doc -sizes $sizes] status output
    list $status [regexp {FAIL phase error at integrator A} $output] \
        [regexp -line {^wrote no sizing, since 1 check failed$} $output] [left_behind [list $doc $sizes]]
} {1 1 1 0}

test sizing-7.5 {an unknown option removes earlier outputs} {
    lassign [stale_outputs unknown_option] doc sizes
    lassign [run_sizing -data $good -gain 10 -doc $doc -sizes $sizes] status output
    list $status [regexp {error: unknown option -gain} $output] [left_behind [list $doc $sizes]]
} {1 1 0}

test sizing-7.6 {a sizes file that cannot be written leaves no document either} {
    lassign [stale_outputs unwritable] doc sizes
    set blocker [file join $scratch unwritable_folder]
    file delete -force $blocker
    close [open $blocker w]
    set sizes [file join $blocker sizes.tcl]
    lassign [run_sizing -data $good -doc $doc -sizes $sizes] status output
    list $status [regexp -line {^error: can.t create directory} $output] [left_behind [list $doc $sizes]]
} {1 1 0}

test sizing-7.7 {an output path that is a folder fails and the folder is kept} {
    lassign [stale_outputs folder_output] doc sizes
    set folder [file join $scratch folder_output_sizes]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder kept.txt] w]
    lassign [run_sizing -data $good -doc $doc -sizes $folder] status output
    list $status [string first "error: output $folder is a folder" $output] \
        [file exists [file join $folder kept.txt]] [left_behind [list $doc]]
} {1 0 1 0}

# The built device data gives the committed document and sizes byte for
# byte, over earlier outputs.  The document records the command, so it runs
# from the top with the Makefile's arguments.
test sizing-7.8 {the built device data gives the committed doc/sizing.md and layout/sizes.tcl} {
    lassign [stale_outputs built] doc sizes
    set here [pwd]
    cd $root
    set status [catch {exec tclsh analysis/sizing.tcl -data build/analysis -ota build/analysis -otabench build/analysis \
        -doc $doc -sizes $sizes 2>@1} output]
    cd $here
    set same {}
    foreach {built committed} [list $doc [file join $root doc sizing.md] $sizes [file join $root layout sizes.tcl]] {
        set texts {}
        foreach path [list $built $committed] {
            set handle [open $path rb]
            lappend texts [read $handle]
            close $handle
        }
        lappend same [string equal {*}$texts]
    }
    list $status {*}$same [file exists $doc.part] [file exists $sizes.part]
} {0 1 1 0 0}

# Phase budget and depth

# phi = 2 x 4.45 / 1000 = 8.9 mrad and sqrt(1 + (9/13)^2) = 1.2163 give 39.31 dB.
# The review asks for about 39.4 dB.  Its own biquad model read 39.7 dB at a
# ratio of 4.3, where this formula gives 39.61 dB, so the review's figures sit
# about 0.1 dB above the first-order formula, and we allow 0.15 dB.
test sizing-5.1 {DR-2: (gA + gB) / G of 4.45 on two quads with A0 = 1000 gives about 39.4 dB and fails} {
    set phase [expr {[sizing::gain_lead {4.45 4.45} 1000] - [sizing::bandwidth_lag 100 Inf 1]}]
    set depth [sizing::depth_db $phase 0.0 [expr {9.0 / 13}]]
    list [format %.4f $phase] [format %.2f $depth] [expr {abs($depth - 39.4) < 0.15}] \
        [dict get [sizing::depth_row [list tt_27 $depth]] pass]
} {0.0089 39.31 1 0}

test sizing-5.2 {a depth of 39.99 dB fails and 40.01 dB passes} {
    list [dict get [sizing::depth_row {tt_27 39.99 ss_0 52.0}] pass] \
        [dict get [sizing::depth_row {tt_27 40.01 ss_0 52.0}] pass]
} {0 1}

test sizing-5.3 {a phase error of 0.201 degrees fails the allotment and 0.199 degrees passes, in both orders} {
    set lag [sizing::radians -0.201]
    set lead [sizing::radians 0.199]
    set forward [sizing::phase_row [list tt_27 $lag ff_0 $lead]]
    set backward [sizing::phase_row [list ff_0 $lead tt_27 $lag]]
    list [dict get $forward corner] [dict get $forward pass] [expr {$forward eq $backward}] \
        [dict get [sizing::phase_row [list tt_27 [sizing::radians -0.199] ff_0 0.0]] pass]
} {tt_27 0 1 1}

# The lead at integrator A cancels G12's lag in the real part of H at the lock
test sizing-5.4 {a 1 mrad lead at integrator A with a 1 mrad lag of G12 leaves 60 dB} {
    format %.2f [sizing::depth_db 1e-3 -1e-3 0.69]
} 60.00

test sizing-5.5 {joins count as cj (N^2 - 1) / N in the first-order capacitance} {
    format %.3f [sizing::line_capacitance 0.0 0.42 20 2 1.0]
} 1.500

# 7.2446 + 2.14448 fF/um2 direct and 6.64052 + 2.03756 fF/um2 at 125 mV in the tt_27 table
test sizing-5.6 {the channel capacitance adds the gate and well parts, direct and at VC = 0.125 V} {
    set values [dict get $data tt_27]
    list [format %.5f [expr {[sizing::channel_capacitance $values 0.0] * 1e15}]] \
        [format %.5f [expr {[sizing::channel_capacitance $values 0.125] * 1e15}]]
} {9.38908 8.67808}

# A well part equal to the gate part doubles the charge difference, and a
# well part that does not move with VC leaves it as the gate part alone
test sizing-5.7 {the quad residual takes the well part as direct minus cross} {
    set residual {}
    foreach script {{expr {1e-9}} {expr {$gate}} {expr {1.0}}} {
        lappend residual [dict get [sizing::analyse [well_parts $data tt_27 $script] {}] corners tt_27 residual]
    }
    lassign $residual gate_only doubled flat
    list [format %.6f [expr {$doubled / $gate_only}]] [format %.6f [expr {$flat / $gate_only}]]
} {2.000000 1.000000}

# Whole run on the committed data

test sizing-6.1 {the plan's segment counts, 13 and 9, and G12 of 6 segments scaled by k = 6 / 13} {
    set design [dict get [sizing::analyse $data {}] design]
    list [dict get $design n] [dict get $design nq] [dict get $design n12] [format %.4f [dict get $design k]]
} {13 9 6 0.4615}

# An independent midpoint sum over 100000 steps gave 57.78 uVrms for this case
test sizing-6.2 {quad noise at tt, 27 C agrees with an independent integration within 1 %} {
    within [dict get [sizing::analyse $data {}] corners tt_27 noise] 57.78 0.01
} 1

test sizing-6.3 {the command writes the document and a sizes dict that sources} {
    set doc [file join $scratch sizing.md]
    set sizes [file join $scratch sizes.tcl]
    file delete -force $doc $sizes
    lassign [run_sizing -data $good -doc $doc -sizes $sizes] status output
    set handle [open $doc]
    set first [gets $handle]
    close $handle
    set chosen [source $sizes]
    list $status [string match {Generated by analysis/sizing.tcl with `tclsh analysis/sizing.tcl -data *} $first] \
        [dict get $chosen Gin n] [dict get $chosen GQ n] [dict get $chosen GQ cell] [dict get $chosen vcm_v] \
        [dict get $chosen G12 cell] [dict get $chosen c1_pf] [dict get $chosen vwell_v]
} {0 1 13 9 lsf_quad_w0p42_l20_n9 0.9 lsf_quad_w0p42_l20_n6 43.33 0.9}

test sizing-6.5 {the document gives the capacitor's wiring, the correction of the plan and the bounding corners} {
    set result [sizing::analyse $data {-fu_hz 80e3}]
    set doc [sizing::doc_text $result test]
    list [dict get $result compensation kind] \
        [regexp {must sit in parallel with the devices whose term it trims} $doc] \
        [regexp {This corrects the plan, which draws the compensation as a cross-coupled capacitor} $doc] \
        [regexp {A pair of [0-9.]+ fF is used beside `Gin`'s direct pair, from the same input phase, because without it the phase error at integrator A reaches 0.20[0-9] degrees at sf_0} $doc] \
        [regexp {The value is where sf_0, which a larger capacitor would deepen, and (tt|ff)_[0-9]+, which it would make shallower} $doc]
} {direct 1 1 1 1}

test sizing-6.4 {an unknown option fails} {
    regexp {unknown option -gain} [error_of {sizing::analyse $data {-gain 10}}]
} 1

# Against ngspice

# The device data deck at tt, 27 C, written and read back as the sizing reads it
proc devicedata_tt_27 {} {
    global root scratch devicedata_cache
    if {[info exists devicedata_cache]} {
        return $devicedata_cache
    }
    set folder [file join $scratch sizing_devicedata]
    set figures [bench_values [file join $root analysis devicedata.sp] [file join $folder run_tt_27]]
    set path [file join $folder devicedata_tt_27.txt]
    set handle [open $path w]
    dict for {name value} $figures {
        puts $handle "$name = $value"
    }
    close $handle
    set devicedata_cache [sizing::read_device_data $path]
}

test sizing-dr3-1 {DR-3: G and (gA + gB) / G of the 13-segment quad at tt, 27 C, VC = 0.125 V match the quad bench within 5 %} {
    set values [devicedata_tt_27]
    set bench [bench_values [file join $root bench quad.sp] [file join $scratch sizing_quad_tt_27]]
    set g [expr {[sizing::quad_conductance $values 0.125 13 0.42 20] * 1e9}]
    set ratio [expr {[sizing::interpolate [sizing::vc_table $values self_seg_ns] 0.125] / 13 / $g}]
    list [within $g [dict get $bench g_125mv_ns] 0.05] [within [expr {$g / 2}] [dict get $bench g_125mv_ns] 0.05] \
        [within $ratio [dict get $bench self_ratio_125mv] 0.05]
} {1 0 1}

# The line deck has no join geometry and the sizing adds the extracted joins,
# about 0.4 % of Cp.
test sizing-wp-1 {wp of the 13-segment two-transistor line at tt, 27 C matches analysis/line.sp within 20 %, and half or twice it does not} {
    set values [devicedata_tt_27]
    set line [bench_values [file join $root analysis line.sp] [file join $scratch sizing_line_tt_27]]
    set wp [lindex [sizing::line_pole $values 0.42 20 13] 2]
    set bench [dict get $line wp_line_rad_s]
    list [within $wp $bench 0.2] [within [expr {$wp / 2}] $bench 0.2] [within [expr {$wp * 2}] $bench 0.2]
} {1 0 0}

test sizing-wp-2 {Cp of that line matches analysis/line.sp within 5 %, and the gate part alone does not} {
    set values [devicedata_tt_27]
    set line [bench_values [file join $root analysis line.sp] [file join $scratch sizing_line_tt_27]]
    set cp [lindex [sizing::line_pole $values 0.42 20 13] 1]
    set gate_only [sizing::line_capacitance [expr {[dict get $values cch_direct_ff_um2] * 1e-15}] 0.42 20 13 \
        [expr {[dict get $values cj_join_ff] * 1e-15}]]
    set bench [expr {[dict get $line cp_line_pf] * 1e-12}]
    list [within $cp $bench 0.05] [within $gate_only $bench 0.05]
} {1 0}

# Study bench with the sizing's capacitor

# The committed data's pick with a slow OTA, which needs a capacitor
set bench_pick [dict get [sizing::analyse $data {-fu_hz 50e3}] compensation]

# The bench counts a lag as positive and has its capacitor beside the direct
# pair, so the cross kind goes in as a negative value.
proc integrator_tt_27 {} {
    global root scratch bench_pick integrator_cache
    if {![info exists integrator_cache]} {
        set c_ff [dict get $bench_pick c_ff]
        if {[dict get $bench_pick kind] eq "cross"} {
            set c_ff [expr {-$c_ff}]
        }
        set integrator_cache [bench_values [file join $root bench integrator.sp] \
            [file join $scratch sizing_integrator] -params "ccomp_ff=$c_ff"]
    }
    return $integrator_cache
}

# The bench's integrating capacitors are an ideal 20 pF and it measures at
# the 100 Hz it tunes to, so each lag is Cp / (6 C) there.
test sizing-int-1 {the quad and two-transistor lags of bench/integrator.sp at tt, 27 C match the script within 5 %, and the gate part alone does not} {
    set values [devicedata_tt_27]
    set bench [integrator_tt_27]
    set c 20e-12
    set join [expr {[dict get $values cj_join_ff] * 1e-15}]
    set vc [dict get $bench vc_quad_v]
    set residual [expr {[sizing::line_capacitance [sizing::channel_capacitance $values 0.0] 0.42 20 13 $join]
        - [sizing::line_capacitance [sizing::channel_capacitance $values $vc] 0.42 20 13 $join]}]
    set gate_only [expr {([dict get $values cch_direct_ff_um2]
        - [sizing::interpolate [sizing::vc_table $values cch_cross_ff_um2] $vc]) * 1e-15 * 0.42 * 20 * 13}]
    set two [sizing::line_capacitance [sizing::channel_capacitance $values [dict get $bench vg_2t_v]] 0.42 20 13 $join]
    set quad_lag [dict get $bench phase_quad_deg]
    list [within [sizing::degrees [expr {$residual / (6 * $c)}]] $quad_lag 0.05] \
        [within [sizing::degrees [expr {$gate_only / (6 * $c)}]] $quad_lag 0.05] \
        [within [sizing::degrees [expr {$two / (6 * $c)}]] [dict get $bench phase_2t_deg] 0.05]
} {1 0 1}

test sizing-comp-1 {bench/integrator.sp turns the quad by the script's Cc / C, a lead for the direct kind} {
    set bench [integrator_tt_27]
    set turn [expr {[dict get $bench phase_quad_comp_deg] - [dict get $bench phase_quad_deg]}]
    set expected [sizing::degrees [dict get $bench_pick ratio]]
    list [dict get $bench_pick kind] [within $turn $expected 0.02] [within $turn [expr {-$expected}] 0.02]
} {direct 1 0}

test sizing-comp-2 {the bench runner refuses a parameter the deck lacks, a garbled one and an unknown option} {
    set deck [file join $root bench integrator.sp]
    set folder [file join $scratch sizing_params]
    list [regexp {has no .param ccomp_pf} [error_of {bench_values $deck $folder -params "ccomp_pf=46.9"}]] \
        [regexp {parameter 'ccomp_ff' is not NAME=VALUE} [error_of {bench_values $deck $folder -params ccomp_ff}]] \
        [regexp {unknown option -param } [error_of {bench_values $deck $folder -param ccomp_ff=46.9}]]
} {1 1 1}

test sizing-range-1 {the top of the range at ss, 0 C from the hand analysis against the quad bench's largest G within 3 %} {
    set values [sizing::read_device_data [file join $root build analysis devicedata_ss_0.txt]]
    set script [expr {[sizing::table_max [sizing::vc_table $values g_seg_ns]] / 13.0}]
    set bench [bench_values [file join $root bench quad.sp] [file join $scratch sizing_quad_ss_0] -process ss -temp 0 -res high -cap high]
    list [within $script [dict get $bench g_max_ns] 0.03] [within [expr {$script / 2}] [dict get $bench g_max_ns] 0.03]
} {1 0}

# OTA bench tables

set otabench_good [file join $cases otabench]
set otabench_bad [file join $cases otabench_bad]
set otabench [sizing::load_otabench $otabench_good $corners]

# An OTA bench table of two figures, written to the scratch folder
proc otabench_table {file a0_db crossover_hz} {
    global scratch
    set path [file join $scratch $file]
    set handle [open $path w]
    puts $handle "a0_db = $a0_db\ncrossover_hz = $crossover_hz"
    close $handle
    return $path
}

# The committed tables without one corner's file
proc otabench_without {name corner} {
    global otabench_good scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $otabench_good otabench_*.txt] {
        file copy $path $folder
    }
    file delete [file join $folder otabench_$corner.txt]
    return $folder
}

test sizing-9.1 {the OTA bench tables give A0 in dB and as a ratio and the crossover at every corner} {
    list [lsort [dict keys $otabench]] [dict get $otabench ss_0 a0_db] [format %.1f [dict get $otabench ss_0 a0]] \
        [dict get $otabench ff_70 crossover_hz]
} [list [lsort $sizing::all_corners] 79.2 9120.1 252000.0]

# tt_27: (gA + gB) / G = 4.843 and k = 6 / 13 with A0 = 10^(77.4 / 20) = 7413.1
# give a lead of 2 x 0.46154 x 4.843 / 7413.1 = 6.030e-4 rad, and 256 kHz a
# lag of 100 / 256e3 = 3.906e-4 rad.  ff_70: 7.367 with 10^(73.1 / 20) = 4518.6
# gives 1.505e-3 rad, and 252 kHz 3.968e-4 rad.
test sizing-9.2 {the gain lead and the bandwidth lag of each corner follow its own table, against the hand figures at tt_27 and ff_70} {
    set result [sizing::analyse $data {} {} $otabench]
    set figures {}
    foreach {corner lead lag} {tt_27 6.030e-4 3.906e-4 ff_70 1.505e-3 3.968e-4} {
        lappend figures [within [dict get $result corners $corner lead] $lead 1e-3] \
            [within [dict get $result corners $corner lag] $lag 1e-3]
    }
    set figures
} {1 1 1 1}

# 2 x 0.46154 x 4.843 / (0.2 degrees = 3.4907e-3 rad) = 1280.7, that is 62.15 dB
test sizing-9.3 {the least A0 for the gain lead at tt_27 against the hand figure} {
    set least [dict get [sizing::analyse $data {} {} $otabench] corners tt_27 a0_least]
    list [within $least 1280.7 1e-3] [format %.2f [expr {20 * log10($least)}]]
} {1 62.15}

test sizing-9.4 {without the tables every corner keeps the global A0 and 200 kHz} {
    set result [sizing::analyse $data {}]
    lsort -unique [lmap corner $corners {
        list [dict get $result corners $corner a0] [format %.4e [dict get $result corners $corner lag]]
    }]
} {{10000.0 5.0000e-04}}

test sizing-9.5 {a missing corner file fails and names it} {
    set folder [otabench_without otabench_no_fs_0 fs_0]
    error_of {sizing::load_otabench $folder $corners}
} "OTA bench file [file join $scratch otabench_no_fs_0 otabench_fs_0.txt] is missing (bench/ota.sp writes it through make otabench)"

test sizing-9.6 {the command fails on a missing corner file and removes earlier outputs} {
    set folder [otabench_without otabench_no_ss_70 ss_70]
    lassign [stale_outputs otabench_missing] doc sizes
    lassign [run_sizing -data $good -otabench $folder -doc $doc -sizes $sizes] status output
    list $status [regexp {error: OTA bench file .*otabench_ss_70.txt is missing} $output] [left_behind [list $doc $sizes]]
} {1 1 0}

test sizing-9.7 {a garbled gain fails and names the file, the line and the figure} {
    error_of {sizing::read_otabench [file join $otabench_bad garbled.txt]}
} "[file join $otabench_bad garbled.txt] line 1: a0_db = '77.4dB' is not a number"

test sizing-9.8 {a table without its crossover fails} {
    regexp {no_crossover.txt lacks crossover_hz$} [error_of {sizing::read_otabench [file join $otabench_bad no_crossover.txt]}]
} 1

test sizing-9.9 {a gain of 0 dB or a crossover of 0 Hz fails, and 0.01 dB and 0.01 Hz pass} {
    list [regexp {line 1: a0_db = 0.0 must be above zero} [error_of {sizing::read_otabench [otabench_table a0_zero.txt 0 256e3]}]] \
        [regexp {line 2: crossover_hz = 0.0 must be above zero} [error_of {sizing::read_otabench [otabench_table fc_zero.txt 77.4 0]}]] \
        [regexp {line 1: a0_db = -3.0 must be above zero} [error_of {sizing::read_otabench [otabench_table a0_negative.txt -3 256e3]}]] \
        [dict get [sizing::read_otabench [otabench_table a0_small.txt 0.01 256e3]] a0_db] \
        [dict get [sizing::read_otabench [otabench_table fc_small.txt 77.4 0.01]] crossover_hz]
} {1 1 1 0.01 0.01}

test sizing-9.10 {tables without a corner of the device data fail the analysis} {
    error_of {sizing::analyse $data {} {} [dict remove $otabench ss_70]}
} "the OTA bench has no corner ss_70"

test sizing-9.11 {the tables cannot go with -a0, -fu_hz or -beta} {
    lassign [stale_outputs otabench_a0] doc sizes
    lassign [run_sizing -data $good -otabench $otabench_good -fu_hz 300e3 -doc $doc -sizes $sizes] status output
    list $status [regexp {error: option -fu_hz cannot go with -otabench} $output] [left_behind [list $doc $sizes]]
} {1 1 0}

# sf_0 with ff_70's 73.1 dB and 252 kHz leads by 3.3e-2 and lags by 2.27e-2
# degrees, so its phase rises to -0.140 degrees and ss_0's -0.146 becomes the worst
test sizing-9.12 {the phase row's worst corner follows the tables when two corners trade them} {
    set traded $otabench
    dict set traded sf_0 [dict get $otabench ff_70]
    dict set traded ff_70 [dict get $otabench sf_0]
    set rows {}
    foreach tables [list $otabench $traded] {
        set row [sizing::phase_row [sizing::column [dict get [sizing::analyse $data {} {} $tables] corners] phase_a]]
        lappend rows [dict get $row corner] [format %.3f [dict get $row value]]
    }
    set rows
} {sf_0 0.152 ss_0 0.146}

test sizing-9.13 {the document gives the tables' figures with their source and the least A0 per corner} {
    set doc [sizing::doc_text [sizing::analyse $data {} {} $otabench] test]
    list [regexp {## The OTA's loaded gain and crossover} $doc] \
        [regexp {\| corner \| A0 from bench/ota.sp \(dB\) \| crossover from bench/ota.sp \(kHz\) \|} $doc] \
        [regexp -line {^\| tt_27 \| 77.4 \| 256.0 \| 4.84 \| 0.0346 \| 0.0224 \| -0.0258 \| 62.1 \| 15.3 \|$} $doc] \
        [regexp {Run: `make otabench`, then `test`.} $doc] [regexp {A0 = 10000} $doc]
} {1 1 1 1 0}

cleanupTests
