source [file join [file dirname [info script]] common.tcl]
source [file join $root analysis sizing.tcl]

set cases [file join $root tests cases]
set good [file join $cases devicedata]
set bad [file join $cases devicedata_bad]
set corners {tt_27 tt_0 tt_70 ss_0 ss_70 ff_0 ff_70}
set data [sizing::load_corners $good $corners]

# Device data with every g_seg_ns figure of one corner scaled
proc scaled {data corner factor} {
    foreach point $sizing::vc_points_mv {
        dict set data $corner g_seg_ns_$point [expr {[dict get $data $corner g_seg_ns_$point] * $factor}]
    }
    return $data
}

# The hand-made tt_27 file with one value replaced, written to the scratch folder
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

proc run_sizing {args} {
    global root
    set status [catch {exec tclsh [file join $root analysis sizing.tcl] {*}$args 2>@1} output]
    list $status $output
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

test sizing-1.6 {a tiny positive overdrive is accepted and sized} {
    set result [sizing::analyse $data {-vc 1e-3 -l_um 2}]
    list [sizing::check_overdrive 1e-4] [dict get $result design n]
} {0.0001 1}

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

test sizing-3.5 {swapping two corners in the input keeps every pick} {
    set forward [sizing::analyse $data {}]
    set swapped [sizing::analyse [sizing::load_corners $good {tt_27 tt_0 tt_70 ff_70 ss_70 ff_0 ss_0}] {}]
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
    list [regexp {cwell_direct_ff_um2 = 0.0 must be above zero} \
            [error_of {sizing::read_device_data [with_value cwell_direct_ff_um2 0 well_zero.txt]}]] \
        [expr {[dict get [sizing::read_device_data [with_value cwell_direct_ff_um2 1e-6 well_tiny.txt]] cwell_direct_ff_um2] == 1e-6}]
} {1 1}

test sizing-4.10 {a negative well part of the cross device fails} {
    regexp {cwell_cross_ff_um2_1200 = -0.001 must be above zero} \
        [error_of {sizing::read_device_data [with_value cwell_cross_ff_um2_1200 -0.001 well_negative.txt]}]
} 1

test sizing-4.7 {the command fails on a corner without a file} {
    lassign [run_sizing -data $good -corners {tt_27 ss_0 ff_85} -doc [file join $scratch missing.md] \
        -sizes [file join $scratch missing.tcl]] status output
    list $status [regexp {error: device data file .*devicedata_ff_85.txt is missing} $output]
} {1 1}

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

test sizing-5.6 {the channel capacitance adds the gate and well parts, direct and at VC = 0.125 V} {
    set values [dict get $data tt_27]
    list [format %.5f [expr {[sizing::channel_capacitance $values 0.0] * 1e15}]] \
        [format %.5f [expr {[sizing::channel_capacitance $values 0.125] * 1e15}]]
} {9.57899 8.97342}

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

# Whole run on the hand-made data

test sizing-6.1 {the plan's segment counts, 13 and 9} {
    set design [dict get [sizing::analyse $data {}] design]
    list [dict get $design n] [dict get $design nq]
} {13 9}

# An independent midpoint sum over 100000 steps gave 49.45 uVrms for this case
test sizing-6.2 {quad noise at tt, 27 C agrees with an independent integration within 1 %} {
    within [dict get [sizing::analyse $data {}] corners tt_27 noise] 49.45 0.01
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
        [dict get $chosen Gin n] [dict get $chosen GQ n] [dict get $chosen GQ cell] [dict get $chosen vcm_v]
} {0 1 13 9 lsf_quad_w0p42_l20_n9 0.9}

test sizing-6.5 {the document gives the capacitor's wiring, the correction of the plan and the bounding corners} {
    set result [sizing::analyse $data {-fu_hz 50e3}]
    set doc [sizing::doc_text $result test]
    list [dict get $result compensation kind] \
        [regexp {must sit in parallel with the devices whose term it trims} $doc] \
        [regexp {This corrects the plan, which draws the compensation as a cross-coupled capacitor} $doc] \
        [regexp {A pair of [0-9.]+ fF is used beside `Gin`'s direct pair, from the same input phase, because without it the phase error at integrator A reaches 0.20[0-9] degrees at ss_0} $doc] \
        [regexp {The value is where ss_0, which a larger capacitor would deepen, and (tt|ff)_[0-9]+, which it would make shallower} $doc]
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

# The hand-made data's pick with a slow OTA, which needs a capacitor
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

cleanupTests
