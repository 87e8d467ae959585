# Common-centroid array of cap_mim_m3_1 units with a dummy ring

namespace eval lsf {
    # Array layout in um, each value with margin over the rules it meets.
    # Magic's full rules keep unrelated metal3 1.34 um from a capm (capm.11), the kit deck 0.5 um.
    variable capm_column_gap 1.6       ;# capm.11 + capm.3, so plates are capm.2b (1.2) apart
    variable capm_clearance 1.4        ;# capm.11
    variable capm_m4_bus_offset 0.5    ;# met4.2 from the contact strips of the row
    variable capm_m4_bus_width 0.8
    variable capm_m3_bus_width 0.6
    variable capm_bus_gap 0.4          ;# met3.2
    variable capm_tab_width 2.0        ;# also the top contact strip
    variable capm_rail_width 1.0
    variable capm_rail_gap 0.4         ;# met2.2
    variable capm_tie_via3 0.6         ;# capm.5, from the capm edge to the tie's via3
    variable capm_tie_rail 1.4         ;# from the capm edge to the VSS rail
}

proc lsf::capmim_check {generator given} {
    variable capm_width_min
    variable capm_side_max
    set values [lsf::parameters $generator $given {count units side}]

    foreach {name what} {count capacitors units units} {
        set value [dict get $values $name]
        lsf::check_number $generator $name $value -integer 1 \
            -min 2 -min_reason "minimum of 2 $what"
        if {int($value) % 2} {
            error "$generator: $name = $value is odd, and the array needs an even number of $what"
        }
        dict set values $name [expr {int($value)}]
    }

    lsf::check_number $generator side [dict get $values side] -unit um \
        -min $capm_width_min -min_reason "[lsf::name_number $capm_width_min] um MIM width (capm.1)" \
        -max $capm_side_max -max_reason "[lsf::name_number $capm_side_max] um largest unit of Magic's MIM generator"
    return $values
}

proc lsf::capmim_name {values} {
    dict with values {
        return "lsf_capmim_c${count}_u${units}_s[lsf::name_number $side]"
    }
}

proc lsf::capmim_capacitors {count} {
    if {$count == 6} {
        return {C1P C1N C2P C2N CFP CFN}
    }
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names CAP$index
    }
    return $names
}

# Every position of the array as {row column capacitor}, the ring holding DUMMY.
# Pair k fills core rows k and count-1-k, the second the point reflection of the first.

proc lsf::capmim_places {count units} {
    set capacitors [lsf::capmim_capacitors $count]
    set rows [expr {$count + 2}]
    set columns [expr {$units + 2}]
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set core_row [expr {$row - 1}]
            set core_column [expr {$column - 1}]
            if {$core_row < 0 || $core_row >= $count || $core_column < 0 || $core_column >= $units} {
                lappend places [list $row $column DUMMY]
                continue
            }
            set pair [expr {min($core_row, $count - 1 - $core_row)}]
            set lower [expr {$core_row < $count / 2}]
            set slot [expr {$lower ? $core_column : $units - 1 - $core_column}]
            set capacitor [lindex $capacitors [expr {2 * $pair + $slot % 2}]]
            lappend places [list $row $column $capacitor]
        }
    }
    return $places
}

# One unit: bottom plate, top plate, and a contact strip up the middle to metal4.
# The strip is kept narrow because Magic counts metal4 over metal3 inside the capm
# as wiring capacitance, which the top plate shields in silicon.

proc lsf::capmim_unit {x y side} {
    namespace upvar ::lsf capm_m3_enclosure plate capm_contact_inset inset capm_m4_enclosure m4_enclosure
    lsf::paint_box metal3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $side + $plate}] [expr {$y + $side + $plate}]
    lsf::paint_box mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    set left [expr {$x + [lsf::capmim_tab_offset $side]}]
    set right [expr {$left + [lsf::capmim_tab_width $side]}]
    lsf::paint_box metal4 [expr {$left - $m4_enclosure}] [expr {$y + $inset - $m4_enclosure}] \
        [expr {$right + $m4_enclosure}] [expr {$y + $side - $inset + $m4_enclosure}]
    lsf::paint_box mimcc $left [expr {$y + $inset}] $right [expr {$y + $side - $inset}]
}

# Box along a unit's side, from depth into the unit out to reach beyond its capm edge.
# Positions are across the side, distances away from it.

proc lsf::capmim_side_box {x y side direction across_low across_high depth reach} {
    set right [expr {$x + $side}]
    set top [expr {$y + $side}]
    switch -- $direction {
        north {return [list [expr {$x + $across_low}] [expr {$top - $depth}] [expr {$x + $across_high}] [expr {$top + $reach}]]}
        south {return [list [expr {$x + $across_low}] [expr {$y - $reach}] [expr {$x + $across_high}] [expr {$y + $depth}]]}
        east {return [list [expr {$right - $depth}] [expr {$y + $across_low}] [expr {$right + $reach}] [expr {$y + $across_high}]]}
        west {return [list [expr {$x - $reach}] [expr {$y + $across_low}] [expr {$x + $depth}] [expr {$y + $across_high}]]}
    }
    error "unknown direction $direction"
}

