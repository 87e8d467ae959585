# Guard rings and dummy rings of finished layouts, checked in Magic

namespace eval check {
    variable failures 0
    variable scratch ""
    variable labels {}
    variable selections 0

    # Layers that make up each ring
    variable ptap_types {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable ntap_types {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable nwell_types {nwell}
    variable mim_types {mimcap mimcapcontact}

    # Devices seed the core, and local wiring up to metal1 grows it
    variable device_types {
        nmos pmos nnmos mvnmos mvpmos mvnnmos nmoslvt pmoslvt pmosmvt pmoshvt
        scnmos scpmos scpmoshvt npd npass ppu mvnmosesd mvpmosesd nsonos
        varactor mvvaractor varactorhvt sramnvar srampvar
        npolyres ppolyres xpolyres ndiffres pdiffres mvndiffres mvpdiffres rmp
        pdiode ndiode nndiode mvpdiode mvndiode pdiodelvt pdiodehvt ndiodelvt
        pdiodec ndiodec nndiodec mvpdiodec mvndiodec pdiodelvtc pdiodehvtc ndiodelvtc
        mimcap mimcapcontact mimcap2 mimcap2contact
    }
    variable core_planes {dwell well active locali metal1}

    # Sections of a .mag file that hold no paint of the cell
    variable skipped_sections {checkpaint labels properties end error_p error_s error_ps}
}

proc check::report {cell message} {
    variable failures
    incr failures
    puts "error: $cell: $message"
}

proc check::finish {status} {
    variable scratch
    if {$scratch ne ""} {
        file delete -force $scratch
    }
    flush stdout
    exit $status
}

proc check::um {units} {
    variable unit_um
    set text [format %.3f [expr {$units * $unit_um}]]
    return [string trimright [string trimright $text 0] .]
}

# Primary type name to plane, from the technology file Magic has loaded
proc check::type_planes {} {
    set handle [open [tech filename]]
    set lines [split [read $handle] \n]
    close $handle
    set planes {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "types"} {
            set inside 1
        } elseif {$inside && $line eq "end"} {
            break
        } elseif {$inside && [regexp {^-?(\w+)\s+([\w,]+)} $line -> plane names]} {
            dict set planes [lindex [split $names ,] 0] $plane
        }
    }
    if {![dict size $planes]} {
        error "no types section in [tech filename]"
    }
    return $planes
}

# Checks one .mag line by line, so that a garbled file fails here rather than
# loading as a partial cell; returns its subcells and properties
proc check::read_mag {path} {
    if {[catch {open $path} handle]} {
        return -code error "layout $path is unreadable: $handle"
    }
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    if {[lindex $lines 0] ne "magic"} {
        return -code error "layout $path is unreadable: it does not begin with 'magic'"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        return -code error "layout $path is unreadable: it does not end with '<< end >>'"
    }

    set integer {-?\d+}
    set forms [list \
        {^tech \S+$} {^magscale \d+ \d+$} {^timestamp -?\d+$} {^<< [\w.-]+ >>$} \
        "^rect( $integer){4}\$" "^tri( $integer){4} \\w+\$" \
        {^use \S+ +\S+( +\S+)?$} "^array( $integer){6}\$" "^transform( $integer){6}\$" \
        "^box( $integer){4}\$" {^(rlabel|flabel|label) \S+ .+$} {^port \d+( \S+)?$} {^string \S+( .*)?$}]

    set children {}
    set properties {}
    set tech ""
    set section ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set known 0
        foreach form $forms {
            if {[regexp -- $form $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            return -code error "layout $path is unreadable: line $number '[string range $line 0 59]'"
        }
        regexp {^<< (\S+) >>$} $line -> section
        regexp {^tech (\S+)$} $line -> tech
        if {[regexp {^use (\S+)} $line -> child]} {
            dict set children $child 1
        }
        if {$section eq "properties" && [regexp {^string (\S+) ?(.*)$} $line -> name value]} {
            dict set properties $name $value
        }
    }

    if {$tech ne [tech name]} {
        return -code error "layout $path is drawn for tech '$tech', not [tech name]"
    }
    return [list [dict keys $children] $properties]
}

# Every subcell must be found and readable, as Magic would find it
proc check::read_hierarchy {cell path magdir} {
    set pending [list $cell $path]
    set seen {}
    set top_properties {}
    while {[llength $pending]} {
        set pending [lassign $pending name file]
        if {[dict exists $seen $name]} {
            continue
        }
        dict set seen $name 1
        lassign [check::read_mag $file] children properties
        if {$name eq $cell} {
            set top_properties $properties
        }
        foreach child $children {
            set found ""
            foreach folder [list [file dirname $file] $magdir] {
                if {[file isfile [file join $folder $child.mag]]} {
                    set found [file join $folder $child.mag]
                    break
                }
            }
            if {$found eq ""} {
                return -code error "subcell $child of $name is missing (no $child.mag beside [file tail $file] or in $magdir)"
            }
            lappend pending $child $found
        }
    }
    return $top_properties
}

# Flattened paint of a cell, which stays loaded: type to list of {x0 y0 x1 y1} in internal units.
# Its labels go into the variable labels, each as {text layer x0 y0 x1 y1}.
proc check::flat_rects {cell magdir} {
    variable scratch
    variable labels
    set flat ${cell}__flat
    load [file join $magdir $cell]
    flatten $flat
    load $flat
    set path [file join $scratch $flat.mag]
    save $path
    lassign [check::saved_rects $path] rects labels
    return $rects
}

# Paint and labels of a saved .mag
proc check::saved_rects {path} {
    variable skipped_sections
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # File units to internal units
    lassign [tech lambda] tech_numerator tech_denominator
    set factor [expr {double($tech_denominator) / $tech_numerator}]
    set rects {}
    set labels {}
    set section ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set factor [expr {double($numerator) * $tech_denominator / ($denominator * $tech_numerator)}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        } elseif {$section ni $skipped_sections && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend rects $section [lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * $factor)}}]
        } elseif {[regexp {^rlabel (\S+)( s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (.+)$} $line -> layer - x0 y0 x1 y1 text]} {
            lappend labels [list $text $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * $factor)}}]]
        }
    }
    return [list $rects $labels]
}

