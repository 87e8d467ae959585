source [file join [file dirname [info script]] common.tcl]

set runs [file join $scratch run]
file delete -force $runs

# Exit status, output and leftover files of one bench run
proc run_result {deck folder args} {
    global root
    set status [catch {exec tclsh [file join $root bench run.tcl] $deck $folder {*}$args 2>@1} output]
    list $status $output [file exists $folder]
}

# Figures as ngspice prints them

test run-1.1 {a plain value, a measure with its position and an echoed value are read} {
    set values [bench_values [file join $root tests cases run_plain.sp] [file join $runs plain]]
    list [lsort [dict keys $values]] [dict get $values ratio] [within [dict get $values peak_v] 0.05 0.01] \
        [dict get $values half_v]
} {{half_v peak_v ratio} 5.000000e-01 1 0.6}

test run-1.2 {a complex value fails and names its figure} {
    lassign [run_result [file join $root tests cases run_complex.sp] [file join $runs complex]] status output
    list $status [regexp {error: .*gain = '7\.169568e-01,-4\.50477e-01'} $output] [regexp -line {^\w+ = } $output]
} {1 1 0}

test run-1.3 {a nan fails and names its figure} {
    lassign [run_result [file join $root tests cases run_nan.sp] [file join $runs nan]] status output
    list $status [regexp {error: .*spread = '-nan'} $output] [regexp -line {^\w+ = } $output]
} {1 1 0}

test run-1.4 {an infinity fails and names its figure} {
    set deck [deck_copy tests/cases/run_nan.sp [file join $runs inf] {{print spread} {print huge}}]
    lassign [run_result $deck [file join $runs inf run]] status output
    list $status [regexp {error: .*huge = 'inf'} $output]
} {1 1}

test run-1.5 {an empty value fails and names its figure} {
    set deck [deck_copy tests/cases/run_plain.sp [file join $runs empty] {{"half_v = 0.6"} {"half_v ="}}]
    lassign [run_result $deck [file join $runs empty run]] status output
    list $status [regexp {error: .*half_v = ''} $output]
} {1 1}

test run-1.6 {a unit after the value fails} {
    set deck [deck_copy tests/cases/run_plain.sp [file join $runs unit] {{"half_v = 0.6"} {"half_v = 0.6 V"}}]
    lassign [run_result $deck [file join $runs unit run]] status output
    list $status [regexp {error: .*half_v = '0\.6 V'} $output]
} {1 1}

test run-1.7 {one figure printed twice with different numbers fails, in both orders} {
    set results {}
    foreach {name second} {higher 0.7 lower 0.5} {
        set deck [deck_copy tests/cases/run_plain.sp [file join $runs twice_$name] \
            [list {"half_v = 0.6"} "\"half_v = 0.6\"\necho \"half_v = $second\""]]
        lassign [run_result $deck [file join $runs twice_$name run]] status output
        lappend results $status [regexp "error: .*half_v .*0\\.6 .*$second" $output]
    }
    set results
} {1 1 1 1}

test run-1.8 {one figure printed twice with the same number is read once} {
    set deck [deck_copy tests/cases/run_plain.sp [file join $runs same] \
        [list {"half_v = 0.6"} "\"half_v = 0.6\"\necho \"half_v = 6.0e-01\""]]
    dict get [bench_values $deck [file join $runs same run]] half_v
} 0.6

test run-1.9 {a vector echoed where a figure belongs fails} {
    set deck [deck_copy tests/cases/run_plain.sp [file join $runs vector] {{"half_v = 0.6"} {"half_v = $&time"}}]
    lassign [run_result $deck [file join $runs vector run]] status output
    list $status [regexp {error: .*half_v} $output]
} {1 1}

test run-1.10 {a value printed under a name that is no figure name fails} {
    set deck [deck_copy tests/cases/run_plain.sp [file join $runs name] {{"half_v = 0.6"} {"v(out) = 0.6"}}]
    lassign [run_result $deck [file join $runs name run]] status output
    list $status [regexp {error: .*v\(out\) = 0\.6} $output]
} {1 1}

# The log reader alone, on lines as ngspice writes them

