#!/usr/bin/env tclsh
# Runs every tests/*.test file in its own tclsh and sums the counts.
# A failure listed in tests/misses is reported but does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses {}
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*([\w.-]+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
        dict set misses $name $reason
    }
}
close $handle

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
if {![llength $files]} {
    puts "error: no test files"
    exit 1
}

set passed 0
set failed 0
set unlisted {}
set seen {}
foreach file $files {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    set summary [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {![llength $summary]} {
        puts "error: [file tail $file] ended without a tcltest summary"
        incr failed
        lappend unlisted [file tail $file]
        continue
    }
    lassign $summary - total pass skip fail
    if {$skip} {
        puts "error: [file tail $file] skipped $skip tests"
        incr failed $skip
        lappend unlisted "[file tail $file] skips"
    }
    incr passed $pass
    incr failed $fail
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        lappend seen $name
        if {[dict exists $misses $name]} {
            puts "miss: $name: [dict get $misses $name]"
        } else {
            lappend unlisted $name
        }
    }
}

foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "note: listed miss $name did not fail in this run"
    }
}
if {[llength $unlisted]} {
    puts "unlisted failures: [join $unlisted {, }]"
}
set summary "$passed passed, $failed failed"
file mkdir [file join $root build tests]
set handle [open [file join $root build tests summary] w]
puts $handle $summary
close $handle
puts $summary
exit [expr {[llength $unlisted] > 0}]
