source [file join [file dirname [info script]] common.tcl]
source [file join $root bench samples.tcl]

set cases [file join $root tests cases ota]
set runs [file join $scratch ota_large]
file delete -force $runs
file mkdir $runs

# Exit status and output of one run in a child tclsh
proc run_result {deck folder args} {
    global root
    set status [catch {exec tclsh [file join $root bench run.tcl] $deck $folder {*}$args 2>@1} output]
    list $status $output
}

proc samples_result {args} {
    global root
    set status [catch {exec tclsh [file join $root bench samples.tcl] {*}$args 2>@1} output]
    list $status $output
}

# A copy of one file with some text replaced; every text must be there
proc edited_copy {path folder replacements} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach {from to} $replacements {
        if {[string first $from $text] < 0} {
            error "[file tail $path] holds no '$from'"
        }
    }
    file mkdir $folder
    set copy [file join $folder [file tail $path]]
    set handle [open $copy w]
    puts -nonewline $handle [string map $replacements $text]
    close $handle
    return $copy
}

# A bench with lsf_ota swapped for another netlist
proc with_ota {deck name ota {replacements {}}} {
    global runs
    deck_copy $deck [file join $runs $name] [list ../netlist/lsf_ota.spice $ota {*}$replacements]
}

# The tanh stand-in with its text edited
proc standin {name replacements} {
    global cases runs
    edited_copy [file join $cases lsf_ota_tanh.spice] [file join $runs $name] $replacements
}

# Figures of a bench run at tt_27, run once for the tests that share them
proc shared_run {deck} {
    global root runs shared
    if {![info exists shared($deck)]} {
        set shared($deck) [bench_values [file join $root bench $deck] [file join $runs shared_[file rootname $deck]]]
    }
    return $shared($deck)
}

# Swing at 20 % gain loss

# VDSAT of the 100/6 um driver at 0.75 uA is 58.5 mV at tt_27, so the headroom
# is 1.2 - 0.9 - 0.0585 = 0.2415 V, and the sink side (VCM - VDSAT of one
# 4/16 um sink, above 0.8 V) has more. The bench gives 119.9 mV, about half.
test ota_large-1.1 {the 20 % gain-loss swing at tt_27 within a factor of sqrt 2 of the headroom VDD - VCM - VDSAT of the driver, and twice or half of it not} {
    set vdsat [dict get [bench_values [file join $cases driver_vdsat.sp] [file join $runs driver_vdsat]] driver_vdsat_v]
    set headroom [expr {1e3 * (1.2 - 0.9 - abs($vdsat))}]
    set swing [dict get [shared_run ota_swing.sp] gain_loss_swing_mv]
    lmap hand [list $headroom [expr {2 * $headroom}] [expr {$headroom / 2}]] {
        expr {abs(log($swing / $hand)) < log(sqrt(2))}
    }
} {1 0 0}

# With the stand-in's gain A0 (1 - (side / 0.3 V)^2) the gain is 0.8 of A0
# at 0.3 sqrt(0.2) = 134.16 mV a side. Its outputs sit 45 mV above VCM, just
# inside the operating-point check's 50 mV.
test ota_large-1.2 {with a tanh stand-in the gain-loss swing is 134.16 mV a side within 0.5 %, and twice or half of it not} {
    set ota [standin tanh_high {{BP OUTP VCM V = } {BP OUTP VCM V = 0.045 + } {BN OUTN VCM V = } {BN OUTN VCM V = 0.045 + }}]
    set deck [with_ota bench/ota_swing.sp tanh_high $ota]
    set swing [dict get [bench_values $deck [file join $runs tanh_high run]] gain_loss_swing_mv]
    set hand [expr {300 * sqrt(0.2)}]
    list [within $swing $hand 0.005] [within $swing [expr {2 * $hand}] 0.005] [within $swing [expr {$hand / 2}] 0.005]
} {1 0 0}

# The bench's bound of 0.3 V is cut to 0.02 V here, because a linear
# stand-in's outputs run far past the rails and every step then takes seconds
test ota_large-1.3 {a stand-in whose gain never falls fails the bench past its bound and names the offset forced} {
    set ota [standin linear {{0.3 * tanh(1e4 * v(INP, INN) / 0.6)} {5e3 * v(INP, INN)}}]
    set deck [with_ota bench/ota_swing.sp linear $ota {{if $force > 0.3} {if $force > 0.02}}]
    lassign [run_result $deck [file join $runs linear run]] status output
    list $status [regexp {A0 still above 0.8 of its value with 0.024 V forced} $output] [regexp -line {^gain_loss_swing_mv = } $output]
} {1 1 0}