# ngspice's echo of $&vector shows only the real part of a complex vector, so the log
# holds one plain number and the runner cannot tell
test run-1.11 {a complex vector echoed with $& fails and names its figure} {
    lassign [run_result [file join $root tests cases run_complex_echo.sp] [file join $runs complex_echo]] status output
    list $status [regexp {error: .*gain} $output]
} {1 1}

test run-2.1 {measure positions and ngspice's own lines are passed over} {
    read_figures "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
g_max_ns            =  3.215459e+01 at=  1.150000e+00
a1                  =  8.80051e-11 from=  1.00000e-01 to=  2.00000e-01
delay               =  5.775017e-05 targ=  1.204950e-04 trig=  6.274478e-05
peak_at             =  3.341466e-04 with=  8.622310e-01
phase_deg = -2.86479E-05
    vth0 = 0.4
Note: vin: dc value used for op instead of transient time=0 value."
} {g_max_ns 3.215459e+01 a1 8.80051e-11 delay 5.775017e-05 peak_at 3.341466e-04 phase_deg -2.86479E-05}

test run-2.2 {every value that is not one plain real number is refused} {
    lmap value {{0.000000e+00,1.000000e+02} nan -nan inf -INF {} 1e999 0x1A {1.0 2.0} {1.0 at=} {1.0 at= nan} 1.0.0 - e5} {
        regexp {is not one plain real number} [error_of {read_figures "figure = $value"}]
    }
} {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test run-2.3 {a log without figures is refused} {
    error_of {read_figures "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
} {printed no figures}

# Options are checked before anything is made

test run-3.1 {an unknown process fails, names the option and makes no folder} {
    set folder [file join $runs nokit]
    lassign [run_result bench/quad.sp $folder -process nokit] status output exists
    list $status [regexp {error: -process nokit is not} $output] $exists
} {1 1 0}

test run-3.2 {a temperature that is not a number fails and makes no folder} {
    set results {}
    foreach value {27C 0x1B {}} {
        lassign [run_result bench/quad.sp [file join $runs temp] -temp $value] status output exists
        lappend results $status [regexp {error: -temp} $output] $exists
    }
    set results
} {1 1 0 1 1 0 1 1 0}

test run-3.3 {a resistor corner the kit does not have fails and makes no folder} {
    lassign [run_result bench/quad.sp [file join $runs res] -res medium -cap high] status output exists
    list $status [regexp {error: -res medium is not} $output] $exists
} {1 1 0}

test run-3.4 {typical resistors with high capacitors, a pair the kit does not have, fail} {
    lassign [run_result bench/quad.sp [file join $runs pair] -res typ -cap high] status output exists
    list $status [regexp {error: -res typ -cap high} $output] $exists
} {1 1 0}

test run-3.5 {a passive corner on a process that carries its own fails} {
    lassign [run_result bench/quad.sp [file join $runs own] -process ll -res high -cap high] status output exists
    list $status [regexp {error: -process ll} $output] $exists
} {1 1 0}

test run-3.6 {a supply of zero, a negative supply and a garbled supply fail and make no folder} {
    set results {}
    foreach value {0 -1.2 1.2V} {
        lassign [run_result bench/quad.sp [file join $runs vdd] -vdd $value] status output exists
        lappend results $status [regexp {error: -vdd} $output] $exists
    }
    set results
} {1 1 0 1 1 0 1 1 0}

test run-3.7 {a supply given to a deck without .param vdd fails} {
    set deck [deck_copy tests/cases/run_plain.sp [file join $runs novdd] {.param\ vdd=1.2 .param\ vsupply=1.2 {vdd} {vsupply}}]
    lassign [run_result $deck [file join $runs novdd run] -vdd 1.8] status output exists
    list $status [regexp {error: .*-vdd .*\.param vdd} $output] $exists
} {1 1 0}

test run-3.8 {a deck whose include is missing fails and makes no folder} {
    set deck [deck_copy bench/quad.sp [file join $runs noinclude] {lsf_quad_w0p42_l20_n13.spice lsf_quad_missing.spice}]
    lassign [run_result $deck [file join $runs noinclude run]] status output exists
    list $status [regexp {error: .*lsf_quad_missing\.spice} $output] $exists
} {1 1 0}

test run-3.9 {a deck that ngspice rejects prints no figures and keeps only its logs} {
    set deck [deck_copy tests/cases/run_plain.sp [file join $runs broken] {{rbottom out 0 1k} {xbottom out 0 lsf_nothing}}]
    set folder [file join $runs broken run]
    set figures [file join $runs broken figures.txt]
    set status [catch {exec tclsh [file join $root bench run.tcl] $deck $folder > $figures 2>/dev/null}]
    set message [error_of {exec tclsh [file join $root bench run.tcl] $deck $folder}]
    list $status [file size $figures] [regexp {see .*run\.log} $message] \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} {1 0 1 {run.err run.log run_plain.sp}}

test run-3.10 {a seed that is not a whole number from 1 fails and makes no folder} {
    set results {}
    foreach value {0 -1 1.5 7x {}} {
        lassign [run_result bench/quad.sp [file join $runs seed] -seed $value] status output exists
        lappend results $status [regexp {error: -seed} $output] $exists
    }
    set results
} {1 1 0 1 1 0 1 1 0 1 1 0 1 1 0}

test run-3.11 {a seed given to a deck that sets its own fails and makes no folder} {
    lassign [run_result analysis/otaoffset.sp [file join $runs ownseed] -process tt_mm -seed 3] status output exists
    list $status [regexp {error: -seed is given but .*otaoffset\.sp sets its own seed} $output] $exists
} {1 1 0}

test run-3.12 {a seed is written once, after the models and before the deck's own lines} {
    set folder [file join $runs seeded]
    bench_values [file join $root tests cases run_plain.sp] $folder -seed 5
    set handle [open [file join $folder run_plain.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set seed [lsearch -all -exact $lines ".option seed=5"]
    list [llength $seed] [expr {[lindex $seed 0] < [lsearch -exact $lines ".temp 27"]}] \
        [expr {[lindex $seed 0] < [lsearch -glob $lines ".param vdd=*"]}]
} {1 1 1}

# The Makefile's quad bench, in a copy of the files it needs

proc make_copy {name} {
    global root scratch
    set copy [file join $scratch make_$name]
    file delete -force $copy
    file mkdir [file join $copy layout]
    file copy [file join $root Makefile] [file join $root bench] [file join $root netlist] [file join $root analysis] $copy
    file copy [file join $root layout sizes.tcl] [file join $copy layout]
    return $copy
}

test run-4.1 {make bench-quad with PDK_ROOT unset runs with the default kit} {
    set copy [make_copy default]
    set status [catch {exec env -u PDK_ROOT make -s -C $copy bench-quad 2>@1} output]
    set table [file join $copy build bench quad_tt_27.txt]
    list $status [file exists $table] [regexp -line {^g_125mv_ns = \S+$} $output]
} {0 1 1}

test run-4.2 {a failed make bench-quad leaves no table, not even an earlier one} {
    set copy [make_copy broken]
    set table [file join $copy build bench quad_tt_27.txt]
    file mkdir [file dirname $table]
    set handle [open $table w]
    puts $handle "g_125mv_ns = 1.0"
    close $handle
    set deck [file join $copy bench quad.sp]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle [string map {{vinp inp 0} {xbroken inp 0 lsf_nothing
vinp inp 0}} $text]
    close $handle
    set status [catch {exec make -s -C $copy bench-quad 2>@1} output]
    list $status [glob -nocomplain -tails -directory [file dirname $table] *.txt*]
} {1 {}}

test run-4.3 {a failed device-data run leaves no table, not even an earlier one} {
    set copy [make_copy devicedata]
    set table [file join $copy build analysis devicedata_tt_27.txt]
    file mkdir [file dirname $table]
    set handle [open $table w]
    puts $handle "vcm_v = 0.9"
    close $handle
    after 1000
    set deck [file join $copy analysis devicedata.sp]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle [string map {.control ".include lsf_nothing.spice\n.control"} $text]
    close $handle
    set status [catch {exec make -s -C $copy build/analysis/devicedata_tt_27.txt 2>@1} output]
    list $status [glob -nocomplain -tails -directory [file dirname $table] *.txt*]
} {1 {}}

cleanupTests
