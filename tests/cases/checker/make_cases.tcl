# Writes the checker's test layouts into this folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/checker/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

# Magic would read an old case from the folder and paint over it
foreach old [glob -nocomplain -directory $folder lsf_*_case_*.mag] {
    file delete $old
}
addpath $folder

proc paint_um {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc start {cell about} {
    cellname create $cell
    load $cell -silent
    property lsf_case $about
    property lsf_generator "written by tests/cases/checker/make_cases.tcl"
}

proc finish {cell} {
    global folder
    select top cell
    save [file join $folder $cell.mag]
}

# One pfet in its own well, 4 x 3 um
proc device {} {
    paint_um nwell 0 0 4 3
    paint_um pdiff 1 1 3 2
    paint_um poly 1.8 0.5 2.2 2.5
}

# One side of a tap ring: tap, li and metal1, with a contact and mcon strip inside
proc ring_side {tap contact box contacted} {
    paint_um $tap {*}$box
    paint_um li {*}$box
    paint_um metal1 {*}$box
    if {$contacted} {
        lassign $box x0 y0 x1 y1
        set strip [lmap value [list [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]] {format %.3f $value}]
        paint_um $contact {*}$strip
        paint_um mcon {*}$strip
    }
}

proc label_um {name x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal1
}

# A p-tap ring on VSS and an n-well ring with its n+ tap on VDD, each as four sides.
# The labels sit on the bottom side of the p-tap ring and the top side of the n+ tap.
proc ptap_ring {skip {contacted 1}} {
    foreach {side box} {bottom {-0.7 -0.7 4.7 -0.3} top {-0.7 3.3 4.7 3.7} left {-0.7 -0.7 -0.3 3.7} right {4.3 -0.7 4.7 3.7}} {
        if {$side ne $skip} {
            ring_side psd psc $box $contacted
        }
    }
}

proc nwell_ring {{right_top 6.0}} {
    paint_um nwell -3.0 -3.0 7.0 -2.1
    paint_um nwell -3.0 5.1 7.0 6.0
    paint_um nwell -3.0 -3.0 -2.1 6.0
    paint_um nwell 6.1 -3.0 7.0 $right_top
}

proc ntap_ring {skip} {
    foreach {side box} {bottom {-2.8 -2.8 6.8 -2.4} top {-2.8 5.4 6.8 5.8} left {-2.8 -2.8 -2.4 5.8} right {6.4 -2.8 6.8 5.8}} {
        if {$side ne $skip} {
            ring_side nsd nsc $box 1
        }
    }
}

proc vss_label {} {
    label_um VSS -0.7 -0.7 4.7 -0.3
}

proc vdd_label {} {
    label_um VDD -2.8 5.4 6.8 5.8
}

proc rings {} {
    ptap_ring none
    nwell_ring
    ntap_ring none
    vss_label
    vdd_label
}

# Guard rings
start lsf_quad_case_clean "closed p-tap and n-well guard rings around one pfet, tied to VSS and VDD"
device
rings
finish lsf_quad_case_clean

start lsf_quad_case_gap "p-tap guard ring with a 0.5 um gap in its left side"
device
rings
box values -0.7um 1um -0.3um 1.5um
erase
finish lsf_quad_case_gap

start lsf_quad_case_short "n-well guard ring whose right side stops one 0.005 um step short of the top side"
device
ptap_ring none
nwell_ring 5.095
ntap_ring none
vss_label
vdd_label
finish lsf_quad_case_short

start lsf_quad_case_tap "closed n-well guard ring whose n+ tap has no bottom side"
device
ptap_ring none
nwell_ring
ntap_ring bottom
vss_label
vdd_label
finish lsf_quad_case_tap

start lsf_quad_case_bare "one pfet and no guard ring"
device
finish lsf_quad_case_bare

# Rings that are drawn but not tied to their rails
start lsf_quad_case_floating "closed guard rings whose VSS label sits 3 um below the p-tap ring, on no paint"
device
ptap_ring none
nwell_ring
ntap_ring none
label_um VSS -0.7 -3.7 4.7 -3.3
vdd_label
finish lsf_quad_case_floating

start lsf_quad_case_nolicon "closed guard rings whose p-tap ring has no contacts, so its metal1 never reaches the tap"
device
ptap_ring none 0
nwell_ring
ntap_ring none
vss_label
vdd_label
finish lsf_quad_case_nolicon

start lsf_quad_case_nolabel "closed guard rings with no VDD label"
device
ptap_ring none
nwell_ring
ntap_ring none
vss_label
finish lsf_quad_case_nolabel

start lsf_quad_case_swapped "closed guard rings with the VDD label on the p-tap ring and the VSS label on the n+ tap"
device
ptap_ring none
nwell_ring
ntap_ring none
label_um VDD -0.7 -0.7 4.7 -0.3
label_um VSS -2.8 5.4 6.8 5.8
finish lsf_quad_case_swapped

start lsf_quad_case_twolabels "closed guard rings with a second VSS label on a metal1 pad of its own"
device
rings
paint_um metal1 8.0 0 8.4 0.4
label_um VSS 8.0 0 8.4 0.4
finish lsf_quad_case_twolabels

start lsf_quad_case_island "closed guard rings tied to their rails, with a 0.4 um island of p+ tap outside them on no net"
device
rings
paint_um psd 8.0 0 8.4 0.4
finish lsf_quad_case_island

# Its device lives in a subcell whose file is then removed
start lsf_case_device "one pfet, deleted once lsf_quad_case_orphan uses it"
device
finish lsf_case_device
start lsf_quad_case_orphan "closed guard rings around a subcell whose layout is missing"
box values 0 0 0 0
getcell lsf_case_device
rings
finish lsf_quad_case_orphan
file delete [file join $folder lsf_case_device.mag]

# Dummy arrays of 3 x 3 um MIM units at 5 um across and 6 um up, 4 rows by 5 columns
# A unit named in narrowed is drawn that much narrower, about its centre
proc array {missing properties {shifted {}} {narrowed {}}} {
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            if {[list $row $column] in $missing} {
                continue
            }
            set x [expr {$column * 5 + ([list $row $column] in $shifted ? 0.005 : 0)}]
            set y [expr {$row * 6}]
            set inset 0
            foreach {place width} $narrowed {
                if {$place eq [list $row $column]} {
                    set inset [expr {(3 - $width) / 2.0}]
                }
            }
            set left [format %.4f [expr {$x + $inset}]]
            set right [format %.4f [expr {$x + 3 - $inset}]]
            paint_um metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 3.5}] [expr {$y + 3.5}]
            paint_um mimcap $left $y $right [expr {$y + 3}]
            paint_um mimcc [expr {$x + 1}] [expr {$y + 1}] [expr {$x + 2}] [expr {$y + 2}]
        }
    }
    foreach {name value} $properties {
        property $name $value
    }
}

