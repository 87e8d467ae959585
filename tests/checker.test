source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases checker]
set built [file join $root build mag]

# Runs the layout checker; returns its exit status and its error and ok lines
proc check_layout {magdir cells} {
    global root env
    set env(LSF_CHECK_CELLS) $cells
    set env(LSF_MAGDIR) $magdir
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root check check_layout.tcl] < /dev/null 2>@1} output]
    set lines [regexp -all -inline -line {^(?:error|ok): .*$} $output]
    return [list $status $lines]
}

# Exit status and the one line printed about a single cell
proc checked {magdir cell} {
    lassign [check_layout $magdir $cell] status lines
    list [expr {$status != 0}] [join $lines \n]
}

# Guard rings

test chk-1.1 {closed guard rings around one pfet pass} {
    checked $cases lsf_quad_case_clean
} {0 {ok: lsf_quad_case_clean: p-tap and n-well guard rings closed around the core (0 0 4 3 um) and tied to VSS and VDD}}

test chk-1.2 {a 0.5 um gap in the p-tap ring fails} {
    checked $cases lsf_quad_case_gap
} {1 {error: lsf_quad_case_gap: p-tap guard ring is not closed}}

test chk-1.3 {an n-well ring one 0.005 um step short of closing fails} {
    checked $cases lsf_quad_case_short
} {1 {error: lsf_quad_case_short: n-well guard ring is not closed}}

test chk-1.4 {a closed n-well ring whose n+ tap is open fails} {
    checked $cases lsf_quad_case_tap
} {1 {error: lsf_quad_case_tap: n-well guard ring has no closed n+ tap}}

test chk-1.5 {a quad with no rings fails on both} {
    checked $cases lsf_quad_case_bare
} {1 {error: lsf_quad_case_bare: p-tap guard ring is missing
error: lsf_quad_case_bare: n-well guard ring is missing}}

# Rings drawn but not tied to their rails

test chk-1.6 {a VSS label 3 um off the p-tap ring, on no paint, fails} {
    checked $cases lsf_quad_case_floating
} {1 {error: lsf_quad_case_floating: p-tap guard ring is not tied to VSS: label VSS at (-0.7, -3.7) um is on no metal1}}

test chk-1.7 {a p-tap ring without contacts fails, though its metal1 carries the label} {
    checked $cases lsf_quad_case_nolicon
} {1 {error: lsf_quad_case_nolicon: p-tap guard ring is not tied to VSS: label VSS at (-0.7, -0.7) um reaches none of the ring}}

test chk-1.8 {rings with no VDD label fail} {
    checked $cases lsf_quad_case_nolabel
} {1 {error: lsf_quad_case_nolabel: n-well guard ring is not tied to VDD: there is no label VDD}}

test chk-1.9 {VDD and VSS labels on each other's ring fail on both} {
    checked $cases lsf_quad_case_swapped
} {1 {error: lsf_quad_case_swapped: p-tap guard ring is not tied to VSS: label VSS at (-2.8, 5.4) um reaches none of the ring
error: lsf_quad_case_swapped: n-well guard ring is not tied to VDD: label VDD at (-0.7, -0.7) um reaches none of the ring}}

test chk-1.10 {a second VSS label on a pad of its own fails, though the first is on the ring} {
    checked $cases lsf_quad_case_twolabels
} {1 {error: lsf_quad_case_twolabels: p-tap guard ring is not tied to VSS: label VSS at (8, 0) um reaches none of the ring}}

test chk-1.11 {a 0.4 um island of p+ tap on no net fails} {
    checked $cases lsf_quad_case_island
} {1 {error: lsf_quad_case_island: p-tap guard ring is not tied to VSS: label VSS at (-0.7, -0.7) um reaches 97.8 % of the ring}}

# Dummy rings

test chk-2.1 {a complete 4 x 5 array with a 2 x 3 core passes} {
    checked $cases lsf_capmim_case_clean
} {0 {ok: lsf_capmim_case_clean: dummy ring of 14 units complete around a 2 x 3 core}}

test chk-2.2 {one missing dummy unit fails and is named} {
    checked $cases lsf_capmim_case_hole
} {1 {error: lsf_capmim_case_hole: dummy ring is incomplete: no unit at row 0, column 3}}

