source [file join [file dirname [info script]] common.tcl]
source [file join $root analysis sizing.tcl]

set cases [file join $root tests cases]
set good [file join $cases devicedata]
set edits [file join $cases devicedata_edits]
set data [sizing::load_corners $good $sizing::all_corners]
set typical [dict get $data tt_27]
set result [sizing::analyse $data {}]

# Bend tables

# 0.1375 V sits halfway between 0.0119017 % at 125 mV and -0.00637944 % at 150 mV
test linearity-1.1 {the bend of a quad interpolates its table, and below 10 mV the first point holds} {
    list [format %.6g [sizing::bend $typical 13 0.1375]] [format %.6g [sizing::bend $typical 13 0.005]] \
        [format %.6g [sizing::bend $typical 6 0.1]] [format %.6g [sizing::bend $typical 6 1.2]]
} {0.00276113 0.0391474 0.15505 0.872064}

test linearity-1.2 {a bend table for a segment count the data do not have fails} {
    error_of {sizing::bend $typical 9 0.125}
} {the device data bends only quads of 13 and 6 segments, not 9}

test linearity-1.3 {a G12 of a segment count without a bend table stops the sizing} {
    error_of {sizing::analyse $data {-g12_n 5}}
} {the device data bends only quads of 13 and 6 segments, not 5}

test linearity-1.4 {a VC past the bend table fails} {
    regexp {VC = 1.3 V is outside the device data} [error_of {sizing::bend $typical 13 1.3}]
} 1

# Mean G and notch shift

test linearity-2.1 {the mean G shift is half the bend times (amplitude / large input)^2} {
    list [format %.6f [sizing::quad_shift -0.5 0.1 0.1]] [format %.6f [sizing::quad_shift 0.4 0.05 0.1]] \
        [format %.6f [sizing::quad_shift 0.4 0.2 0.1]]
} {-0.002500 0.000500 0.008000}

test linearity-2.2 {a large input of zero or below fails} {
    list [error_of {sizing::quad_shift 0.4 0.05 0}] [error_of {sizing::quad_shift 0.4 0.05 -0.1}]
} {{the large input of the bend table is 0 V, not above zero} {the large input of the bend table is -0.1 V, not above zero}}

test linearity-2.3 {the zero moves by the mean of the two shifts, in either order} {
    list [format %.6f [sizing::notch_shift -0.004 0.001]] [format %.6f [sizing::notch_shift 0.001 -0.004]]
} {-0.001500 -0.001500}

# The signal's 0.1 V amplitude equals the table's large input, so Gin's
# shift is half its bend, and G12 at 6 / 9 of it takes (6 / 9)^2 of that
test linearity-2.4 {at sf_0 the sizing's shifts are the bends at the lock, Gin at 0.1 V and G12 at 6 / 9 of it} {
    set figures [dict get $result corners sf_0]
    set vc [dict get $figures vc_lock]
    set values [dict get $data sf_0]
    set gin [expr {[sizing::bend $values 13 $vc] / 200}]
    set g12 [expr {[sizing::bend $values 6 $vc] * pow(6.0 / 9, 2) / 200}]
    list [within [dict get $figures shift_in] $gin 1e-9] [within [dict get $figures shift_12] $g12 1e-9] \
        [within [dict get $figures shift] [expr {($gin + $g12) / 2}] 1e-9]
} {1 1 1}

# Depth with the signal

# The first part of the residue is phase_a - 2 Qp shift and the second
# Qp (phase_a + phase_12). With phase_a = 1 mrad, phase_12 = 7 mrad and
# Qp = 0.5 the second part is 4 mrad.
test linearity-3.1 {the zero's shift adds to the first part of the residue with its sign} {
    lmap shift {0.0 -2e-3 1e-3} {
        format %.3f [sizing::signal_depth_db 1e-3 7e-3 0.5 $shift]
    }
} {47.696 46.021 47.959}

test linearity-3.2 {a lag and a falling G that cancel exactly give the ceiling} {
    list [sizing::signal_depth_db -3e-3 3e-3 0.5 -3e-3] [sizing::signal_depth_db 0.0 0.0 0.7 0.0] \
        [format %.3f [sizing::signal_depth_db -3e-3 3e-3 0.5 3e-3]]
} {120.0 120.0 44.437}