proc lsf::capmim_tab_width {side} {
    variable capm_tab_width
    variable capm_contact_inset
    return [expr {min($capm_tab_width, $side - 2 * $capm_contact_inset)}]
}

# Offset of the contact strip and the tabs from the unit's edge, the same on the grid for every unit

proc lsf::capmim_tab_offset {side} {
    return [lsf::grid_round [expr {($side - [lsf::capmim_tab_width $side]) / 2.0}]]
}

# A tab of one plate out to a bus at distance reach beyond the capm edge

proc lsf::capmim_tab {layer x y side direction reach} {
    variable capm_contact_inset
    variable capm_m4_enclosure
    set width [lsf::capmim_tab_width $side]
    set low [lsf::capmim_tab_offset $side]
    set high [expr {$low + $width}]
    if {$layer eq "metal4"} {
        set low [expr {$low - $capm_m4_enclosure}]
        set high [expr {$high + $capm_m4_enclosure}]
    }
    set depth [expr {$capm_contact_inset + $width}]
    lsf::paint_box $layer {*}[lsf::capmim_side_box $x $y $side $direction $low $high $depth $reach]
}

# Both plates of a dummy tied together and dropped on the VSS rail

proc lsf::capmim_tie {x y side direction} {
    namespace upvar ::lsf capm_tie_via3 via3_at capm_tie_rail rail_at \
        capm_rail_width rail_width via2_size via2_size via3_size via3_size
    set low [lsf::capmim_tab_offset $side]
    set high [expr {$low + [lsf::capmim_tab_width $side]}]
    set middle [lsf::grid_round [expr {($low + $high) / 2.0}]]
    set rail_far [expr {$rail_at + $rail_width}]

    lsf::paint_box metal3 {*}[lsf::capmim_side_box $x $y $side $direction $low $high 0 $rail_far]
    lsf::paint_box metal4 {*}[lsf::capmim_side_box $x $y $side $direction $low $high $middle [expr {$via3_at + $via3_size + 0.1}]]
    lsf::paint_box via3 {*}[lsf::capmim_side_box $x $y $side $direction \
        [expr {$middle - $via3_size / 2.0}] [expr {$middle + $via3_size / 2.0}] [expr {-$via3_at}] [expr {$via3_at + $via3_size}]]
    set via2_near [expr {$rail_at + ($rail_width - $via2_size) / 2.0}]
    lsf::paint_box via2 {*}[lsf::capmim_side_box $x $y $side $direction \
        [expr {$middle - $via2_size / 2.0}] [expr {$middle + $via2_size / 2.0}] [expr {-$via2_near}] [expr {$via2_near + $via2_size}]]
}

