source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases capmim]
set work [file join $scratch capmim]
set cell lsf_capmim_c26_12_12_s28p7
set capacitors {C1P C1N C2P C2N CFP CFN}
set unit_counts {C1P 26 C1N 26 C2P 12 C2N 12 CFP 12 CFN 12}

# The planner and the places are plain Tcl, read here without Magic
source [file join $root layout lsf_common.tcl]
source [file join $root layout lsf_capmim.tcl]

# Cell properties of a .mag file as a dict
proc mag_properties {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set properties {}
    foreach {- name value} [regexp -all -inline -line {^string (\S+) (\S+)$} $text] {
        dict set properties $name $value
    }
    return $properties
}

# MIM units of a Magic .ext file as {top bottom x y}, in Magic's internal units
proc mim_units {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set units {}
    foreach line $lines {
        if {![regexp {^device\s.*\ssky130_fd_pr__cap_mim_m3_1\s} $line]} {
            continue
        }
        set pattern {^device\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+w=\d+\s+l=\d+\s+"[^"]*"\s+"([^"]+)"\s+\S+\s+\S+\s+"([^"]+)"}
        if {![regexp $pattern $line -> x y top bottom]} {
            error "unreadable MIM device in $path: $line"
        }
        lappend units [list $top $bottom $x $y]
    }
    if {![llength $units]} {
        error "no MIM device in $path"
    }
    return $units
}

# Units and centroid offset from the centre of all units, per top and bottom net pair
proc centroid_offsets {units} {
    set count [llength $units]
    set sum_x 0.0
    set sum_y 0.0
    foreach unit $units {
        lassign $unit top bottom x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        dict lappend groups "$top $bottom" [list $x $y]
    }
    set centre_x [expr {$sum_x / $count}]
    set centre_y [expr {$sum_y / $count}]
    set offsets {}
    dict for {pair places} $groups {
        set x 0.0
        set y 0.0
        foreach place $places {
            set x [expr {$x + [lindex $place 0]}]
            set y [expr {$y + [lindex $place 1]}]
        }
        set number [llength $places]
        dict set offsets $pair [list $number \
            [format %.3f [expr {$x / $number - $centre_x}]] [format %.3f [expr {$y / $number - $centre_y}]]]
    }
    return $offsets
}

# Hand value of one capacitor in pF at the kit's nominal 2.0 fF/um2 and 0.151 fF/um
proc hand_pf {units side} {
    expr {$units * ($side * $side * 2.0 + 4 * $side * 0.151) / 1000.0}
}

# Largest deviation of the six bench capacitances from their hand values, as a fraction
proc worst_error {values side} {
    global unit_counts
    set worst 0.0
    dict for {capacitor count} $unit_counts {
        set name [string tolower $capacitor]_pf
        if {![dict exists $values $name]} {
            error "the bench printed no $name"
        }
        set worst [expr {max($worst, abs([dict get $values $name] / [hand_pf $count $side] - 1))}]
    }
    return $worst
}

# Core positions of the array as a dict row,column -> capacitor, for units and side as the generator takes them
proc core_map {units side} {
    lassign [lsf::capmim_layout $units {*}[lsf::capmim_pitches $side]] rows columns plan
    set map [dict create rows $rows columns $columns]
    foreach place [lsf::capmim_places $plan [lsf::capmim_pairs [llength $units]] $rows $columns] {
        lassign $place row column capacitor route
        if {$capacitor ne "DUMMY"} {
            dict set map [expr {$row - 1}],[expr {$column - 1}] [list $capacitor $route]
        }
    }
    return $map
}

# Segments of one core row as {pair route length}, west to east
proc row_segments {map row} {
    set segments {}
    for {set column 0} {$column < [dict get $map columns]} {incr column} {
        lassign [dict get $map $row,$column] capacitor route
        set pair [string range $capacitor 0 end-1]
        if {[llength $segments] && [lrange [lindex $segments end] 0 1] eq [list $pair $route]} {
            lset segments end 2 [expr {[lindex $segments end 2] + 1}]
        } else {
            lappend segments [list $pair $route 1]
        }
    }
    return $segments
}

# Array as built, and Magic's extraction of it with every coupling capacitance
set magdir [file join $work mag]
file delete -force $magdir
lassign [magic_cell lsf_capmim {units {26 12 12} side 28.7} $magdir] build_status build_output
set mag [file join $magdir $cell.mag]

set extracted [file join $work extract]
file delete -force $extracted
file mkdir $extracted
set handle [open [file join $extracted extract.tcl] w]
puts $handle [join [list \
    "addpath [list [file normalize $magdir]]" "load $cell" \
    "extract path ." "extract do local" "extract no resistance" "extract all" \
    "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" "ext2spice cthresh 0" \
    "ext2spice -o $cell.spice" "quit -noprompt"] \n]