test linearity-3.3 {with no shift the depth with the signal is the depth at the lock, at every corner} {
    set qp [dict get $result design qp]
    set same {}
    dict for {corner figures} [dict get $result corners] {
        set phase [dict get $figures phase_compensated]
        set phase_12 [dict get $figures phase_12]
        lappend same [expr {[sizing::signal_depth_db $phase $phase_12 $qp 0.0] == [sizing::depth_db $phase $phase_12 $qp]}]
    }
    lsort -unique $same
} 1

# Cross pair overdrive and swing

test linearity-4.1 {the cross pair's overdrive is VCM - VC - |V_T|, and the sizing takes it at the lock} {
    set figures [dict get $result corners tt_27]
    list [format %.6f [sizing::cross_overdrive 0.9 0.422167 0.1267]] \
        [within [dict get $figures cross] [expr {0.9 - [dict get $figures vc_lock] - 0.422167}] 1e-9]
} {0.351133 1}

# GQ / G12 = 0.5, k = 0.5 and (gA + gB) / G = 2 give offset gains of
# 2 x 0.5 x 2 = 2 and 1.5 x 2 = 3. Sigmas of 1.5 and 1.333 mV make 3 and
# 4 mV, 5 mV together and 15 mV at 3 sigma. The signal share is
# 0.5 x 40 mV and the interference 0.5 x 20 mV, 45 mV in all.
test linearity-5.1 {integrator A's swing need against the hand figures} {
    set need [sizing::swing_need 0.5 0.5 2.0 1.5e-3 [expr {4e-3 / 3}] 0.04 0.02]
    lmap name {share notch gain_a gain_b offset total} {
        format %.5f [dict get $need $name]
    }
} {0.02000 0.01000 2.00000 3.00000 0.01500 0.04500}

# Swapped, the sigmas make 2 x 1.333 = 2.667 and 3 x 1.5 = 4.5 mV, 5.231 mV together
test linearity-5.2 {each OTA's offset keeps its own gain when the sigmas are swapped} {
    format %.5f [dict get [sizing::swing_need 0.5 0.5 2.0 [expr {4e-3 / 3}] 1.5e-3 0.04 0.02] offset]
} 0.01569

test linearity-5.3 {the output's need is the signal and 2 (gA + gB) / G of OTA A's offset at 3 sigma} {
    list [format %.5f [sizing::output_need 2.0 1e-3 0.05]] [format %.5f [sizing::output_need 2.0 0.0 0.05]]
} {0.06200 0.05000}

test linearity-5.4 {at tt_27 the sizing's offset gains are 2 (6 / 9) and (1 + 6 / 9) times (gA + gB) / G} {
    set figures [dict get $result corners tt_27]
    set ratio [dict get $figures self_ratio]
    list [format %.2f $ratio] [format %.2f [dict get $figures need gain_a]] [format %.2f [dict get $figures need gain_b]] \
        [within [dict get $figures need gain_a] [expr {2 * 6.0 / 9 * $ratio}] 1e-9] \
        [within [dict get $figures need gain_b] [expr {(1 + 6.0 / 9) * $ratio}] 1e-9]
} {4.84 6.46 8.07 1 1}

# Check rows

test linearity-6.1 {a depth with the signal of 39.99 dB fails and 40.01 dB passes, the least picked in both orders} {
    set forward [sizing::signal_depth_row {sf_0 39.99 tt_27 52.0}]
    set backward [sizing::signal_depth_row {tt_27 52.0 sf_0 39.99}]
    set swapped [sizing::signal_depth_row {tt_27 39.99 sf_0 52.0}]
    list [dict get $forward corner] [dict get $forward pass] [expr {$forward eq $backward}] \
        [dict get $swapped corner] [dict get [sizing::signal_depth_row {sf_0 52.0 tt_27 39.99}] corner] \
        [dict get [sizing::signal_depth_row {sf_0 40.01 tt_27 52.0}] pass]
} {sf_0 0 1 tt_27 tt_27 1}

