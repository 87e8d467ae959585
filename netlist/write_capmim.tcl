#!/usr/bin/env tclsh
# Writes the netlist of one capacitor array into a folder:
#   tclsh netlist/write_capmim.tcl "26 12 12" 28.7 netlist

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout lsf_common.tcl]
source [file join $here .. layout lsf_capmim.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh netlist/write_capmim.tcl UNITS SIDE FOLDER"
    exit 1
}
lassign $argv units side folder

if {[catch {
    set values [lsf::capmim_check write_capmim [list units $units side $side]]
    set units [dict get $values units]
    set side [dict get $values side]
    set cell [lsf::capmim_name $values]

    # The core shape sets the number of dummies, so it comes from the generator's own planner
    lassign [lsf::capmim_layout $units {*}[lsf::capmim_pitches $side]] rows columns
    set dummies [expr {($rows + 2) * ($columns + 2) - $rows * $columns}]
} message]} {
    puts stderr "error: $message"
    exit 1
}

set pairs [lsf::capmim_pairs [llength $units]]
set ports {}
foreach capacitor [lsf::capmim_capacitors $pairs] {
    lappend ports ${capacitor}_BOT ${capacitor}_TOP
}
lappend ports VSS

set size "w=$side l=$side"
set counts [join [lmap pair $pairs count $units {expr {"$pair $count"}}] ", "]
set lines [list \
    "* $cell: cap_mim_m3_1 units of $side um a capacitor ($counts) and a ring of $dummies dummies, written by netlist/write_capmim.tcl" \
    ".subckt $cell [join $ports { }]"]
foreach pair $pairs count $units {
    foreach polarity {P N} {
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "X$pair${polarity}_$index $pair${polarity}_TOP $pair${polarity}_BOT sky130_fd_pr__cap_mim_m3_1 $size"
        }
    }
}
for {set index 1} {$index <= $dummies} {incr index} {
    lappend lines "XDUMMY_$index VSS VSS sky130_fd_pr__cap_mim_m3_1 $size"
}
lappend lines ".ends"

set path [file join $folder $cell.spice]
set handle [open $path w]
puts $handle [join $lines \n]
close $handle
puts "wrote $path"
