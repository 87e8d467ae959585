# Series pfet_01v8_lvt resistor on one diffusion strip

# Rows from the bottom of the cell up to the strip, which the width does not move

proc lsf::mosres_rows {} {
    namespace upvar ::lsf licon_size contact diff_contact_enclosure enclosure \
        diff_space diff_space nwell_enclose_ntap well_ntap
    set tap_bottom $well_ntap
    set tap_contact_bottom [expr {$tap_bottom + $enclosure}]
    set tap_contact_top [expr {$tap_contact_bottom + $contact}]
    set tap_top [expr {$tap_contact_top + $enclosure}]
    return [dict create tap_bottom $tap_bottom tap_contact_bottom $tap_contact_bottom \
        tap_contact_top $tap_contact_top tap_top $tap_top strip_bottom [expr {$tap_top + $diff_space}]]
}

# The n-tap is below the strip only, so LU.3 bounds the width

proc lsf::mosres_width_max {} {
    variable latchup_reach
    set rows [lsf::mosres_rows]
    dict with rows {
        set centre [expr {($tap_contact_bottom + $tap_contact_top) / 2.0}]
        return [lsf::grid_round [expr {$latchup_reach - ($strip_bottom - $centre)}]]
    }
}

proc lsf::mosres_check {generator given} {
    set values [lsf::parameters $generator $given {w l n}]

    set width_max [lsf::mosres_width_max]
    lsf::check_number $generator W [dict get $values w] -unit um \
        -min $lsf::lvt_width_min -min_reason "$lsf::lvt_width_min um narrowest model bin" \
        -max $width_max -max_reason "[format %g $width_max] um widest strip within [format %g $lsf::latchup_reach] um of its n-tap contacts (LU.3)"
    lsf::check_number $generator L [dict get $values l] -unit um \
        -min $lsf::lvt_length_min -min_reason "$lsf::lvt_length_min um shortest lvt gate (poly.1b)" \
        -max $lsf::lvt_length_max -max_reason "[lsf::name_number $lsf::lvt_length_max] um longest model bin"
    lsf::check_number $generator N [dict get $values n] -integer 1 \
        -min 1 -min_reason "minimum of 1 segment"
    return $values
}

proc lsf::mosres_name {values} {
    dict with values {
        return "lsf_mosres_w[lsf::name_number $w]_l[lsf::name_number $l]_n$n"
    }
}

# Draws the cell, saves it into folder and returns its outline and port pads

proc lsf_mosres {given folder} {
    set values [lsf::mosres_check lsf_mosres $given]
    set cell [lsf::mosres_name $values]
    set width [dict get $values w]
    set length [dict get $values l]
    set count [dict get $values n]

    namespace upvar ::lsf \
        licon_size contact diff_contact_enclosure diff_enclosure \
        tap_contact_enclosure tap_enclosure \
        licon_gate_space gate_space diff_extension extension \
        poly_space poly_space poly_endcap endcap \
        poly_contact_enclosure poly_enclosure poly_contact_one_way poly_one_way \
        poly_contact_pdiff_space pc_pdiff_space \
        li_contact_enclosure li_enclosure li_space li_space \
        mcon_size mcon_size mcon_space mcon_space \
        nwell_enclose_pdiff well_pdiff

    lsf::new_cell $cell $folder

    # Strip along x
    set strip_left $well_pdiff
    set first_gate [expr {$strip_left + max($diff_enclosure + $contact + $gate_space, $extension)}]
    set gate_gap [expr {max($poly_space, $extension)}]
    set last_gate_end [expr {$first_gate + $count * $length + ($count - 1) * $gate_gap}]
    set strip_right [expr {$last_gate_end + $first_gate - $strip_left}]
    set cell_right [expr {$strip_right + $well_pdiff}]

    # Rows along y
    set rows [lsf::mosres_rows]
    dict with rows {}
    set strip_top [expr {$strip_bottom + $width}]
    set contact_bottom [expr {$strip_bottom + $diff_enclosure}]
    set contact_top [expr {$strip_top - $diff_enclosure}]
    set end_li_top [expr {$contact_top + $li_enclosure}]
    set gate_contact_bottom [expr {max($strip_top + $pc_pdiff_space, $end_li_top + $li_space + $li_enclosure)}]
    set gate_contact_top [expr {$gate_contact_bottom + $contact}]
    set comb_bottom [expr {$gate_contact_bottom - $poly_enclosure}]
    set comb_top [expr {$gate_contact_top + $poly_enclosure}]
    set cell_top [expr {$gate_contact_top + $li_enclosure}]

    # Diffusion strip
    lsf::paint_box pdiff $strip_left $strip_bottom $strip_right $strip_top

    # Gates and comb
    for {set segment 0} {$segment < $count} {incr segment} {
        set left [expr {$first_gate + $segment * ($length + $gate_gap)}]
        set right [expr {$left + $length}]
        lsf::paint_box poly $left [expr {$strip_bottom - $endcap}] $right $comb_top
        lsf::paint_box pfetlvt $left $strip_bottom $right $strip_top
    }
    lsf::paint_box poly $first_gate $comb_bottom $last_gate_end $comb_top

    # End contacts
    set a_left [expr {$strip_left + $diff_enclosure}]
    set a_pad [lsf::contact_stack pdc $a_left $contact_bottom [expr {$a_left + $contact}] $contact_top]
    set b_right [expr {$strip_right - $diff_enclosure}]
    set b_pad [lsf::contact_stack pdc [expr {$b_right - $contact}] $contact_bottom $b_right $contact_top]

    # Gate contact
    set g_left [expr {$first_gate + $poly_one_way}]
    set g_pad [lsf::contact_stack pc $g_left $gate_contact_bottom [expr {$g_left + $contact}] $gate_contact_top all all]

    # The tap runs the whole strip, because LU.3 wants every p+ diffusion within 15 um of an n-tap
    set tap_contact_left [expr {$strip_left + $tap_enclosure}]
    set tap_contact_right [expr {$strip_right - $tap_enclosure}]
    lsf::paint_box nsd $strip_left $tap_bottom $strip_right $tap_top
    lsf::paint_box nsc $tap_contact_left $tap_contact_bottom $tap_contact_right $tap_contact_top
    lsf::paint_box li [expr {$tap_contact_left - $li_enclosure}] $tap_contact_bottom \
        [expr {$tap_contact_right + $li_enclosure}] $tap_contact_top

    # Two mcons give the well pad the metal1 area (met1.6)
    set w_right $tap_contact_right
    set w_left [expr {$w_right - 2 * $mcon_size - $mcon_space}]
    lsf::paint_box mcon $w_left $tap_contact_bottom $w_right $tap_contact_top
    set w_pad [lsf::metal1_around $w_left $tap_contact_bottom $w_right $tap_contact_top horizontal]

    # N-well over the whole cell
    lsf::paint_box nwell 0 0 $cell_right $cell_top

    # Ports
    lsf::label_port A 1 metal1 {*}$a_pad
    lsf::label_port B 2 metal1 {*}$b_pad
    lsf::label_port G 3 metal1 {*}$g_pad
    lsf::label_port W 4 metal1 {*}$w_pad

    lsf::save_cell $cell $folder
    return [dict create cell $cell width [lsf::grid_round $cell_right] height [lsf::grid_round $cell_top] \
        A $a_pad B $b_pad G $g_pad W $w_pad]
}
