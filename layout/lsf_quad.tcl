# Common-centroid quad of four equal lsf_mosres strips

source [file join [file dirname [file normalize [info script]]] lsf_mosres.tcl]
source [file join [file dirname [file normalize [info script]]] lsf_guardring.tcl]

namespace eval lsf {
    # Strips from the bottom, with their A, B and G nets
    variable quad_strips {
        XDP INP OUTP GD
        XCP INN OUTP GC
        XCN INP OUTN GC
        XDN INN OUTN GD
    }

    # Metal2 rails, nearest the strips first
    variable quad_left_rails {INP INN GD GC}
    variable quad_right_rails {OUTP OUTN W}
    variable quad_ports {INP INN OUTP OUTN GD GC W}
}

proc lsf::quad_name {values} {
    dict with values {
        return "lsf_quad_w[lsf::name_number $w]_l[lsf::name_number $l]_n$n"
    }
}

proc lsf_quad {given folder} {
    set values [lsf::mosres_check lsf_quad $given]
    set cell [lsf::quad_name $values]
    namespace upvar ::lsf quad_strips strips quad_left_rails left_rails \
        quad_right_rails right_rails quad_ports ports \
        via1_size via1_size via1_metal_enclosure via_enclosure m2_space m2_space

    set unit [lsf_mosres $values $folder]
    set unit_cell [dict get $unit cell]
    set unit_width [dict get $unit width]
    set unit_height [dict get $unit height]

    # Strips and rails sit inside the guard rings
    set margin [lsf::guardring_width]

    # Rail pitch leaves a via landing and the metal2 spacing (met2.2) with margin
    set rail_width [expr {$via1_size + 2 * $via_enclosure}]
    set rail_pitch [lsf::grid_round [expr {$rail_width + 2 * $m2_space}]]
    set strips_left [lsf::grid_round [expr {$margin + [llength $left_rails] * $rail_pitch + $rail_width / 2.0}]]
    set strips_right [expr {$strips_left + $unit_width}]

    set rail_x {}
    set index 0
    foreach net $left_rails {
        incr index
        dict set rail_x $net [expr {$strips_left - $index * $rail_pitch}]
    }
    set index 0
    foreach net $right_rails {
        incr index
        dict set rail_x $net [expr {$strips_right + $index * $rail_pitch}]
    }

    lsf::new_cell $cell $folder
    addpath $folder

    # Strips, stacked with abutting wells
    set row 0
    set taps {}
    foreach {instance a_net b_net g_net} $strips {
        set y [expr {$margin + $row * $unit_height}]
        lsf::set_box $strips_left $y $strips_left $y
        getcell $unit_cell
        identify $instance

        # Metal1 stubs out to the rails
        foreach {pin net side} [list A $a_net left G $g_net left B $b_net right W W right] {
            lassign [dict get $unit $pin] x0 y0 x1 y1
            set bottom [expr {$y + $y0}]
            set top [expr {$y + $y1}]
            set centre [expr {($bottom + $top) / 2.0}]
            set rail [dict get $rail_x $net]
            if {$side eq "left"} {
                lsf::paint_box metal1 $rail $bottom [expr {$strips_left + $x1}] $top
            } else {
                lsf::paint_box metal1 [expr {$strips_left + $x0}] $bottom $rail $top
            }
            lsf::via1 $rail $centre
            dict lappend taps $net $centre
        }
        incr row
    }

    # Metal2 rails and ports
    set half [expr {$rail_width / 2.0}]
    set number 0
    foreach net $ports {
        incr number
        set centres [lsort -real [dict get $taps $net]]
        set x [dict get $rail_x $net]
        set rail [list [expr {$x - $half}] [expr {[lindex $centres 0] - $half}] \
            [expr {$x + $half}] [expr {[lindex $centres end] + $half}]]
        lsf::paint_box metal2 {*}$rail
        lsf::label_port $net $number metal2 {*}$rail
    }

    # Guard rings around strips and rails, with VDD and VSS numbered after the rails
    set core_right [expr {[dict get $rail_x W] + $half}]
    set core_top [expr {$margin + 4 * $unit_height}]
    set ring_numbers [list [expr {$number + 1}] [expr {$number + 2}]]
    lassign [lsf::guardring $cell $margin $margin $core_right $core_top $ring_numbers] - - right top

    lsf::save_cell $cell $folder
    return [dict create cell $cell width [lsf::grid_round $right] height [lsf::grid_round $top]]
}
