source [file join [file dirname [info script]] common.tcl]

set fixtures [file join $root tests cases runner]
set work [file join $scratch runner]
file delete -force $work
file mkdir $work

# tests/all.tcl on the fixtures: its exit code and output lines
proc runner {summary args} {
    global root fixtures work
    set options [list -dir $fixtures -misses [file join $fixtures misses] -summary [file join $work $summary]]
    set status [catch {exec tclsh [file join $root tests all.tcl] {*}$options {*}$args 2>@1} output]
    set code 0
    if {$status} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "error"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code [split $output \n]
}

proc summary_of {name} {
    global work
    set handle [open [file join $work $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Counts and exit codes
test runner-1.1 {a pass and a listed miss exit 0, with the miss and the unused listing reported} {
    lassign [runner listed -jobs 2 pass.test miss.test] code lines
    list $code [lindex $lines end] [summary_of listed] \
        [expr {"miss: fixture-2.2: the fixture expects a wrong product" in $lines}] \
        [expr {"note: listed miss fixture-9.9 did not fail in this run" in $lines}]
} [list 0 {3 passed, 1 failed} "3 passed, 1 failed\n" 1 1]

test runner-1.2 {an unlisted failure exits 1} {
    lassign [runner unlisted pass.test unlisted.test] code lines
    list $code [lrange $lines end-1 end]
} {1 {{unlisted failures: fixture-3.1} {2 passed, 1 failed}}}

test runner-1.3 {a file that ends without a tcltest summary is a failure} {
    lassign [runner nosummary nosummary.test] code lines
    list $code [expr {"error: nosummary.test ended without a tcltest summary" in $lines}] [lrange $lines end-1 end]
} {1 1 {{unlisted failures: nosummary.test} {0 passed, 1 failed}}}

test runner-1.4 {a skipped test is a failure} {
    lassign [runner skip skip.test] code lines
    list $code [expr {"error: skip.test skipped 1 tests" in $lines}] [lrange $lines end-1 end]
} {1 1 {{unlisted failures: skip.test skips} {1 passed, 1 failed}}}

test runner-1.5 {one job, three, more jobs than files and the default give the same ending} {
    set endings {}
    foreach {summary jobs} {one {-jobs 1} three {-jobs 3} many {-jobs 100} default {}} {
        lassign [runner $summary {*}$jobs] code lines
        lappend endings [list $code [lrange $lines end-2 end] [summary_of $summary]]
    }
    list [llength [lsort -unique $endings]] [lindex $endings 0]
} [list 1 [list 1 {{note: listed miss fixture-9.9 did not fail in this run} {unlisted failures: nosummary.test, skip.test skips, fixture-3.1} {7 passed, 4 failed}} "7 passed, 4 failed\n"]]

# Parallel runs
test runner-2.1 {three one-second files take three seconds in one job and about one in three} {
    set files {slow_a.test slow_b.test slow_c.test}
    set one [lindex [time {runner slow_one -jobs 1 {*}$files}] 0]
    set three [lindex [time {runner slow_three -jobs 3 {*}$files}] 0]
    list [expr {$one >= 3e6}] [expr {$three < 2.5e6}]
} {1 1}

test runner-2.2 {OMP_NUM_THREADS=1 does not bring the default down to one job} {
    set saved [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
    set default [lindex [time {runner slow_omp slow_a.test slow_b.test slow_c.test}] 0]
    unset env(OMP_NUM_THREADS)
    array set env $saved
    expr {$default < 2.5e6 || [exec env -u OMP_NUM_THREADS nproc] < 3}
} 1

test runner-2.3 {each file's output is printed as one block} {
    lassign [runner blocks -jobs 3 slow_a.test slow_b.test slow_c.test] code lines
    set blocks {}
    foreach name {slow_a slow_b slow_c} {
        set start [lsearch -exact $lines "$name start"]
        lappend blocks [expr {$start >= 0 && [lindex $lines $start+1] eq "$name end"}]
    }
    list $code $blocks [lindex $lines end]
} {0 {1 1 1} {3 passed, 0 failed}}

# Refused options and inputs
test runner-3.1 {a -jobs of 0, below zero, not a whole number or missing is refused, and nothing is run} {
    set rows {}
    foreach jobs {0 -1 x 2.5 01 {}} {
        lassign [runner refused pass.test -jobs {*}$jobs] code lines
        lappend rows [list $code [regexp {^error: -jobs ('.*' is not a whole number of 1 or more|needs a value)$} [lindex $lines 0]]]
    }
    list $rows [file exists [file join $work refused]]
} {{{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}} 0}

test runner-3.2 {a garbled or missing misses file, an unknown option and a missing folder are refused} {
    set rows {}
    foreach {options pattern} [list \
            [list -misses [file join $fixtures misses_garbled]] {^error: .*misses_garbled line 2 is not NAME REASON$} \
            [list -misses [file join $fixtures no_misses]] {^error: cannot read the misses file .*no_misses$} \
            {-job 2} {^error: unknown option -job$} \
            [list -dir [file join $fixtures no_folder]] {^error: -dir .*no_folder is not a folder$}] {
        lassign [runner refused {*}$options pass.test] code lines
        lappend rows [list $code [regexp $pattern [lindex $lines 0]]]
    }
    list $rows [file exists [file join $work refused]]
} {{{1 1} {1 1} {1 1} {1 1}} 0}

cleanupTests