close $handle
set here [pwd]
cd $extracted
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
catch {exec magic -dnull -noconsole -rcfile $magicrc extract.tcl < /dev/null 2>@1} extract_output
cd $here

# The substrate is tied to VSS in the biquad
set netlist [file join $extracted $cell.spice]
set layout_netlist [file join $extracted layout.spice]
if {[file exists $netlist]} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set handle [open $layout_netlist w]
    puts -nonewline $handle [regsub -all {\mVSUBS\M} $text VSS]
    close $handle
}

test capmim-1.1 {an odd unit count is refused} {
    refused lsf_capmim {units {26 13 12} side 28.7} {error: .*units = 13 is odd}
} {1 1 0}

test capmim-1.2 {zero units are refused} {
    refused lsf_capmim {units {26 0 12} side 28.7} {error: .*units = 0 is below}
} {1 1 0}

test capmim-1.3 {an empty unit list is refused} {
    refused lsf_capmim {units {} side 28.7} {error: .*units = '' is not a list of unit counts}
} {1 1 0}

test capmim-1.4 {a side of 0.995 um, under capm.1, is refused} {
    refused lsf_capmim {units {26 12 12} side 0.995} {error: .*side = 0\.995 um is below .*capm\.1}
} {1 1 0}

test capmim-1.5 {a side of 30.005 um, past Magic's largest unit, is refused} {
    refused lsf_capmim {units {26 12 12} side 30.005} {error: .*side = 30\.005 um is above}
} {1 1 0}

test capmim-1.6 {a side that is not a number is refused} {
    refused lsf_capmim {units {26 12 12} side 28.7um} {error: .*side = '28\.7um' is not a number}
} {1 1 0}

test capmim-1.7 {a side off the 5 nm grid is refused} {
    refused lsf_capmim {units {26 12 12} side 28.702} {error: .*side = 28\.702 um is off the}
} {1 1 0}

test capmim-1.8 {a missing parameter is refused} {
    refused lsf_capmim {units {26 12 12}} {error: .*parameter 'side' is missing}
} {1 1 0}

test capmim-1.9 {the capacitor count of the equal-count form is refused} {
    refused lsf_capmim {count 6 units 12 side 28.7} {error: .*unknown parameter 'count'}
} {1 1 0}

test capmim-1.10 {a unit count that is not a number is refused} {
    refused lsf_capmim {units {26 twelve 12} side 28.7} {error: .*units = 'twelve' is not a number}
} {1 1 0}

# 12 units make cores of 2 x 6 and 6 x 2, both longer than twice their width
test capmim-1.11 {counts with no core within 2:1 are refused} {
    refused lsf_capmim {units {2 2 2} side 28.7} {error: lsf_capmim: units 2 2 2 have no arrangement of at most two segments a row in a core within 2:1}
} {1 1 0}

# One pair of 2 units has the one core of 2 x 2, here 20 um wide
test capmim-1.12 {a core of exactly 2:1 is planned and one with a pitch 0.005 um longer is not} {
    list [lsf::capmim_layout {2} 10 20] [error_of {lsf::capmim_layout {2} 10 20.005}]
} {{2 2 {{{0 2}}}} {units 2 have no arrangement of at most two segments a row in a core within 2:1}}

# Units of 1 um sit 2.6 um apart across and 5.4 um up, so a 4 x 4 core is over 2:1 and needs 8 columns
test capmim-2.1 {the smallest unit and the largest unit are drawn, the latter in the smallest array of three pairs} {
    set folder [file join $work limits]
    file delete -force $folder
    set small [lindex [magic_cell lsf_capmim {units {8 4 4} side 1} $folder] 0]
    set large [lindex [magic_cell lsf_capmim {units {4 2 2} side 30} $folder] 0]
    set tall [lindex [magic_cell lsf_capmim {units {4 2 2} side 1} $folder] 0]
    list $small $large $tall [lsort [lmap path [glob -nocomplain -directory $folder *.mag] {file tail $path}]]
} {0 0 1 {lsf_capmim_c4_2_2_s30.mag lsf_capmim_c8_4_4_s1.mag}}

test capmim-2.2 {equal counts that fill whole rows give one pair a row, as the six-row array had} {
    set map [core_map {12 12 12} 28.7]
    list [dict get $map rows] [dict get $map columns] [lmap row {0 1 2 3 4 5} {row_segments $map $row}]
} {6 12 {{{C1 east 12}} {{C2 east 12}} {{CF east 12}} {{CF east 12}} {{C2 east 12}} {{C1 east 12}}}}