set declared {lsf_array_rows 4 lsf_array_columns 5 lsf_unit_pitch_x 5 lsf_unit_pitch_y 6 lsf_unit_side 3}
set ring {}
for {set column 0} {$column < 5} {incr column} {
    lappend ring [list 0 $column] [list 3 $column]
}
lappend ring {1 0} {2 0} {1 4} {2 4}

start lsf_capmim_case_clean "complete 4 x 5 array of MIM units, a 2 x 3 core in its dummy ring"
array {} $declared
finish lsf_capmim_case_clean

start lsf_capmim_case_hole "4 x 5 array of MIM units with no dummy unit at row 0, column 3"
array {{0 3}} $declared
finish lsf_capmim_case_hole

start lsf_capmim_case_core "4 x 5 array of MIM units with no core unit at row 2, column 1"
array {{2 1}} $declared
finish lsf_capmim_case_core

start lsf_capmim_case_noring "2 x 3 core of MIM units declared as a 4 x 5 array, with no dummy ring"
array $ring $declared
finish lsf_capmim_case_noring

start lsf_capmim_case_noproperty "complete 4 x 5 array of MIM units without the property lsf_unit_pitch_y"
array {} [dict remove $declared lsf_unit_pitch_y]
finish lsf_capmim_case_noproperty

start lsf_capmim_case_noside "complete 4 x 5 array of MIM units without the property lsf_unit_side"
array {} [dict remove $declared lsf_unit_side]
finish lsf_capmim_case_noside

start lsf_capmim_case_narrow "4 x 5 array of MIM units whose dummy at row 0, column 2 is 2 um wide about its centre"
array {} $declared {} {{0 2} 2}
finish lsf_capmim_case_narrow

start lsf_capmim_case_notched "complete 4 x 5 array of MIM units whose dummy at row 3, column 4 has a 0.5 um notch in one corner"
array {} $declared
box values 20um 18um 20.5um 18.5um
erase mimcap
finish lsf_capmim_case_notched

start lsf_capmim_case_thin "4 x 5 array of MIM units whose core unit at row 1, column 2 is 0.01 um narrow about its centre"
array {} $declared {} {{1 2} 2.99}
finish lsf_capmim_case_thin

start lsf_capmim_case_tworows "complete 4 x 5 array of MIM units declared with 2 rows, one below the least"
array {} [dict replace $declared lsf_array_rows 2]
finish lsf_capmim_case_tworows

start lsf_capmim_case_shifted "4 x 5 array of MIM units with the unit at row 1, column 0 moved 0.005 um off its pitch"
array {} $declared {{1 0}}
finish lsf_capmim_case_shifted

start lsf_capmim_case_extra "complete 4 x 5 array of MIM units declared with 3 rows"
array {} [dict replace $declared lsf_array_rows 3]
finish lsf_capmim_case_extra

# Unreadable layouts, made from a clean one
proc variant {source target replacements} {
    global folder
    set handle [open [file join $folder $source.mag]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder $target.mag] w]
    puts -nonewline $handle [string map $replacements $text]
    close $handle
}

variant lsf_quad_case_clean lsf_quad_case_garbled {
    "<< pdiff >>\nrect" "<< pdiff >>\nrect 200 x"
    "closed p-tap and n-well guard rings around one pfet, tied to VSS and VDD" "garbled copy of lsf_quad_case_clean, with a broken pdiff line"
}
variant lsf_quad_case_clean lsf_quad_case_nokit {
    "tech sky130A" "tech nokit"
    "closed p-tap and n-well guard rings around one pfet, tied to VSS and VDD" "copy of lsf_quad_case_clean drawn for a made-up kit"
}

exit 0
