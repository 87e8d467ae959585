package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests]
file mkdir $scratch
source [file join $root bench run.tcl]

# A deck with some text replaced, written where the runner can use it
proc deck_copy {deck folder replacements} {
    global root
    set handle [open [file join $root $deck]]
    set text [read $handle]
    close $handle
    set text [string map $replacements $text]
    set text [string map [list ../netlist/ $root/netlist/ ../bench/ $root/bench/ ../tests/ $root/tests/] $text]
    file mkdir $folder
    set copy [file join $folder [file tail $deck]]
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

# Run a bench in a child tclsh, so that its error exit does not end the test file
proc bench_values {deck folder args} {
    global root
    set status [catch {exec tclsh [file join $root bench run.tcl] $deck $folder {*}$args 2>@1} output]
    if {$status} {
        return -code error $output
    }
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

# The sizing command in a child tclsh: its exit status and output
proc run_sizing {args} {
    global root
    set status [catch {exec tclsh [file join $root analysis sizing.tcl] {*}$args 2>@1} output]
    list $status $output
}

# The committed device data with tt_27 taken from one edited file
proc corner_folder {name edit} {
    global root scratch
    set cases [file join $root tests cases]
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $cases devicedata] devicedata_*.txt] {
        file copy $path $folder
    }
    file copy -force [file join $cases devicedata_edits $edit] [file join $folder devicedata_tt_27.txt]
    return $folder
}

# A refused size must name its parameter and leave no .mag behind
proc refused {generator parameters pattern} {
    global scratch

    # The folder carries the test file's name, because layout.test and capmim.test
    # both refuse lsf_capmim sizes and may run at the same time
    set suite [file rootname [file tail [info script]]]
    set folder [file join $scratch refused_${suite}_$generator]
    file delete -force $folder
    lassign [magic_cell $generator $parameters $folder] status output
    list $status [regexp -- $pattern $output] [llength [glob -nocomplain -directory $folder *.mag]]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc magic_cell {generator parameters outdir} {
    global root env
    set env(LSF_GENERATOR) $generator
    set env(LSF_PARAMS) $parameters
    set env(LSF_OUTDIR) $outdir
    file mkdir $outdir
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root layout make_cell.tcl] < /dev/null 2>@1} output]
    return [list $status $output]
}

# Rectangles of one layer in a .mag file, in internal units
proc mag_rects {path layer} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set rects {}
    set current ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

# Number of groups of rectangles that touch or overlap
proc rect_groups {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    proc find {index} {
        upvar parent parent
        while {$parent($index) != $index} {
            set index $parent($index)
        }
        return $index
    }
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $rects $first] ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $rects $second] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set parent([find $first]) [find $second]
            }
        }
    }
    set roots {}
    for {set index 0} {$index < $count} {incr index} {
        dict set roots [find $index] 1
    }
    return [dict size $roots]
}

# Devices of a cell as Magic extracts them: a list of {model w l}
proc extracted_devices {cell magdir outdir} {
    lmap device [extracted_fingers $cell $magdir $outdir] {
        lassign $device model - - - - w l
        list $model $w $l
    }
}

# Devices of a cell as Magic extracts them, one a gate: a list of {model drain gate source body w l}
proc extracted_fingers {cell magdir outdir} {
    global root env
    file mkdir $outdir
    set env(LSF_CELL) $cell
    set env(LSF_MAGDIR) [file normalize $magdir]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $outdir
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tests extract_devices.tcl] < /dev/null 2>@1} output]
    cd $here
    set netlist [file join $outdir $cell.spice]
    if {$status || ![file exists $netlist]} {
        return -code error "extraction of $cell failed: $output"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+).*\sw=(\S+).*\sl=(\S+)} $line -> drain gate source body model w l]} {
            lappend devices [list $model $drain $gate $source $body $w $l]
        }
    }
    return $devices
}

# Magic's full-rule DRC errors of a cell, which must be reported
proc drc_errors {cell magdir} {
    global root env
    set env(LSF_CELL) $cell
    set env(LSF_MAGDIR) [file normalize $magdir]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tests drc_cell.tcl] < /dev/null 2>@1} output]
    if {$status || ![regexp -line {^drc errors (\d+)$} $output -> count]} {
        return -code error "DRC of $cell did not run: $output"
    }
    return $count
}