proc check::rects_of {rects types} {
    set found {}
    foreach type $types {
        if {[dict exists $rects $type]} {
            lappend found {*}[dict get $rects $type]
        }
    }
    return $found
}

proc check::touches {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box left bottom right top
    expr {$x0 <= $right && $x1 >= $left && $y0 <= $top && $y1 >= $bottom}
}

proc check::bounding_box {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lassign $box left bottom right top
        set box [list [expr {min($left, $x0)}] [expr {min($bottom, $y0)}] [expr {max($right, $x1)}] [expr {max($top, $y1)}]]
    }
    return $box
}

# The core: the box of the devices, grown by everything up to metal1 that touches it.
# Rings keep their spacing from it, so they stay out; wiring above metal1 may cross them.
proc check::core_box {rects} {
    variable device_types
    variable core_planes
    variable planes

    set devices [check::rects_of $rects $device_types]
    if {![llength $devices]} {
        return ""
    }
    set core [check::bounding_box $devices]

    set pending {}
    dict for {type list} $rects {
        if {[dict exists $planes $type] && [dict get $planes $type] in $core_planes} {
            lappend pending {*}$list
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        set outside {}
        foreach rect $pending {
            if {[check::touches $rect $core]} {
                set core [check::bounding_box [list $core $rect]]
                set grown 1
            } else {
                lappend outside $rect
            }
        }
        set pending $outside
    }
    return $core
}

# Flood of the area not covered by the ring, on compressed coordinates, from the outer border.
# Returns 1 when it reaches the core.
proc check::ring_open {ring core} {
    set xs [list [lindex $core 0] [lindex $core 2]]
    set ys [list [lindex $core 1] [lindex $core 3]]
    foreach rect $ring {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set column_of($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row_of($y) $index
        incr index
    }

    foreach rect $ring {
        lassign $rect x0 y0 x1 y1
        for {set column $column_of($x0)} {$column < $column_of($x1)} {incr column} {
            for {set row $row_of($y0)} {$row < $row_of($y1)} {incr row} {
                set covered($column,$row) 1
            }
        }
    }

    lassign $core left bottom right top
    set core_columns [list $column_of($left) $column_of($right)]
    set core_rows [list $row_of($bottom) $row_of($top)]
    set queue [list {0 0}]
    set reached(0,0) 1
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell column row
        if {$column >= [lindex $core_columns 0] && $column < [lindex $core_columns 1]
                && $row >= [lindex $core_rows 0] && $row < [lindex $core_rows 1]} {
            return 1
        }
        foreach {step_column step_row} {1 0 -1 0 0 1 0 -1} {
            set next_column [expr {$column + $step_column}]
            set next_row [expr {$row + $step_row}]
            if {$next_column < 0 || $next_row < 0 || $next_column >= $columns || $next_row >= $rows} {
                continue
            }
            if {[info exists covered($next_column,$next_row)] || [info exists reached($next_column,$next_row)]} {
                continue
            }
            set reached($next_column,$next_row) 1
            lappend queue [list $next_column $next_row]
        }
    }
    return 0
}

# Ring layer outside the core: missing, open or closed
proc check::ring_state {rects types core} {
    set ring {}
    foreach rect [check::rects_of $rects $types] {
        if {![check::touches $rect $core]} {
            lappend ring $rect
        }
    }
    if {![llength $ring]} {
        return missing
    }
    if {[check::ring_open $ring $core]} {
        return open
    }
    return closed
}

# Area of rect covered by a list of rectangles that do not overlap each other
proc check::covered_area {rect cover} {
    lassign $rect left bottom right top
    set area 0
    foreach piece $cover {
        lassign $piece x0 y0 x1 y1
        set width [expr {min($right, $x1) - max($left, $x0)}]
        set height [expr {min($top, $y1) - max($bottom, $y0)}]
        if {$width > 0 && $height > 0} {
            incr area [expr {$width * $height}]
        }
    }
    return $area
}

# Every label of the port must sit on paint of its layer whose net holds the whole ring.
# Magic traces the net from the label's corner through the tech file's connections.
proc check::ring_net {cell name rects core groups port} {
    variable labels
    variable scratch
    variable selections

    set rings {}
    foreach types $groups {
        set ring {}
        foreach rect [check::rects_of $rects $types] {
            if {![check::touches $rect $core]} {
                lappend ring $rect
            }
        }
        lappend rings $types $ring
    }

    set found [lsearch -all -inline -index 0 -exact $labels $port]
    if {![llength $found]} {
        check::report $cell "$name is not tied to $port: there is no label $port"
        return 0
    }
    set clean 1
    foreach label $found {
        lassign $label - layer x0 y0
        set place "label $port at ([check::um $x0], [check::um $y0]) um"
        if {$layer eq "space"} {
            check::report $cell "$name is not tied to $port: $place is on no paint"
            set clean 0
            continue
        }
        select clear
        box values [check::um $x0]um [check::um $y0]um [check::um $x0]um [check::um $y0]um
        select net $layer
        if {![llength [lindex [what -list] 0]]} {
            check::report $cell "$name is not tied to $port: $place is on no $layer"
            set clean 0
            continue
        }
        # A zero timestamp keeps Magic from calling the saved selection out of date
        set path [file join $scratch net_[incr selections]]
        cellname timestamp __SELECT__ 0
        select save $path
        lassign [check::saved_rects $path.mag] net
        select clear

        set total 0
        set reached 0
        foreach {types ring} $rings {
            set cover [check::rects_of $net $types]
            foreach rect $ring {
                lassign $rect left bottom right top
                incr total [expr {($right - $left) * ($top - $bottom)}]
                incr reached [check::covered_area $rect $cover]
            }
        }
        if {$reached < $total} {
            set share [expr {$reached == 0 ? "none" : "[format %.1f [expr {100.0 * $reached / $total}]] %"}]
            check::report $cell "$name is not tied to $port: $place reaches $share of the ring"
            set clean 0
        }
    }
    return $clean
}

proc check::guard_rings {cell rects} {
    variable ptap_types
    variable ntap_types
    variable nwell_types

    set core [check::core_box $rects]
    if {$core eq ""} {
        check::report $cell "no device inside the guard ring to find the core by"
        return 0
    }

    set clean 1
    foreach {name types} [list "p-tap guard ring" $ptap_types "n-well guard ring" $nwell_types] {
        set state [check::ring_state $rects $types $core]
        if {$state eq "missing"} {
            check::report $cell "$name is missing"
            set clean 0
        } elseif {$state eq "open"} {
            check::report $cell "$name is not closed"
            set clean 0
        }
    }

    # A closed well with a broken tap is no guard ring either
    if {$clean || [check::ring_state $rects $nwell_types $core] eq "closed"} {
        if {[check::ring_state $rects $ntap_types $core] ne "closed"} {
            check::report $cell "n-well guard ring has no closed n+ tap"
            set clean 0
        }
    }

    # A ring not tied to its rail is no guard ring either
    if {[check::ring_state $rects $ptap_types $core] ne "missing"} {
        if {![check::ring_net $cell "p-tap guard ring" $rects $core [list $ptap_types] VSS]} {
            set clean 0
        }
    }
    if {[check::ring_state $rects $nwell_types $core] ne "missing"} {
        if {![check::ring_net $cell "n-well guard ring" $rects $core [list $nwell_types $ntap_types] VDD]} {
            set clean 0
        }
    }

    if {$clean} {
        lassign $core left bottom right top
        puts "ok: $cell: p-tap and n-well guard rings closed around the core\
            ([check::um $left] [check::um $bottom] [check::um $right] [check::um $top] um) and tied to VSS and VDD"
    }
    return $clean
}

proc check::array_property {cell properties name kind} {
    if {![dict exists $properties $name] || [string trim [dict get $properties $name]] eq ""} {
        check::report $cell "property $name is missing"
        return ""
    }
    set value [string trim [dict get $properties $name]]
    if {$kind eq "count"} {
        if {![string is integer -strict $value] || $value < 3} {
            check::report $cell "property $name = '$value' is not a whole number of 3 or more"
            return ""
        }
    } elseif {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
        check::report $cell "property $name = '$value' is not a positive length in um"
        return ""
    }
    return $value
}

# Every position of the outermost rows and columns holds a unit, and so does the core
proc check::dummy_ring {cell rects properties} {
    variable mim_types
    variable unit_um

    set rows [check::array_property $cell $properties lsf_array_rows count]
    set columns [check::array_property $cell $properties lsf_array_columns count]
    set pitch_x [check::array_property $cell $properties lsf_unit_pitch_x length]
    set pitch_y [check::array_property $cell $properties lsf_unit_pitch_y length]
    set side [check::array_property $cell $properties lsf_unit_side length]
    if {"" in [list $rows $columns $pitch_x $pitch_y $side]} {
        return 0
    }
    set step_x [expr {round($pitch_x / $unit_um)}]
    set step_y [expr {round($pitch_y / $unit_um)}]
    set step_side [expr {round($side / $unit_um)}]

    # One unit per group of touching MIM rectangles, placed by its centre
    set mim [check::rects_of $rects $mim_types]
    if {![llength $mim]} {
        check::report $cell "no MIM unit (mimcap) in the layout"
        return 0
    }
    set groups {}
    foreach rect $mim {
        set merged [list $rect]
        set kept {}
        foreach group $groups {
            set joined 0
            foreach member $group {
                if {[check::touches $member $rect]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend merged {*}$group
            } else {
                lappend kept $group
            }
        }
        set groups [list {*}$kept $merged]
    }
    # Every unit, dummies included, is the declared square
    set centres {}
    set wrong {}
    foreach group $groups {
        lassign [check::bounding_box $group] x0 y0 x1 y1
        lappend centres [list [expr {$x0 + $x1}] [expr {$y0 + $y1}]]
        set area 0
        foreach rect $group {
            lassign $rect left bottom right top
            incr area [expr {($right - $left) * ($top - $bottom)}]
        }
        if {$x1 - $x0 != $step_side || $y1 - $y0 != $step_side || $area != $step_side * $step_side} {
            lappend wrong [list $x0 $y0 $x1 $y1 $area]
        }
    }
    if {[llength $wrong]} {
        lassign [lindex [lsort -integer -index 0 [lsort -integer -index 1 $wrong]] 0] x0 y0 x1 y1 area
        set more [expr {[llength $wrong] > 1 ? ", and [expr {[llength $wrong] - 1}] more" : ""}]
        set place "MIM unit at ([check::um [expr {($x0 + $x1) / 2.0}]], [check::um [expr {($y0 + $y1) / 2.0}]]) um"
        if {$x1 - $x0 != $step_side || $y1 - $y0 != $step_side} {
            check::report $cell "$place is [check::um [expr {$x1 - $x0}]] x [check::um [expr {$y1 - $y0}]] um,\
                not the declared [check::um $step_side] um square$more"
        } else {
            set drawn [format %.4g [expr {$area * $unit_um * $unit_um}]]
            set declared [format %.4g [expr {$step_side * $step_side * $unit_um * $unit_um}]]
            check::report $cell "$place covers $drawn um2 of capm, not the $declared um2 of the declared square$more"
        }
        return 0
    }

    # Centres are doubled to stay on integers, and must sit exactly on the pitch from the lowest, leftmost unit
    set low_x [tcl::mathfunc::min {*}[lmap centre $centres {lindex $centre 0}]]
    set low_y [tcl::mathfunc::min {*}[lmap centre $centres {lindex $centre 1}]]
    set filled {}
    foreach centre $centres {
        lassign $centre x y
        set column [expr {round(double($x - $low_x) / (2 * $step_x))}]
        set row [expr {round(double($y - $low_y) / (2 * $step_y))}]
        if {$x - $low_x != 2 * $column * $step_x || $y - $low_y != 2 * $row * $step_y} {
            check::report $cell "MIM unit at ([check::um [expr {$x / 2.0}]], [check::um [expr {$y / 2.0}]]) um\
                is off the pitch of [check::um $step_x] x [check::um $step_y] um"
            return 0
        }
        if {[dict exists $filled $row,$column]} {
            check::report $cell "two MIM units at row $row, column $column"
            return 0
        }
        dict set filled $row,$column 1
    }
    set span_rows [expr {1 + [tcl::mathfunc::max {*}[lmap key [dict keys $filled] {lindex [split $key ,] 0}]]}]
    set span_columns [expr {1 + [tcl::mathfunc::max {*}[lmap key [dict keys $filled] {lindex [split $key ,] 1}]]}]
    if {$span_rows > $rows || $span_columns > $columns} {
        check::report $cell "MIM units span $span_rows rows and $span_columns columns, more than the declared $rows x $columns"
        return 0
    }

    # A missing outer row or column leaves the placement open: prefer one with a complete core
    set best ""
    for {set row_shift 0} {$row_shift <= $rows - $span_rows} {incr row_shift} {
        for {set column_shift 0} {$column_shift <= $columns - $span_columns} {incr column_shift} {
            set ring_missing {}
            set core_missing {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    if {[dict exists $filled [expr {$row - $row_shift}],[expr {$column - $column_shift}]]} {
                        continue
                    }
                    if {$row == 0 || $column == 0 || $row == $rows - 1 || $column == $columns - 1} {
                        lappend ring_missing [list $row $column]
                    } else {
                        lappend core_missing [list $row $column]
                    }
                }
            }
            if {$best eq "" || ([llength $core_missing] == 0 && [llength [lindex $best 1]] > 0)} {
                set best [list $ring_missing $core_missing]
            }
        }
    }
    lassign $best ring_missing core_missing

    set ring_count [expr {2 * ($rows + $columns) - 4}]
    set clean 1
    if {[llength $ring_missing] == $ring_count} {
        check::report $cell "dummy ring is missing: no MIM unit in the outermost rows and columns"
        set clean 0
    } elseif {[llength $ring_missing]} {
        lassign [lindex $ring_missing 0] row column
        set more [expr {[llength $ring_missing] > 1 ? ", and [expr {[llength $ring_missing] - 1}] more" : ""}]
        check::report $cell "dummy ring is incomplete: no unit at row $row, column $column$more"
        set clean 0
    }
    if {[llength $core_missing]} {
        lassign [lindex $core_missing 0] row column
        set more [expr {[llength $core_missing] > 1 ? ", and [expr {[llength $core_missing] - 1}] more" : ""}]
        check::report $cell "array core is incomplete: no unit at row $row, column $column$more"
        set clean 0
    }
    if {$clean} {
        puts "ok: $cell: dummy ring of $ring_count units complete around a\
            [expr {$rows - 2}] x [expr {$columns - 2}] core"
    }
    return $clean
}

proc check::cell {cell magdir} {
    set path [file join $magdir $cell.mag]
    if {![file isfile $path]} {
        check::report $cell "layout $path is missing"
        return
    }
    if {[catch {check::read_hierarchy $cell $path $magdir} properties]} {
        check::report $cell $properties
        return
    }

    set guarded [string match lsf_quad_* $cell]
    set arrayed [expr {[dict exists $properties lsf_array_rows] || [string match lsf_capmim_* $cell]}]
    if {!$guarded && !$arrayed} {
        check::report $cell "carries no ring to check (not an lsf_quad_* cell, no property lsf_array_rows)"
        return
    }

    set rects [check::flat_rects $cell $magdir]
    if {![dict size $rects]} {
        check::report $cell "layout $path holds no paint"
        return
    }
    if {$guarded} {
        check::guard_rings $cell $rects
    }
    if {$arrayed} {
        check::dummy_ring $cell $rects $properties
    }
}

# Cells and folder
proc check::main {} {
    global env
    variable scratch
    variable planes
    variable unit_um
    variable failures

    if {![info exists env(LSF_CHECK_CELLS)] || ![llength [string trim $env(LSF_CHECK_CELLS)]]} {
        puts "error: LSF_CHECK_CELLS is not set (for example lsf_quad_w0p42_l20_n13)"
        return 1
    }
    if {![info exists env(LSF_MAGDIR)] || ![file isdirectory $env(LSF_MAGDIR)]} {
        set shown [expr {[info exists env(LSF_MAGDIR)] ? "'$env(LSF_MAGDIR)' is not a folder" : "is not set"}]
        puts "error: LSF_MAGDIR $shown"
        return 1
    }
    set magdir $env(LSF_MAGDIR)

    set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
    set scratch [file join $temporary lsf_check_[pid]]
    file mkdir $scratch
    set planes [check::type_planes]
    set unit_um [cif scale out]
    addpath $magdir

    set checked {}
    foreach cell [string trim $env(LSF_CHECK_CELLS)] {
        if {$cell ni $checked} {
            lappend checked $cell
            check::cell $cell $magdir
        }
    }
    return [expr {$failures > 0}]
}

if {[catch {check::main} status]} {
    puts "error: the layout check stopped: $status"
    check::finish 2
}
check::finish $status