test chk-2.3 {one missing core unit fails and is named} {
    checked $cases lsf_capmim_case_core
} {1 {error: lsf_capmim_case_core: array core is incomplete: no unit at row 2, column 1}}

test chk-2.4 {a core with no dummy ring fails} {
    checked $cases lsf_capmim_case_noring
} {1 {error: lsf_capmim_case_noring: dummy ring is missing: no MIM unit in the outermost rows and columns}}

test chk-2.5 {a missing pitch property fails} {
    checked $cases lsf_capmim_case_noproperty
} {1 {error: lsf_capmim_case_noproperty: property lsf_unit_pitch_y is missing}}

test chk-2.6 {two declared rows, one below the least, fail} {
    checked $cases lsf_capmim_case_tworows
} {1 {error: lsf_capmim_case_tworows: property lsf_array_rows = '2' is not a whole number of 3 or more}}

test chk-2.7 {a unit 0.005 um off its pitch fails} {
    checked $cases lsf_capmim_case_shifted
} {1 {error: lsf_capmim_case_shifted: MIM unit at (1.505, 7.5) um is off the pitch of 5 x 6 um}}

test chk-2.8 {four drawn rows declared as three fail} {
    checked $cases lsf_capmim_case_extra
} {1 {error: lsf_capmim_case_extra: MIM units span 4 rows and 5 columns, more than the declared 3 x 5}}

test chk-2.9 {a dummy drawn 2 um wide about its centre fails} {
    checked $cases lsf_capmim_case_narrow
} {1 {error: lsf_capmim_case_narrow: MIM unit at (11.5, 1.5) um is 2 x 3 um, not the declared 3 um square}}

test chk-2.10 {a core unit 0.01 um narrow about its centre fails} {
    checked $cases lsf_capmim_case_thin
} {1 {error: lsf_capmim_case_thin: MIM unit at (11.5, 7.5) um is 2.99 x 3 um, not the declared 3 um square}}

test chk-2.12 {a dummy of the declared outline with a 0.5 um notch in one corner fails} {
    checked $cases lsf_capmim_case_notched
} {1 {error: lsf_capmim_case_notched: MIM unit at (21.5, 19.5) um covers 8.75 um2 of capm, not the 9 um2 of the declared square}}

test chk-2.11 {a missing unit side property fails} {
    checked $cases lsf_capmim_case_noside
} {1 {error: lsf_capmim_case_noside: property lsf_unit_side is missing}}

# Inputs that cannot be checked

test chk-3.1 {a missing layout fails} {
    checked $cases lsf_quad_case_missing
} [list 1 "error: lsf_quad_case_missing: layout $cases/lsf_quad_case_missing.mag is missing"]

test chk-3.2 {a garbled layout fails} {
    checked $cases lsf_quad_case_garbled
} [list 1 "error: lsf_quad_case_garbled: layout $cases/lsf_quad_case_garbled.mag is unreadable: line 15 'rect 200 x 100 100 180 200'"]

test chk-3.3 {a layout of another kit fails} {
    checked $cases lsf_quad_case_nokit
} [list 1 "error: lsf_quad_case_nokit: layout $cases/lsf_quad_case_nokit.mag is drawn for tech 'nokit', not sky130A"]

test chk-3.4 {a missing subcell fails} {
    lindex [checked $cases lsf_quad_case_orphan] 0
} 1

test chk-3.5 {a cell that carries no ring fails} {
    checked $built lsf_mosres_w0p42_l20_n1
} {1 {error: lsf_mosres_w0p42_l20_n1: carries no ring to check (not an lsf_quad_* cell, no property lsf_array_rows)}}

test chk-3.6 {an empty cell list fails} {
    lassign [check_layout $cases "  "] status lines
    list [expr {$status != 0}] $lines
} {1 {{error: LSF_CHECK_CELLS is not set (for example lsf_quad_w0p42_l20_n13)}}}

test chk-3.7 {a layout folder that does not exist fails} {
    lassign [check_layout [file join $scratch no_such_folder] lsf_quad_case_clean] status lines
    list [expr {$status != 0}] [regexp {^error: LSF_MAGDIR .* is not a folder$} [lindex $lines 0]]
} {1 1}