test linearity-6.2 {a swing ratio of 0.501 fails and 0.499 passes, the greatest picked in both orders} {
    set forward [sizing::swing_row {sf_0 0.501 tt_27 0.14}]
    set backward [sizing::swing_row {tt_27 0.14 sf_0 0.501}]
    set swapped [sizing::swing_row {tt_27 0.501 sf_0 0.14}]
    list [dict get $forward corner] [dict get $forward pass] [expr {$forward eq $backward}] \
        [dict get $swapped corner] [dict get [sizing::swing_row {sf_0 0.14 tt_27 0.501}] corner] \
        [dict get [sizing::swing_row {sf_0 0.499 tt_27 0.14}] pass]
} {sf_0 0 1 tt_27 tt_27 1}

test linearity-6.3 {a corner without a figure stops either row} {
    list [regexp {sf_0 has no figure} [error_of {sizing::swing_row {tt_27 0.14 sf_0 {}}}]] \
        [regexp {sf_0 has no figure} [error_of {sizing::signal_depth_row {tt_27 52.0 sf_0 nan}}]]
} {1 1}

# A threshold above VCM - VC leaves the cross pair no overdrive and the
# swing ratio empty, so the sizing cannot pass its swing row
test linearity-6.4 {a cross pair with no overdrive at the lock stops the sizing} {
    set raised $data
    dict set raised sf_0 vth_v 0.8
    regexp {sf_0 has no figure} [error_of {sizing::analyse $raised {}}]
} 1

# Device data of the well and the bends

test linearity-7.1 {a device data file without vwell_v fails and names the file} {
    error_of {sizing::read_device_data [file join $edits no_vwell.txt]}
} "[file join $edits no_vwell.txt] lacks vwell_v"

test linearity-7.2 {a device data file without the 6-segment bend table fails and names the file} {
    error_of {sizing::read_device_data [file join $edits no_bend_n6.txt]}
} "[file join $edits no_bend_n6.txt] lacks g_bend_n6_pct_10, g_bend_n6_pct_25, g_bend_n6_pct_50, g_bend_n6_pct_75, g_bend_n6_pct_100, g_bend_n6_pct_125 and 11 more"

test linearity-7.3 {corners run at another well voltage fail, above or below, and 0.5 uV off passes} {
    set high $data
    dict set high ss_0 vwell_v 1.2
    set low $data
    dict set low ff_70 vwell_v 0.6
    set near $data
    dict set near sf_0 vwell_v 0.900002
    set nearer $data
    dict set nearer sf_0 vwell_v 0.9000005
    list [error_of {sizing::check_common_mode $high}] [error_of {sizing::check_common_mode $low}] \
        [regexp {sf_0 was run at the well voltage = 0.900002 V} [error_of {sizing::check_common_mode $near}]] \
        [error_of {sizing::check_common_mode $nearer}]
} {{ss_0 was run at the well voltage = 1.2 V and tt_27 at 0.9 V} {ff_70 was run at the well voltage = 0.6 V and tt_27 at 0.9 V} 1 {no error}}

test linearity-7.4 {corners run at another large input fail} {
    set other $data
    dict set other fs_0 vlarge_v 0.05
    error_of {sizing::check_common_mode $other}
} {fs_0 was run at the large input = 0.05 V and tt_27 at 0.1 V}

test linearity-7.5 {tt_27 with its wells on 1.2 V stops the command at the first other corner and writes nothing} {
    set folder [corner_folder well_high vwell_1p2.txt]
    set doc [file join $scratch well_high.md]
    set sizes [file join $scratch well_high.tcl]
    foreach path [list $doc $sizes] {
        set handle [open $path w]
        puts $handle "earlier run"
        close $handle
    }
    lassign [run_sizing -data $folder -doc $doc -sizes $sizes] status output
    list $status [lindex [split $output \n] 0] [file exists $doc] [file exists $sizes]
} {1 {error: tt_0 was run at the well voltage = 0.9 V and tt_27 at 1.2 V} 0 0}

# Against the study bench