test capmim-2.3 {the core of 26, 12 and 12 units is 10 x 10, with C1 in every row and at most two segments a row} {
    set map [core_map {26 12 12} 28.7]
    set rows {}
    for {set row 0} {$row < 10} {incr row} {
        set segments [row_segments $map $row]
        set pairs [lmap segment $segments {lindex $segment 0}]
        lappend rows [list [llength $segments] [expr {"C1" in $pairs}]]
    }
    list [dict get $map rows] [dict get $map columns] [lsort -unique $rows]
} {10 10 {{2 1}}}

test capmim-2.4 {a west segment routes west and an east one east} {
    set map [core_map {26 12 12} 28.7]
    set routes {}
    for {set row 0} {$row < 10} {incr row} {
        lappend routes [lmap segment [row_segments $map $row] {lindex $segment 1}]
    }
    lsort -unique $routes
} {{west east}}

test capmim-2.5 {every core unit has its own capacitor at its point reflection, and its pair partner beside it} {
    set map [core_map {26 12 12} 28.7]
    set faults {}
    for {set row 0} {$row < 10} {incr row} {
        for {set column 0} {$column < 10} {incr column} {
            set capacitor [lindex [dict get $map $row,$column] 0]
            if {[lindex [dict get $map [expr {9 - $row}],[expr {9 - $column}]] 0] ne $capacitor} {
                lappend faults "reflection of $row,$column"
            }
            set partner [string map {P N N P} [string index $capacitor end]]
            set beside {}
            foreach step {-1 1} {
                if {[dict exists $map $row,[expr {$column + $step}]]} {
                    lappend beside [lindex [dict get $map $row,[expr {$column + $step}]] 0]
                }
            }
            if {"[string range $capacitor 0 end-1]$partner" ni $beside} {
                lappend faults "partner of $row,$column"
            }
        }
    }
    set faults
} {}

test capmim-2.6 {the squarest core comes first, in either order of the pitches} {
    list [lsf::capmim_shapes 72 30.3 33.1] [lsf::capmim_shapes 72 33.1 30.3]
} {{{6 12} {12 6} {4 18} {18 4} {2 36} {36 2}} {{12 6} {6 12} {18 4} {4 18} {36 2} {2 36}}}

test capmim-2.7 {the plan of least score is taken, in either order} {
    set spread {{{0 2} {1 2}} {{1 2} {0 2}}}
    set block {{{0 2} {1 2}} {{0 2} {1 2}}}
    set scores [lmap plan [list $spread $block] {expr {[lsf::capmim_plan_score $plan 4 4 30.3 33.1] > 0}}]
    list $scores [expr {[lsf::capmim_best [list $spread $block] 4 4 30.3 33.1] eq $spread}] \
        [expr {[lsf::capmim_best [list $block $spread] 4 4 30.3 33.1] eq $spread}]
} {{1 1} 1 1}

# 2 x 3^10 ways for three other pairs over ten rows
test capmim-2.8 {a planner search past its limit is refused} {
    error_of {lsf::capmim_spread_plans {20 20 20 20} 10 8}
} {units 20 20 20 20 leave 118098 plans to score, more than the 100000 the generator tries}

test capmim-3.1 {the array is drawn} {
    list $build_status [file exists $mag]
} {0 1}

# A unit is one group of capm with its contact, so 100 capacitor units and 44 dummies
test capmim-3.2 {the .mag holds 10 x 10 units and a ring of 44} {
    rect_groups [concat [mag_rects $mag mimcap] [mag_rects $mag mimcapcontact]]
} 144

test capmim-3.3 {the properties give the array with its ring, the unit pitch and the unit side} {
    set properties [mag_properties $mag]
    lmap name {lsf_array_rows lsf_array_columns lsf_unit_pitch_x lsf_unit_pitch_y lsf_unit_side} {dict get $properties $name}
} {12 12 30.3 33.1 28.7}

test capmim-3.4 {C1 extracts to 26 units and C2 and Cf to 12 between their own plates, and 44 dummies sit on VSS} {
    set offsets [centroid_offsets [mim_units [file join $extracted $cell.ext]]]
    set counts [list [lindex [dict get $offsets {VSS VSS}] 0]]
    foreach capacitor $capacitors {
        lappend counts [lindex [dict get $offsets "${capacitor}_TOP ${capacitor}_BOT"] 0]
    }
    list [dict size $offsets] $counts
} {7 {44 26 26 12 12 12 12}}

test capmim-3.5 {every capacitor has its centroid at the array centre} {
    set offsets [centroid_offsets [mim_units [file join $extracted $cell.ext]]]
    lsort -unique [lmap capacitor $capacitors {lrange [dict get $offsets "${capacitor}_TOP ${capacitor}_BOT"] 1 2}]
} {{0.000 0.000}}

test capmim-3.6 {the centroid check finds a pair placed side by side instead of crosswise} {
    dict values [centroid_offsets [mim_units [file join $cases side_by_side.ext.txt]]]
} {{2 0.000 -10.000} {2 0.000 10.000}}