test ota_large-1.4 {a stand-in whose outputs sit 55 mV above VCM fails the operating-point check} {
    set ota [standin tanh_off {{BP OUTP VCM V = } {BP OUTP VCM V = 0.055 + } {BN OUTN VCM V = } {BN OUTN VCM V = 0.055 + }}]
    set deck [with_ota bench/ota_swing.sp tanh_off $ota]
    lassign [run_result $deck [file join $runs tanh_off run]] status output
    list $status [regexp {the outputs' common mode less VCM is 0\.055\d* V, outside -0\.05 to 0\.05 V} $output]
} {1 1}

# The stand-in's common mode rises as 5 / V times the swing a side squared,
# 50 mV at 100 mV a side, before its gain has fallen by 20 %
test ota_large-1.5 {a stand-in whose common mode rises with the swing fails the check of the gain-loss steps} {
    set side {0.3 * tanh(1e4 * v(INP, INN) / 0.6)}
    set ota [standin tanh_rising [list {BP OUTP VCM V = } "BP OUTP VCM V = 5 * $side * $side + " \
        {BN OUTN VCM V = } "BN OUTN VCM V = 5 * $side * $side + "]]
    set deck [with_ota bench/ota_swing.sp tanh_rising $ota]
    lassign [run_result $deck [file join $runs tanh_rising run]] status output
    list $status [regexp {V forced the operating point is no equilibrium, its outputs' common mode 0\.05\d* V from VCM} $output]
} {1 1}

# Swing at 1 % HD3: the bench's own search on a memoryless cubic

# The bench's HD3 search, from its heading to the end of the control block,
# in the cubic's deck with the cubic's parameters
proc cubic_deck {name share cube} {
    global root cases runs
    set handle [open [file join $root bench ota_swing.sp]]
    set text [read $handle]
    close $handle
    set start [string first "* Swing at 1 % HD3." $text]
    set end [string first ".endc" $text]
    if {$start < 0 || $end < $start} {
        error "bench/ota_swing.sp has no HD3 search before .endc"
    }
    edited_copy [file join $cases hd3_cubic.sp] [file join $runs $name] [list \
        "share=0.667 cube=0.58" "share=$share cube=$cube" \
        ".control\n" ".control\n[string range $text $start [expr {$end - 1}]]"]
}

# HD3 (%) and the peak a side (mV) of u + c u^3 with u = share 2 level
proc cubic_figures {share cube level} {
    set u [expr {2.0 * $share * $level}]
    set third [expr {$cube * $u ** 3 / 4}]
    list [expr {100 * $third / ($u + 3 * $third)}] [expr {1e3 * ($u + $cube * $u ** 3) / 2}]
}

# 1 % comes between the fifth level (0.2074 V) and the sixth (0.2488 V), so
# the search closes in from both sides
test ota_large-2.1 {on a known cubic HD3 ends within 0.01 of 1 %, and HD3 and the swing at the level found agree with the cubic's within 0.2 %} {
    set values [bench_values [cubic_deck cubic 0.667 0.58] [file join $runs cubic run]]
    lassign [cubic_figures 0.667 0.58 [expr {[dict get $values hd3_input_mv] / 1e3}]] hd3 swing
    list [expr {abs([dict get $values hd3_pct] - 1) < 0.01}] [within [dict get $values hd3_pct] $hd3 0.002] \
        [within [dict get $values hd3_swing_mv] $swing 0.002] [dict get $values hd3_runs]
} {1 1 1 7}

test ota_large-2.2 {a cubic past 1 % at the first level closes in from above on a square law} {
    set values [bench_values [cubic_deck cubic_strong 0.667 10] [file join $runs cubic_strong run]]
    lassign [cubic_figures 0.667 10 [expr {[dict get $values hd3_input_mv] / 1e3}]] hd3 swing
    list [expr {abs([dict get $values hd3_pct] - 1) < 0.05}] [within [dict get $values hd3_swing_mv] $swing 0.002] \
        [dict get $values hd3_runs]
} {1 1 3}

test ota_large-2.3 {a cubic that stays below 1 % gives the eighth level, 358 mV, with its own HD3} {
    set values [bench_values [cubic_deck cubic_weak 0.667 0.05] [file join $runs cubic_weak run]]
    lassign [cubic_figures 0.667 0.05 [expr {0.1 * 1.2 ** 7}]] hd3 swing
    list [format %.1f [dict get $values hd3_input_mv]] [within [dict get $values hd3_pct] $hd3 0.002] \
        [expr {[dict get $values hd3_pct] < 1}] [dict get $values hd3_runs]
} {358.3 1 1 8}

test ota_large-2.4 {an output without signal fails the HD3 search} {
    lassign [run_result [cubic_deck cubic_none 0 0.58] [file join $runs cubic_none run]] status output
    list $status [regexp -line {^hd3_pct = } $output]
} {1 0}

test ota_large-2.5 {the bench's search at tt_27 ends within 0.02 of 1 % HD3} {
    expr {abs([dict get [shared_run ota_swing.sp] hd3_pct] - 1) < 0.02}
} 1

# Start-up

set starts {vss vdd off ramp held}

# For each start: the end common-mode error within 10 mV, the differential
# output within 1 mV and the common mode settled by 1 ms
proc started {values} {
    global starts
    set rows {}
    foreach start $starts {
        lappend rows [expr {abs([dict get $values ${start}_cm_error_mv]) < 10 && abs([dict get $values ${start}_diff_mv]) < 1
            && [dict get $values ${start}_settle_ms] < 1}]
    }
    return $rows
}

proc faulted_startup {name} {
    global root runs
    set copy [file join $runs $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root netlist] $copy
    exec patch -s -p1 -d $copy -i [file join $root tests faults ota_$name.patch]
    set deck [with_ota bench/ota_startup.sp $name [file join $copy netlist lsf_ota.spice]]
    bench_values $deck [file join $copy run]
}

test ota_large-3.1 {at tt_27 the lock is found and every start reaches the operating point} {
    set values [shared_run ota_startup.sp]
    list [dict get $values lock_found] {*}[started $values]
} {1 1 1 1 1 1}

test ota_large-3.2 {with the start-up's detectors left out SU stays high, and every start ends with the outputs past 100 mV from VCM} {
    set values [faulted_startup startup_stuck]
    set rows {}
    foreach start $starts {
        lappend rows [expr {abs([dict get $values ${start}_cm_error_mv]) > 100}]
    }
    set rows
} {1 1 1 1 1}

# In the loaded integrator the bench sees a missing start-up only in the
# drivers-off start's settling: G21, on integrator B's outputs, and Gin hold
# the virtual grounds near VCM, so the input pair conducts and pulls the
# first-stage outputs down without help (0.85 against 0.02 ms at tt_27).
test ota_large-3.3 {with the start-up's pull-downs left out every start still reaches the operating point, the drivers-off start more than ten times later} {
    set values [faulted_startup no_startup]
    set intact [shared_run ota_startup.sp]
    list {*}[started $values] [expr {[dict get $values off_settle_ms] > 10 * [dict get $intact off_settle_ms]}]
} {1 1 1 1 1 1}

test ota_large-3.4 {without a lock the starts run at 0.13 V and print every figure} {
    set deck [deck_copy bench/ota_startup.sp [file join $runs nolock] {{locktop=1.2} {locktop=0.011}}]
    set values [bench_values $deck [file join $runs nolock run]]
    set names {}
    foreach start $starts {
        foreach figure {cm_error_mv diff_mv settle_ms} {
            lappend names [dict exists $values ${start}_$figure]
        }
    }
    list [dict get $values lock_found] [dict get $values vc_lock_v] [lsort -unique $names]
} {0 0.13 1}

# Offset under the kit's mismatch

test ota_large-4.1 {the spread of four known values} {
    lassign [spread {1 2 3 4}] mean sigma
    list $mean [format %.6f $sigma]
} {2.5 1.290994}

test ota_large-4.2 {the spread of one value fails} {
    error_of {spread 5}
} {a spread needs two values or more, not 1}

test ota_large-4.3 {samples.tcl refuses a count below 2, a garbled count, a bad figure name, its own -seed and a missing deck, and runs nothing} {
    set offset [file join $root bench ota_offset.sp]
    set rows {}
    foreach {arguments pattern} [list \
            [list $offset [file join $runs refused] offset_mv 1] {COUNT 1 is not} \
            [list $offset [file join $runs refused] offset_mv 10x] {COUNT 10x is not} \
            [list $offset [file join $runs refused] v(out) 10] {FIGURE 'v\(out\)' is not} \
            [list $offset [file join $runs refused] offset_mv 10 -seed 3] {-seed is set here} \
            [list [file join $root bench nothing.sp] [file join $runs refused] offset_mv 10] {cannot read deck}] {
        lassign [samples_result {*}$arguments] status output
        lappend rows $status [regexp -- $pattern $output]
    }
    lappend rows [file exists [file join $runs refused]]
} {1 1 1 1 1 1 1 1 1 1 0}

test ota_large-4.4 {samples.tcl at a corner without the kit's mismatch fails} {
    lassign [samples_result [file join $root bench ota_offset.sp] [file join $runs nomismatch] offset_mv 2 -process tt] status output
    list $status [regexp {mismatch is off} $output]
} {1 1}

test ota_large-4.5 {a sample without the figure stops samples.tcl and names its seed} {
    set deck [deck_copy bench/ota_offset.sp [file join $runs nofigure] {{echo "offset_mv = } {echo "offset_uv = }}]
    lassign [samples_result $deck [file join $runs nofigure run] offset_mv 2 -process tt_mm] status output
    list $status [regexp {seed 1: .* printed no offset_mv} $output]
} {1 1}

test ota_large-4.6 {the same seed gives the same offset and another seed another} {
    set first [dict get [bench_values [file join $root bench ota_offset.sp] [file join $runs seed_a] -process tt_mm -seed 7] offset_mv]
    set again [dict get [bench_values [file join $root bench ota_offset.sp] [file join $runs seed_b] -process tt_mm -seed 7] offset_mv]
    set other [dict get [bench_values [file join $root bench ota_offset.sp] [file join $runs seed_c] -process tt_mm -seed 8] offset_mv]
    list [expr {$first == $again}] [expr {$first != $other}]
} {1 1}

# Threshold sigma of the kit's continuous models, coefficient / sqrt(W L) in V um
proc kit_coefficient {device {path ""}} {
    if {$path eq ""} {
        set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    }
    if {![file readable $path]} {
        error "cannot read the kit's $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "sw_mm_vth0_sky130_fd_pr__$device\\s*=\\s*(\\S+)" $text -> value] || ![is_real $value]} {
        error "$path gives no threshold mismatch for $device"
    }
    return $value
}

test ota_large-4.7 {the kit's coefficient reader refuses a missing file and a device the file lacks} {
    list [regexp {cannot read} [error_of {kit_coefficient nfet_01v8 [file join $runs none.spice]}]] \
        [regexp {no threshold mismatch for nfet_nokit} [error_of {kit_coefficient nfet_nokit}]]
} {1 1}

# Pelgrom estimate at tt_27: the pair's 4 fingers of 2.5/20 um a side, each
# 5.456 mV um / sqrt(50) (the nfet_01v8_lvt model scales only its global
# threshold with size), 0.386 mV a side and 0.546 mV for the pair; the loads'
# 2 x 16/16 um of pfet_01v8_lvt, 10.89 mV um / 16 / sqrt(2) = 0.481 mV a
# side, referred through gm3 / gm1. The gm come from the bench's own
# operating point.
test ota_large-4.8 {the offset sigma of 30 fixed-seed samples at tt_27 within 20 % of the Pelgrom estimate of the pair and loads, and twice or half of it not} {
    set deck [deck_copy bench/ota_offset.sp [file join $runs gm] [list {echo "output_offset_mv = $&value"} \
        "echo \"output_offset_mv = \$&value\"\nop\nlet value = 4 * @m.xota.xpair.xa1.msky130_fd_pr__nfet_01v8_lvt\[gm\]\necho \"pair_gm_s = \$&value\"\nlet value = 2 * @m.xota.xloada1.msky130_fd_pr__pfet_01v8_lvt\[gm\]\necho \"load_gm_s = \$&value\""]]
    set gm [bench_values $deck [file join $runs gm run]]
    set pair [expr {[kit_coefficient nfet_01v8_lvt] / sqrt(2.5 * 20) / sqrt(4)}]
    set load [expr {[kit_coefficient pfet_01v8_lvt] / sqrt(16 * 16) / sqrt(2)}]
    set ratio [expr {[dict get $gm load_gm_s] / [dict get $gm pair_gm_s]}]
    set hand [expr {1e3 * sqrt(2 * $pair ** 2 + 2 * ($ratio * $load) ** 2)}]
    lassign [samples_result [file join $root bench ota_offset.sp] [file join $runs samples] offset_mv 30 -process tt_mm] status output
    if {$status || ![regexp -line {^offset_mv_sigma = (\S+)$} $output -> sigma]} {
        error "samples.tcl failed: $output"
    }
    list [within $sigma $hand 0.2] [within $sigma [expr {2 * $hand}] 0.2] [within $sigma [expr {$hand / 2}] 0.2]
} {1 0 0}

cleanupTests