test chk-3.8 {one failing cell fails a run of clean ones} {
    lassign [check_layout $cases "lsf_quad_case_clean lsf_quad_case_gap lsf_capmim_case_clean"] status lines
    list [expr {$status != 0}] [llength [lsearch -all $lines ok:*]] [llength [lsearch -all $lines error:*]]
} {1 2 1}

# The quads and the array as built

test chk-4.0 {the capacitor array carries a complete dummy ring of full units} {
    checked $built lsf_capmim_c26_12_12_s28p7
} {0 {ok: lsf_capmim_c26_12_12_s28p7: dummy ring of 44 units complete around a 10 x 10 core}}

test chk-4.1 {the three quads carry closed guard rings} {
    lassign [check_layout $built "lsf_quad_w0p42_l20_n13 lsf_quad_w0p42_l20_n9 lsf_quad_w0p42_l20_n1"] status lines
    list $status [llength [lsearch -all -regexp $lines {^ok: lsf_quad_w0p42_l20_n\d+: p-tap and n-well guard rings closed}]]
} {0 3}

test chk-4.2 {the quad generator with its rings left out fails the checker} {
    set copy [file join $scratch no_guard_ring]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root layout] $copy
    exec patch -p1 -d $copy -i [file join $root tests faults no_guard_ring.patch]
    set env(LSF_GENERATOR) lsf_quad
    set env(LSF_PARAMS) {w 0.42 l 20 n 1}
    set env(LSF_OUTDIR) [file join $copy mag]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc [file join $copy layout make_cell.tcl] < /dev/null
    checked [file join $copy mag] lsf_quad_w0p42_l20_n1
} {1 {error: lsf_quad_w0p42_l20_n1: p-tap guard ring is missing
error: lsf_quad_w0p42_l20_n1: n-well guard ring is missing}}

# Ports of the quads in layout label order
proc mag_ports {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports {}
    foreach {- name number} [regexp -all -inline -line {^rlabel \S+ .* (\S+)\nport (\d+)} $text] {
        lappend ports [list $number $name]
    }
    return [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
}

test chk-4.3 {the 13-segment quad has the rail ports, then VDD and VSS} {
    mag_ports [file join $built lsf_quad_w0p42_l20_n13.mag]
} {INP INN OUTP OUTN GD GC W VDD VSS}

# Ring generator

test ring-1.1 {a width of 0 um is refused} {
    refused lsf_guardring {width 0 height 10} {error: .*width = 0 um is below}
} {1 1 0}

test ring-1.2 {a height off the grid is refused} {
    refused lsf_guardring {width 10 height 10.002} {error: .*height = 10\.002 um is off}
} {1 1 0}

test ring-1.3 {a missing height is refused} {
    refused lsf_guardring {width 10} {error: .*height' is missing}
} {1 1 0}

test ring-1.4 {a ring around a 10 x 10 um box is 14.22 um square with VDD and VSS ports} {
    set folder [file join $scratch ring]
    file delete -force $folder
    lassign [magic_cell lsf_guardring {width 10 height 10} $folder] status output
    set path [file join $folder lsf_guardring_w10_h10.mag]
    set handle [open $path]
    set unit [expr {[regexp -line {^magscale 1 2$} [read $handle]] ? 0.005 : 0.01}]
    close $handle
    set wells [mag_rects $path nwell]
    set left [tcl::mathfunc::min {*}[lmap rect $wells {lindex $rect 0}]]
    set right [tcl::mathfunc::max {*}[lmap rect $wells {lindex $rect 2}]]
    list $status [format %.3f [expr {($right - $left) * $unit}]] [mag_ports $path]
} {0 14.220 {VDD VSS}}

test ring-1.5 {the smallest box, one grid step square, is drawn} {
    set folder [file join $scratch ring_smallest]
    file delete -force $folder
    lassign [magic_cell lsf_guardring {width 0.005 height 0.005} $folder] status output
    list $status [file exists [file join $folder lsf_guardring_w0p005_h0p005.mag]]
} {0 1}

test ring-1.6 {a hexadecimal width is refused} {
    refused lsf_guardring {width 0x0A height 10} {error: .*width = '0x0A' is not a number in plain decimal form}
} {1 1 0}

cleanupTests