test capmim-3.7 {an unreadable MIM line fails the centroid check} {
    error_of {mim_units [file join $cases garbled.ext.txt]}
} "unreadable MIM device in [file join $cases garbled.ext.txt]: device csubckt sky130_fd_pr__cap_mim_m3_1 0 w=5740 l=5740 \"None\" \"A_TOP\" 12120 0 \"A_BOT\" 0 1,1"

test capmim-3.8 {a missing extraction fails the centroid check} {
    error_of {mim_units [file join $cases missing.ext.txt]}
} "cannot read [file join $cases missing.ext.txt]"

test capmim-3.9 {an extraction without MIM devices fails the centroid check} {
    error_of {mim_units [file join $cases no_mim.ext.txt]}
} "no MIM device in [file join $cases no_mim.ext.txt]"

# A unit is 28.7^2 x 2.0 + 4 x 28.7 x 0.151 fF = 1.665 pF, so C1 is 43.28 pF and C2 and Cf 19.98 pF
test capmim-4.1 {Magic's extraction gives each capacitor the hand value within 5 %} {
    set deck [deck_copy bench/capmim.sp [file join $work layout] \
        [list ../netlist/$cell.spice $layout_netlist]]
    set layout_values [bench_values $deck [file join $work layout run]]
    expr {[worst_error $layout_values 28.7] < 0.05}
} 1

test capmim-4.2 {the extracted pairs match within 0.01 % and the ratios a unit are 1 within 0.01 %} {
    set numbers [lmap name {c1_pair_pct c2_pair_pct cf_pair_pct} {expr {abs([dict get $layout_values $name]) < 0.01}}]
    foreach name {c2_over_c1_per_unit cf_over_c1_per_unit} {
        lappend numbers [within [dict get $layout_values $name] 1 1e-4]
    }
    set numbers
} {1 1 1 1 1}

test capmim-4.3 {units of 29.5 um, 5.6 % over the hand value, fail the 5 % check} {
    set handle [open [file join $root netlist $cell.spice]]
    set text [read $handle]
    close $handle
    set large [file join $work large.spice]
    set handle [open $large w]
    puts -nonewline $handle [string map {w=28.7 w=29.5 l=28.7 l=29.5} $text]
    close $handle
    set deck [deck_copy bench/capmim.sp [file join $work large] [list ../netlist/$cell.spice $large]]
    set values [bench_values $deck [file join $work large run]]
    set worst [worst_error $values 28.7]
    list [expr {$worst < 0.05}] [expr {$worst < 0.06}]
} {0 1}

test capmim-4.4 {a deck that cannot load its netlist fails} {
    set broken [deck_copy bench/capmim.sp [file join $work missing] [list $cell.spice lsf_capmim_missing.spice]]
    catch {bench_values $broken [file join $work missing run]}
} 1

# The committed netlist against a fresh one, and the writer's refusals

proc write_netlist {units side folder} {
    global root
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec tclsh [file join $root netlist write_capmim.tcl] $units $side $folder 2>@1} output]
    list $status $output [lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test capmim-5.1 {the committed netlist is the one netlist/write_capmim.tcl writes} {
    set folder [file join $work netlist]
    lassign [write_netlist {26 12 12} 28.7 $folder] status
    list $status [expr {[read_text [file join $folder $cell.spice]] eq [read_text [file join $root netlist $cell.spice]]}]
} {0 1}

test capmim-5.2 {the netlist holds 26, 26, 12, 12, 12 and 12 units and 44 dummies} {
    set counts {}
    foreach net {C1P C1N C2P C2N CFP CFN VSS} {
        set bottom [expr {$net eq "VSS" ? "VSS" : "${net}_BOT"}]
        set top [expr {$net eq "VSS" ? "VSS" : "${net}_TOP"}]
        lappend counts [llength [regexp -all -inline -line "^X\\S+ $top $bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7\$" \
            [read_text [file join $root netlist $cell.spice]]]]
    }
    set counts
} {26 26 12 12 12 12 44}

test capmim-5.3 {the netlist writer refuses an odd unit count and writes nothing} {
    lassign [write_netlist {26 13 12} 28.7 [file join $work netlist_odd]] status output files
    list $status [regexp {units = 13 is odd} $output] $files
} {1 1 {}}

test capmim-5.4 {the netlist writer refuses counts with no arrangement and writes nothing} {
    lassign [write_netlist {2 2 2} 28.7 [file join $work netlist_none]] status output files
    list $status [regexp {have no arrangement} $output] $files
} {1 1 {}}

test capmim-5.5 {the netlist writer refuses a missing argument} {
    set status [catch {exec tclsh [file join $root netlist write_capmim.tcl] {26 12 12} 28.7 2>@1} output]
    list $status [regexp {^usage:} $output]
} {1 1}

cleanupTests