# Figures of a committed study run. Every line but the first, which names
# the command, must be one figure.
proc study_figures {path} {
    if {![file exists $path]} {
        error "study output $path is missing"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {![string match {# tclsh bench/run.tcl bench/biquad_study.sp *} [lindex $lines 0]]} {
        error "$path does not begin with the command that made it"
    }
    set figures {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![is_real $value]} {
            error "$path line $number: cannot read '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc study {corner} {
    global cases
    study_figures [file join $cases biquad_study study_$corner.txt]
}

test linearity-8.1 {the study output reader refuses a missing file, a garbled line and a file without its command} {
    set garbled [file join $scratch study_garbled.txt]
    set handle [open $garbled w]
    puts $handle "# tclsh bench/run.tcl bench/biquad_study.sp out -process tt -temp 27"
    puts $handle "offset_a_to_a = 6.4437"
    puts $handle "offset_b_to_a 8.05164"
    close $handle
    set bare [file join $scratch study_bare.txt]
    set handle [open $bare w]
    puts $handle "offset_a_to_a = 6.4437"
    close $handle
    list [regexp {study_none.txt is missing} [error_of {study_figures [file join $scratch study_none.txt]}]] \
        [regexp {line 3: cannot read 'offset_b_to_a 8.05164'} [error_of {study_figures $garbled}]] \
        [regexp {does not begin with the command} [error_of {study_figures $bare}]]
} {1 1 1}

# The hand gains at tt_27 are 6.457 and 8.072 to integrator A and 9.686 to
# the output, against 6.444, 8.052 and -9.664 in the study, 0.2 to 0.3 % apart
test linearity-8.2 {OTA offset gains at tt_27 against the study within 5 %, and half or twice them not} {
    set figures [dict get $result corners tt_27]
    set bench [study tt_27]
    set rows {}
    foreach {hand measured} [list [dict get $figures need gain_a] [dict get $bench offset_a_to_a] \
            [dict get $figures need gain_b] [dict get $bench offset_b_to_a] \
            [expr {2 * [dict get $figures self_ratio]}] [expr {abs([dict get $bench offset_a_to_out])}]] {
        lappend rows [within $hand $measured 0.05] [within [expr {2 * $hand}] $measured 0.05] \
            [within [expr {$hand / 2}] $measured 0.05]
    }
    lappend rows [expr {abs([dict get $bench offset_b_to_out]) < 0.01 * abs([dict get $bench offset_a_to_out])}]
} {1 0 0 1 0 0 1 0 0 1}

# The study's amplifiers are ideal, a gain of 1e5 without a pole, and it has
# no compensation capacitor, so the hand figure takes A0 = 1e5 and a
# unity-gain frequency far above the notch. Hand against study:
#   ss_0  50.45 against 50.95 dB, 0.50 dB apart
#   sf_0  44.02 against 43.94 dB, 0.08 dB apart
# With the budget's OTA the document gives 50.6 and 44.3 dB. A factor of 2
# in the residue is 6.02 dB, so the window is 3 dB, which catches a factor
# of 2 either way.
test linearity-8.3 {depth with the signal at ss_0 and sf_0 against the study's two-tone depth within 3 dB, and a residue half or twice the hand one not} {
    set ideal [sizing::analyse $data {-a0 1e5 -fu_hz 1e12}]
    set qp [dict get $ideal design qp]
    set rows {}
    foreach corner {ss_0 sf_0} {
        # The study has no compensation capacitor, so neither has the hand figure
        set figures [dict get $ideal corners $corner]
        set hand [sizing::signal_depth_db [dict get $figures phase_a] [dict get $figures phase_12] $qp [dict get $figures shift]]
        set measured [dict get [study $corner] depth_two_tone_100_db]
        foreach offset {0.0 6.0206 -6.0206} {
            lappend rows [expr {abs($hand + $offset - $measured) <= 3.0}]
        }
    }
    set rows
} {1 0 0 1 0 0}

# The small-pilot transient (10 mVpp, no signal) against the AC depth at the
# same lock. ss_0 49.82 against 49.79 dB, sf_0 49.07 against 48.96 dB.
test linearity-8.4 {the study's small-pilot transient depth at ss_0 and sf_0 within 1 dB of its AC depth} {
    lmap corner {ss_0 sf_0} {
        set bench [study $corner]
        expr {abs([dict get $bench depth_tran_db] - [dict get $bench depth_ac_db]) <= 1.0}
    }
} {1 1}

# tt_27 gives 63.08 against 64.43 dB. Past about 60 dB the kit's quads lag
# differently just above and just below zero drain-source voltage, which AC
# takes at one side and the transient at both.
test linearity-8.5 {the study's small-pilot transient depth at tt_27 within 1 dB of its AC depth} {
    set bench [study tt_27]
    expr {abs([dict get $bench depth_tran_db] - [dict get $bench depth_ac_db]) <= 1.0}
} 1

# Hand 0.3510 V at the tt_27 lock (VCM - VC - |V_T| = 0.9 - 0.1267 - 0.4222);
# the operating point of the first cross segment gives 0.3511 V
test linearity-8.6 {the cross overdrive at the tt_27 lock against a quad's operating point within 10 %, and twice or half of it not} {
    set hand [dict get $result corners tt_27 cross]
    set measured [dict get [bench_values [file join $cases cross_overdrive.sp] [file join $scratch cross_overdrive] \
        -params "vc=[format %.4f [dict get $result corners tt_27 vc_lock]]"] cross_overdrive_v]
    list [within $hand $measured 0.10] [within [expr {2 * $hand}] $measured 0.10] [within [expr {$hand / 2}] $measured 0.10]
} {1 0 0}

# Integrator A carries GQ / G12 = 0.6667 of the output (0.6735 in the study
# at 10 Hz, where C2 adds to GQ) and k = 0.4615 of the input at the notch
# (0.4619 at 100 Hz)
test linearity-8.7 {integrator A's shares of the output and of the input against the study within 5 %, and twice or half not} {
    set design [dict get $result design]
    set bench [study tt_27]
    set rows {}
    foreach {hand measured} [list [expr {double([dict get $design n12]) / [dict get $design nq]}] [dict get $bench integrator_a_share_10hz] \
            [dict get $design k] [dict get $bench integrator_a_share_100hz]] {
        lappend rows [within $hand $measured 0.05] [within [expr {2 * $hand}] $measured 0.05] [within [expr {$hand / 2}] $measured 0.05]
    }
    set rows
} {1 0 0 1 0 0}

# The OTA's room against the swing needs

# GQ / G12 = 6 / 9, k = 6 / 13 and a ratio of 4.84 at 1 mV sigma:
# 33.333 + 23.077 mV, gains 6.4533 and 8.0667, 3 hypot = 30.991 mV, total
# 87.401 mV; the output 50 + 3 x 2 x 4.84 = 79.04 mV
test linearity-9.1 {a corner's swing needs against the hand figures} {
    lassign [sizing::corner_swing {n12 6 nq 9 k 0.461538461538} 4.84 1e-3] need output
    list [format %.3f [expr {[dict get $need total] * 1e3}]] [format %.2f [expr {$output * 1e3}]]
} {87.401 79.04}

test linearity-9.2 {the room row fails 1 uV short and passes at zero, in either corner order} {
    list [dict get [sizing::room_row x {a 0.0 b -1e-6}] pass] [dict get [sizing::room_row x {b -1e-6 a 0.0}] corner] \
        [dict get [sizing::room_row x {a 0.0 b 0.002}] pass] [dict get [sizing::room_row x {b 0.002 a 0.001}] corner]
} {0 b 1 a}

set ota_good [file join $cases otadata]
set ota [sizing::ota_analyse [sizing::load_ota_corners $ota_good $sizing::ota_corners] [sizing::mismatch_coefficients]]

test linearity-9.3 {with OTA data the swing takes each corner's own offset sigma and the room above VCM} {
    set with [sizing::analyse $data {} $ota]
    set figures [dict get $with corners ff_0]
    set amplifier [dict get $ota corners ff_0]
    lassign [sizing::corner_swing [dict get $with design] [dict get $figures self_ratio] [dict get $amplifier offset_sigma]] need
    list [expr {abs([dict get $figures need total] - [dict get $need total]) < 1e-12}] \
        [expr {abs([dict get $figures room_a] - ([dict get $amplifier room_above] - [dict get $need total])) < 1e-12}] \
        [llength [lsearch -all -index 1 [dict get $with checks] {integrator A's swing within the OTA}]]
} {1 1 1}

test linearity-9.4 {OTA data without one of the sizing's corners fail} {
    error_of {sizing::analyse $data {} [dict set ota corners [dict remove [dict get $ota corners] sf_0]]}
} {the OTA data have no corner sf_0}

test linearity-9.5 {the sizing command with an OTA folder that does not exist fails and writes nothing} {
    set doc [file join $scratch noota.md]
    set sizes [file join $scratch noota.tcl]
    file delete -force $doc $sizes
    lassign [run_sizing -data $good -ota [file join $scratch no_such_folder] -doc $doc -sizes $sizes] status output
    list $status [file exists $doc] [file exists $sizes]
} {1 0 0}

cleanupTests
