#!/usr/bin/env tclsh
# Runs every tests/*.test file in its own tclsh, several at once, and sums the counts.
# A failure listed in tests/misses is reported but does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc refuse {message} {
    puts "error: $message"
    puts "usage: tclsh tests/all.tcl ?-jobs N? ?-dir DIR? ?-misses FILE? ?-summary FILE? ?FILE.test ...?"
    exit 1
}

# Processors, for the default number of jobs
proc processors {} {
    # nproc reports OMP_NUM_THREADS instead when it is set, and a shell that sets it
    # to 1 for single-thread simulators would then run the files one at a time
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    if {![catch {open /proc/cpuinfo} handle]} {
        set count [llength [regexp -all -inline -line {^processor\s*:} [read $handle]]]
        close $handle
        if {$count > 0} {
            return $count
        }
    }
    return 1
}

# Options
set jobs ""
set folder $here
set misses_path ""
set summary_path [file join $root build tests summary]
set names {}
while {[llength $argv]} {
    set argv [lassign $argv option]
    if {$option in {-jobs -dir -misses -summary}} {
        if {![llength $argv]} {
            refuse "$option needs a value"
        }
        set argv [lassign $argv value]
        switch -- $option {
            -jobs {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    refuse "-jobs '$value' is not a whole number of 1 or more"
                }
                set jobs $value
            }
            -dir {
                set folder [file normalize $value]
                if {![file isdirectory $folder]} {
                    refuse "-dir $value is not a folder"
                }
            }
            -misses {
                set misses_path [file normalize $value]
            }
            -summary {
                set summary_path [file normalize $value]
            }
        }
    } elseif {[string match -* $option]} {
        refuse "unknown option $option"
    } else {
        lappend names $option
    }
}
if {$jobs eq ""} {
    set jobs [processors]
}
if {$misses_path eq ""} {
    set misses_path [file join $folder misses]
}
cd $root

# Listed misses, one a line: NAME REASON
set misses {}
if {[catch {open $misses_path} handle]} {
    puts "error: cannot read the misses file $misses_path"
    exit 1
}
set number 0
foreach line [split [read $handle] \n] {
    incr number
    if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
        continue
    }
    if {![regexp {^\s*([\w.-]+)\s+(\S.*)$} $line -> name reason]} {
        close $handle
        puts "error: $misses_path line $number is not NAME REASON"
        exit 1
    }
    dict set misses $name $reason
}
close $handle

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $names]} {
    set files [lmap name $names {file join $folder $name}]
}
if {![llength $files]} {
    puts "error: no test files"
    exit 1
}

# Longest files first, so that the slowest one does not start last
set longest {ota_large.test ota.test linearity.test sizing.test prims.test checker.test ota_model.test layout.test capmim.test run.test quad.test}
set queue {}
foreach name $longest {
    lappend queue {*}[lsearch -all -exact [lmap file $files {file tail $file}] $name]
}
for {set index 0} {$index < [llength $files]} {incr index} {
    if {$index ni $queue} {
        lappend queue $index
    }
}

# Files in their own tclsh, at most $jobs at once
set running 0
set results {}

# Starts files up to the limit, and ends the wait once none is left
proc fill {} {
    global files queue running buffers jobs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue index]
        if {[catch {open |[list tclsh [lindex $files $index] 2>@1] r} channel]} {
            finish $index $channel
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $index]
        set buffers($channel) ""
        incr running
    }
    if {!$running} {
        set ::done 1
    }
}

proc collect {channel index} {
    global running buffers
    append buffers($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    # exec's form of the output: one newline less, and the exit message after it
    fconfigure $channel -blocking 1
    set output [regsub {\n$} $buffers($channel) {}]
    unset buffers($channel)
    if {[catch {close $channel} message]} {
        append output [expr {$output eq "" ? "" : "\n"}] $message
    }
    incr running -1
    finish $index $output
    fill
}

# One file's block, printed whole when it ends
proc finish {index output} {
    global files misses results
    puts $output
    set name [file tail [lindex $files $index]]
    set result [dict create passed 0 failed 0 unlisted {} seen {}]
    set summary [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {![llength $summary]} {
        puts "error: $name ended without a tcltest summary"
        dict set result failed 1
        dict set result unlisted [list $name]
        dict set results $index $result
        flush stdout
        return
    }
    lassign $summary - total pass skip fail
    if {$skip} {
        puts "error: $name skipped $skip tests"
        dict incr result failed $skip
        dict lappend result unlisted "$name skips"
    }
    dict set result passed $pass
    dict incr result failed $fail
    foreach {- test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        dict lappend result seen $test
        if {[dict exists $misses $test]} {
            puts "miss: $test: [dict get $misses $test]"
        } else {
            dict lappend result unlisted $test
        }
    }
    dict set results $index $result
    flush stdout
}

set done 0
fill
if {!$done} {
    vwait done
}

# Totals in the order of the file list, whatever order the files ended in
set passed 0
set failed 0
set unlisted {}
set seen {}
for {set index 0} {$index < [llength $files]} {incr index} {
    set result [dict get $results $index]
    incr passed [dict get $result passed]
    incr failed [dict get $result failed]
    lappend unlisted {*}[dict get $result unlisted]
    lappend seen {*}[dict get $result seen]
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
file mkdir [file dirname $summary_path]
set handle [open $summary_path w]
puts $handle $summary
close $handle
puts $summary
exit [expr {[llength $unlisted] > 0}]
