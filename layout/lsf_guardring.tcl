# P-tap ring on VSS inside an n-well ring on VDD

# Tap bar: a contact row enclosed on every side as an isolated tap (licon.7)
proc lsf::ring_tap_width {} {
    return [lsf::grid_round [expr {$lsf::licon_size + 2 * $lsf::tap_contact_enclosure}]]
}

# Distances from the box outwards: p-tap inner edge, p-tap outer edge, n-well inner and outer edges
proc lsf::ring_offsets {} {
    namespace upvar ::lsf diff_space diff_space ring_tap_nwell_space tap_nwell_space \
        ring_nwell_space nwell_space ring_nwell_width nwell_width nwell_enclose_ntap ntap_enclosure
    set tap [lsf::ring_tap_width]

    # The box may hold diffusion, or n-well of another net, right at its edge.
    # The diffusion spacing keeps the tap clear of both (difftap.3 > difftap.11).
    set ptap_inner $diff_space
    set ptap_outer [expr {$ptap_inner + $tap}]
    set nwell_inner [expr {max($ptap_outer + $tap_nwell_space, $nwell_space)}]
    set nwell_outer [expr {$nwell_inner + max($nwell_width, $tap + 2 * $ntap_enclosure)}]
    return [lmap value [list $ptap_inner $ptap_outer $nwell_inner $nwell_outer] {lsf::grid_round $value}]
}

proc lsf::guardring_width {} {
    return [lindex [lsf::ring_offsets] end]
}

# One closed tap ring with its contacts up to metal1, between an inner and an outer box
proc lsf::tap_ring {tap contact x0 y0 x1 y1} {
    namespace upvar ::lsf tap_contact_enclosure enclosure
    set width [lsf::ring_tap_width]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]

    foreach side $sides {
        lsf::paint_box $tap {*}$side
        lsf::paint_box li {*}$side
        lsf::paint_box metal1 {*}$side
    }

    # Contact rows stop short of the corners, so that the rows of two sides never touch
    set horizontal_left [expr {$x0 + $enclosure}]
    set horizontal_right [expr {$x1 - $enclosure}]
    set vertical_bottom [expr {$y0 + $width + $enclosure}]
    set vertical_top [expr {$y1 - $width - $enclosure}]
    set rows [list \
        [list $horizontal_left [expr {$y0 + $enclosure}] $horizontal_right [expr {$y0 + $width - $enclosure}]] \
        [list $horizontal_left [expr {$y1 - $width + $enclosure}] $horizontal_right [expr {$y1 - $enclosure}]]]
    if {$vertical_top - $vertical_bottom >= $lsf::licon_size - 1e-9} {
        lappend rows \
            [list [expr {$x0 + $enclosure}] $vertical_bottom [expr {$x0 + $width - $enclosure}] $vertical_top] \
            [list [expr {$x1 - $width + $enclosure}] $vertical_bottom [expr {$x1 - $enclosure}] $vertical_top]
    }
    foreach row $rows {
        lsf::paint_box $contact {*}$row
        lsf::paint_box mcon {*}$row
    }

    return [lindex $sides 0]
}

# Draws both rings around a box of the edit cell (um) and returns the outer box.
# Ports gives the port numbers of VDD and VSS; without them the rings carry plain labels.
proc lsf::guardring {cell x0 y0 x1 y1 {ports {}}} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value] || ![lsf::on_grid $value]} {
            error "guard ring of $cell: box corner '$value' is not a number on the $lsf::grid um grid"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "guard ring of $cell: box $x0 $y0 $x1 $y1 is empty"
    }
    set edit [file tail [cellname list self]]
    if {$edit ne $cell} {
        error "guard ring of $cell: the edit cell is $edit"
    }
    if {[llength $ports] ni {0 2}} {
        error "guard ring of $cell: ports '$ports' are not the numbers of VDD and VSS"
    }

    lassign [lsf::ring_offsets] ptap_inner ptap_outer nwell_inner nwell_outer
    set tap [lsf::ring_tap_width]
    set ntap_inset [expr {($nwell_outer - $nwell_inner - $tap) / 2.0}]

    # P-tap ring on VSS
    set vss_pad [lsf::tap_ring psd psc \
        [expr {$x0 - $ptap_outer}] [expr {$y0 - $ptap_outer}] [expr {$x1 + $ptap_outer}] [expr {$y1 + $ptap_outer}]]

    # N-well ring on VDD
    set outer [list [expr {$x0 - $nwell_outer}] [expr {$y0 - $nwell_outer}] [expr {$x1 + $nwell_outer}] [expr {$y1 + $nwell_outer}]]
    lassign $outer left bottom right top
    set well [expr {$nwell_outer - $nwell_inner}]
    lsf::paint_box nwell $left $bottom $right [expr {$bottom + $well}]
    lsf::paint_box nwell $left [expr {$top - $well}] $right $top
    lsf::paint_box nwell $left $bottom [expr {$left + $well}] $top
    lsf::paint_box nwell [expr {$right - $well}] $bottom $right $top
    set vdd_pad [lsf::tap_ring nsd nsc \
        [expr {$left + $ntap_inset}] [expr {$bottom + $ntap_inset}] [expr {$right - $ntap_inset}] [expr {$top - $ntap_inset}]]

    # Labels
    if {[llength $ports]} {
        lassign $ports vdd_number vss_number
        lsf::label_port VDD $vdd_number metal1 {*}$vdd_pad
        lsf::label_port VSS $vss_number metal1 {*}$vss_pad
    } else {
        lsf::set_box {*}$vdd_pad
        label VDD c metal1
        lsf::set_box {*}$vss_pad
        label VSS c metal1
    }

    return [lmap value $outer {lsf::grid_round $value}]
}

proc lsf::guardring_check {generator given} {
    set values [lsf::parameters $generator $given {width height}]
    foreach name {width height} {
        lsf::check_number $generator $name [dict get $values $name] -unit um \
            -min $lsf::grid -min_reason "$lsf::grid um grid step"
    }
    return $values
}

# Both rings around an empty box, as a cell of their own
proc lsf_guardring {given folder} {
    set values [lsf::guardring_check lsf_guardring $given]
    set width [dict get $values width]
    set height [dict get $values height]
    set cell "lsf_guardring_w[lsf::name_number $width]_h[lsf::name_number $height]"

    lsf::new_cell $cell $folder
    set margin [lsf::guardring_width]
    set outer [lsf::guardring $cell $margin $margin [expr {$margin + $width}] [expr {$margin + $height}] {1 2}]

    lsf::save_cell $cell $folder
    lassign $outer left bottom right top
    return [dict create cell $cell width [lsf::grid_round [expr {$right - $left}]] \
        height [lsf::grid_round [expr {$top - $bottom}]]]
}