proc lsf_capmim {given folder} {
    set values [lsf::capmim_check lsf_capmim $given]
    set cell [lsf::capmim_name $values]
    set count [dict get $values count]
    set units [dict get $values units]
    set side [dict get $values side]
    namespace upvar ::lsf capm_column_gap column_gap capm_clearance clearance \
        capm_m4_bus_offset m4_offset capm_m4_bus_width m4_width capm_m3_bus_width m3_width \
        capm_bus_gap bus_gap capm_rail_width rail_width capm_rail_gap rail_gap capm_tie_rail rail_at \
        capm_m4_enclosure m4_enclosure via2_size via2_size via3_size via3_size

    # Pitch and outline
    set channel [expr {2 * ($clearance + $m3_width) + $bus_gap}]
    set pitch_x [lsf::grid_round [expr {$side + $column_gap}]]
    set pitch_y [lsf::grid_round [expr {$side + $channel}]]
    set rows [expr {$count + 2}]
    set columns [expr {$units + 2}]
    set array_right [expr {($columns - 1) * $pitch_x + $side}]
    set array_top [expr {($rows - 1) * $pitch_y + $side}]

    lsf::new_cell $cell $folder

    # Units and dummy ties
    set places [lsf::capmim_places $count $units]
    foreach place $places {
        lassign $place row column capacitor
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        lsf::capmim_unit $x $y $side
        if {$capacitor ne "DUMMY"} {
            continue
        }
        if {$row == 0} {
            lsf::capmim_tie $x $y $side south
        } elseif {$row == $rows - 1} {
            lsf::capmim_tie $x $y $side north
        } elseif {$column == 0} {
            lsf::capmim_tie $x $y $side west
        } else {
            lsf::capmim_tie $x $y $side east
        }
    }

    # Buses beside each core row, the metal4 one nearer the row.
    # A lower row takes P's top plate and N's bottom plate north, an upper row south.
    set capacitors [lsf::capmim_capacitors $count]
    set m3_reach [expr {$clearance + $m3_width}]
    set m4_reach [expr {$m4_offset + $m4_width}]
    set buses {}
    foreach place $places {
        lassign $place row column capacitor
        if {$capacitor eq "DUMMY"} {
            continue
        }
        set core_row [expr {$row - 1}]
        set index [lsearch -exact $capacitors $capacitor]
        set positive [expr {$index % 2 == 0}]
        set lower [expr {$core_row < $count / 2}]
        set top_side [expr {$positive == $lower ? "north" : "south"}]
        set bottom_side [expr {$top_side eq "north" ? "south" : "north"}]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        lsf::capmim_tab metal4 $x $y $side $top_side $m4_reach
        lsf::capmim_tab metal3 $x $y $side $bottom_side $m3_reach
        set tab_left [expr {$x + [lsf::capmim_tab_offset $side]}]
        foreach {net layer direction left} [list ${capacitor}_TOP metal4 $top_side [expr {$tab_left - $m4_enclosure}] \
                ${capacitor}_BOT metal3 $bottom_side $tab_left] {
            set key [list $net $row $direction $layer]
            if {![dict exists $buses $key] || $left < [dict get $buses $key]} {
                dict set buses $key $left
            }
        }
    }

    # Rails east of the array, VSS first, then bottom plates, then top plates
    set vss_left [expr {$array_right + $rail_at}]
    set rail_pitch [expr {$rail_width + $rail_gap}]
    set rail_x {}
    set next [expr {$vss_left + $rail_pitch}]
    foreach plate {BOT TOP} {
        foreach capacitor $capacitors {
            dict set rail_x ${capacitor}_$plate $next
            set next [expr {$next + $rail_pitch}]
        }
    }

    # Buses out to their rails, with vias down to metal2
    set rail_span {}
    dict for {key bus_left} $buses {
        lassign $key net row direction layer
        set y [expr {$row * $pitch_y}]
        if {$layer eq "metal4"} {
            set near $m4_offset
            set width $m4_width
        } else {
            set near $clearance
            set width $m3_width
        }
        if {$direction eq "north"} {
            set bottom [expr {$y + $side + $near}]
        } else {
            set bottom [expr {$y - $near - $width}]
        }
        set top [expr {$bottom + $width}]
        set centre [expr {($bottom + $top) / 2.0}]
        set rail_left [dict get $rail_x $net]
        set rail_right [expr {$rail_left + $rail_width}]
        set rail_middle [expr {$rail_left + $rail_width / 2.0}]
        lsf::paint_box $layer $bus_left $bottom $rail_right $top
        if {$layer eq "metal4"} {
            # Via3 on the bus, via2 beside it on a metal3 landing that meets met3.6
            set half3 [expr {$via3_size / 2.0}]
            set half2 [expr {$via2_size / 2.0}]
            set via2_centre [expr {$centre - 0.5}]
            set low [expr {$via2_centre - $half2 - 0.06}]
            set high [expr {$centre + $half3 + 0.06}]
            lsf::paint_box metal3 [expr {$rail_middle - 0.3}] $low [expr {$rail_middle + 0.3}] $high
            lsf::paint_box via3 [expr {$rail_middle - $half3}] [expr {$centre - $half3}] \
                [expr {$rail_middle + $half3}] [expr {$centre + $half3}]
            lsf::paint_box via2 [expr {$rail_middle - $half2}] [expr {$via2_centre - $half2}] \
                [expr {$rail_middle + $half2}] [expr {$via2_centre + $half2}]
        } else {
            set half2 [expr {$via2_size / 2.0}]
            lsf::paint_box via2 [expr {$rail_middle - $half2}] [expr {$centre - $half2}] \
                [expr {$rail_middle + $half2}] [expr {$centre + $half2}]
            set low $bottom
            set high $top
        }
        if {[dict exists $rail_span $net]} {
            lassign [dict get $rail_span $net] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set rail_span $net [list $low $high]
    }

    # Metal2 rails and ports
    set number 0
    foreach capacitor $capacitors {
        foreach plate {BOT TOP} {
            set net ${capacitor}_$plate
            incr number
            lassign [dict get $rail_span $net] low high
            set left [dict get $rail_x $net]
            set rail [list $left $low [expr {$left + $rail_width}] $high]
            lsf::paint_box metal2 {*}$rail
            lsf::label_port $net $number metal2 {*}$rail
        }
    }

    # VSS ring under the ties
    set west [expr {-$rail_at - $rail_width}]
    set south [expr {-$rail_at - $rail_width}]
    set east [expr {$vss_left + $rail_width}]
    set north [expr {$array_top + $rail_at + $rail_width}]
    lsf::paint_box metal2 $west $south $east [expr {$south + $rail_width}]
    lsf::paint_box metal2 $west [expr {$north - $rail_width}] $east $north
    lsf::paint_box metal2 $west $south [expr {$west + $rail_width}] $north
    lsf::paint_box metal2 $vss_left $south $east $north
    incr number
    lsf::label_port VSS $number metal2 $west $south $east [expr {$south + $rail_width}]

    # Array shape for the layout checker
    property lsf_array_rows $rows
    property lsf_array_columns $columns
    property lsf_unit_pitch_x [expr {double($pitch_x)}]
    property lsf_unit_pitch_y [expr {double($pitch_y)}]
    property lsf_unit_side [expr {double($side)}]

    lsf::save_cell $cell $folder
    return [dict create cell $cell pitch_x $pitch_x pitch_y $pitch_y rows $rows columns $columns]
}
