source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases capmim]
set work [file join $scratch capmim]
set cell lsf_capmim_c6_u12_s28p7
set capacitors {C1P C1N C2P C2N CFP CFN}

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

# Largest deviation of the six bench capacitances from the hand value, as a fraction
proc worst_error {values expected} {
    global capacitors
    set worst 0.0
    foreach capacitor $capacitors {
        set name [string tolower $capacitor]_pf
        if {![dict exists $values $name]} {
            error "the bench printed no $name"
        }
        set worst [expr {max($worst, abs([dict get $values $name] / $expected - 1))}]
    }
    return $worst
}

# Array as built, and Magic's extraction of it with every coupling capacitance
set magdir [file join $work mag]
file delete -force $magdir
lassign [magic_cell lsf_capmim {count 6 units 12 side 28.7} $magdir] build_status build_output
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
    refused lsf_capmim {count 6 units 13 side 28.7} {error: .*units = 13 is odd}
} {1 1 0}

test capmim-1.2 {zero units are refused} {
    refused lsf_capmim {count 6 units 0 side 28.7} {error: .*units = 0 is below}
} {1 1 0}

test capmim-1.3 {an odd capacitor count is refused} {
    refused lsf_capmim {count 5 units 12 side 28.7} {error: .*count = 5 is odd}
} {1 1 0}

test capmim-1.4 {a side of 0.995 um, under capm.1, is refused} {
    refused lsf_capmim {count 6 units 12 side 0.995} {error: .*side = 0\.995 um is below .*capm\.1}
} {1 1 0}

test capmim-1.5 {a side of 30.005 um, past Magic's largest unit, is refused} {
    refused lsf_capmim {count 6 units 12 side 30.005} {error: .*side = 30\.005 um is above}
} {1 1 0}

test capmim-1.6 {a side that is not a number is refused} {
    refused lsf_capmim {count 6 units 12 side 28.7um} {error: .*side = '28\.7um' is not a number}
} {1 1 0}

test capmim-1.7 {a side off the 5 nm grid is refused} {
    refused lsf_capmim {count 6 units 12 side 28.702} {error: .*side = 28\.702 um is off the}
} {1 1 0}

test capmim-1.8 {a missing parameter is refused} {
    refused lsf_capmim {count 6 units 12} {error: .*parameter 'side' is missing}
} {1 1 0}

test capmim-2.1 {the smallest array and the largest unit are drawn} {
    set folder [file join $work limits]
    file delete -force $folder
    set small [lindex [magic_cell lsf_capmim {count 2 units 2 side 1} $folder] 0]
    set large [lindex [magic_cell lsf_capmim {count 2 units 2 side 30} $folder] 0]
    list $small $large [lsort [lmap path [glob -nocomplain -directory $folder *.mag] {file tail $path}]]
} {0 0 {lsf_capmim_c2_u2_s1.mag lsf_capmim_c2_u2_s30.mag}}

test capmim-3.1 {the array is drawn} {
    list $build_status [file exists $mag]
} {0 1}

# A unit is one group of capm with its contact, so 72 capacitor units and 40 dummies
test capmim-3.2 {the .mag holds 6 x 12 units and a ring of 40} {
    rect_groups [concat [mag_rects $mag mimcap] [mag_rects $mag mimcapcontact]]
} 112

test capmim-3.3 {the properties give the array with its ring, the unit pitch and the unit side} {
    set properties [mag_properties $mag]
    lmap name {lsf_array_rows lsf_array_columns lsf_unit_pitch_x lsf_unit_pitch_y lsf_unit_side} {dict get $properties $name}
} {8 14 30.3 33.1 28.7}

test capmim-3.4 {every capacitor extracts to 12 units between its own plates, and 40 dummies sit on VSS} {
    set offsets [centroid_offsets [mim_units [file join $extracted $cell.ext]]]
    set counts [list [lindex [dict get $offsets {VSS VSS}] 0]]
    foreach capacitor $capacitors {
        lappend counts [lindex [dict get $offsets "${capacitor}_TOP ${capacitor}_BOT"] 0]
    }
    list [dict size $offsets] $counts
} {7 {40 12 12 12 12 12 12}}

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

# Each of the six is 12 x (28.7^2 x 2.0 + 4 x 28.7 x 0.151) fF = 19.98 pF
test capmim-4.1 {Magic's extraction gives each capacitor the hand value within 5 %} {
    set deck [deck_copy bench/capmim.sp [file join $work layout] \
        [list ../netlist/$cell.spice $layout_netlist]]
    set layout_values [bench_values $deck [file join $work layout run]]
    expr {[worst_error $layout_values [hand_pf 12 28.7]] < 0.05}
} 1

test capmim-4.2 {the extracted pairs match within 0.01 % and the ratios are 1 within 0.01 %} {
    set numbers [lmap name {c1_pair_pct c2_pair_pct cf_pair_pct} {expr {abs([dict get $layout_values $name]) < 0.01}}]
    foreach name {c2_over_c1 cf_over_c1} {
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
    set worst [worst_error $values [hand_pf 12 28.7]]
    list [expr {$worst < 0.05}] [expr {$worst < 0.06}]
} {0 1}

test capmim-4.4 {a deck that cannot load its netlist fails} {
    set broken [deck_copy bench/capmim.sp [file join $work missing] [list $cell.spice lsf_capmim_missing.spice]]
    catch {bench_values $broken [file join $work missing run]}
} 1

cleanupTests
