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
    variable capm_tie_rail 1.4         ;# from the capm edge to the first rail

    # Planner limits: plans scored for one core shape, and the core's longer side over its shorter
    variable capm_plan_limit 100000
    variable capm_aspect_max 2.0
}

proc lsf::capmim_check {generator given} {
    variable capm_width_min
    variable capm_side_max
    set values [lsf::parameters $generator $given {units side}]

    set given_units [dict get $values units]
    if {[catch {llength $given_units} length] || $length == 0} {
        error "$generator: units = '$given_units' is not a list of unit counts, one for each capacitor pair"
    }
    set units {}
    foreach value $given_units {
        lsf::check_number $generator units $value -integer 1 -min 2 -min_reason "minimum of 2 units"
        if {int($value) % 2} {
            error "$generator: units = $value is odd, and every capacitor needs an even number of units"
        }
        lappend units [expr {int($value)}]
    }
    dict set values units $units

    lsf::check_number $generator side [dict get $values side] -unit um \
        -min $capm_width_min -min_reason "[lsf::name_number $capm_width_min] um MIM width (capm.1)" \
        -max $capm_side_max -max_reason "[lsf::name_number $capm_side_max] um largest unit of Magic's MIM generator"
    return $values
}

proc lsf::capmim_name {values} {
    dict with values {
        return "lsf_capmim_c[join $units _]_s[lsf::name_number $side]"
    }
}

proc lsf::capmim_pairs {count} {
    if {$count == 3} {
        return {C1 C2 CF}
    }
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names CAP$index
    }
    return $names
}

proc lsf::capmim_capacitors {pairs} {
    set names {}
    foreach pair $pairs {
        lappend names ${pair}P ${pair}N
    }
    return $names
}

# Unit pitch across and up: the column gap, and the channel of two bus pairs between rows

proc lsf::capmim_pitches {side} {
    namespace upvar ::lsf capm_column_gap column_gap capm_clearance clearance \
        capm_m3_bus_width m3_width capm_bus_gap bus_gap
    set channel [expr {2 * ($clearance + $m3_width) + $bus_gap}]
    return [list [lsf::grid_round [expr {$side + $column_gap}]] [lsf::grid_round [expr {$side + $channel}]]]
}

# Core shapes of an even number of rows and of columns, squarest first

proc lsf::capmim_shapes {total pitch_x pitch_y} {
    set shapes {}
    for {set rows 2} {2 * $rows <= $total} {incr rows 2} {
        set columns [expr {$total / $rows}]
        if {$rows * $columns != $total || $columns % 2} {
            continue
        }
        lappend shapes [list [expr {abs(log($rows * $pitch_y / ($columns * $pitch_x)))}] $rows $columns]
    }
    return [lmap shape [lsort -real -index 0 $shapes] {lrange $shape 1 2}]
}

proc lsf::combinations {items size} {
    if {$size == 0} {
        return [list {}]
    }
    if {[llength $items] < $size} {
        return {}
    }
    set rest [lrange $items 1 end]
    set found [lmap tail [lsf::combinations $rest [expr {$size - 1}]] {linsert $tail 0 [lindex $items 0]}]
    return [concat $found [lsf::combinations $rest $size]]
}

# Ways to give each row's remainder to one pair so that every pair gets exactly its need.
# A row with nothing left gets -1.

proc lsf::capmim_fills {remainders needs} {
    if {![llength $remainders]} {
        foreach need $needs {
            if {$need} {
                return {}
            }
        }
        return [list {}]
    }
    set remainder [lindex $remainders 0]
    set rest [lrange $remainders 1 end]
    if {$remainder == 0} {
        return [lmap tail [lsf::capmim_fills $rest $needs] {linsert $tail 0 -1}]
    }
    set fills {}
    for {set pair 0} {$pair < [llength $needs]} {incr pair} {
        set need [lindex $needs $pair]
        if {$need < $remainder} {
            continue
        }
        foreach tail [lsf::capmim_fills $rest [lreplace $needs $pair $pair [expr {$need - $remainder}]]] {
            lappend fills [linsert $tail 0 $pair]
        }
    }
    return $fills
}

# Plans of the lower half of the core, each a list of rows of segments {pair length} from west to east.
# The first pair takes an even share of every row, on alternate sides, and one other pair fills
# the rest of the row, so no row has more than two segments.

proc lsf::capmim_spread_plans {units half columns} {
    variable capm_plan_limit
    set first [lindex $units 0]
    set others [lrange $units 1 end]
    set base [expr {2 * ($first / (2 * $half))}]
    set raised [expr {($first - $base * $half) / 2}]
    if {$base + ($raised ? 2 : 0) > $columns} {
        return {}
    }

    set ways 1.0
    for {set index 0} {$index < $raised} {incr index} {
        set ways [expr {$ways * ($half - $index) / ($index + 1)}]
    }
    set ways [expr {2 * $ways * max(1, [llength $others]) ** $half}]
    if {$ways > $capm_plan_limit} {
        error "units [join $units { }] leave [format %.0f $ways] plans to score, more than the $capm_plan_limit the generator tries"
    }

    set rows {}
    for {set row 0} {$row < $half} {incr row} {
        lappend rows $row
    }
    set plans {}
    foreach larger [lsf::combinations $rows $raised] {
        set shares [lmap row $rows {expr {$row in $larger ? $base + 2 : $base}}]
        set remainders [lmap share $shares {expr {$columns - $share}}]
        foreach fill [lsf::capmim_fills $remainders $others] {
            foreach start {0 1} {
                set plan {}
                foreach row $rows share $shares remainder $remainders other $fill {
                    if {$remainder == 0} {
                        lappend plan [list [list 0 $share]]
                    } elseif {$share == 0} {
                        lappend plan [list [list [expr {$other + 1}] $remainder]]
                    } elseif {($row + $start) % 2 == 0} {
                        lappend plan [list [list 0 $share] [list [expr {$other + 1}] $remainder]]
                    } else {
                        lappend plan [list [list [expr {$other + 1}] $remainder] [list 0 $share]]
                    }
                }
                lappend plans $plan
            }
        }
    }
    return $plans
}

# Whole rows of one pair each, when every count is a multiple of the row

proc lsf::capmim_row_plans {units columns} {
    set plan {}
    set pair 0
    foreach count $units {
        if {$count % $columns} {
            return {}
        }
        for {set row 0} {$row < $count / $columns} {incr row} {
            lappend plan [list [list $pair $columns]]
        }
        incr pair
    }
    return [list $plan]
}

# Units of the lower half as {row column pair polarity}. P and N alternate along a segment, P first.

proc lsf::capmim_plan_units {plan} {
    set units {}
    set row 0
    foreach segments $plan {
        set column 0
        foreach segment $segments {
            lassign $segment pair length
            for {set index 0} {$index < $length} {incr index} {
                lappend units [list $row $column $pair [expr {$index % 2 ? "N" : "P"}]]
                incr column
            }
        }
        incr row
    }
    return $units
}

# How far the capacitors' second moments about the centre stray from the core's own.
# Equal moments make a quadratic gradient move every capacitor alike.
# The upper half is the lower one point-reflected, which keeps every moment, so the lower half is enough.

proc lsf::capmim_plan_score {plan rows columns pitch_x pitch_y} {
    set middle_x [expr {($columns - 1) / 2.0}]
    set middle_y [expr {($rows - 1) / 2.0}]
    set sums {}
    set core {0.0 0.0 0}
    foreach unit [lsf::capmim_plan_units $plan] {
        lassign $unit row column pair polarity
        set x [expr {($column - $middle_x) * $pitch_x}]
        set y [expr {($row - $middle_y) * $pitch_y}]
        set key $pair$polarity
        if {![dict exists $sums $key]} {
            dict set sums $key {0.0 0.0 0.0 0}
        }
        lassign [dict get $sums $key] xx yy xy count
        dict set sums $key [list [expr {$xx + $x * $x}] [expr {$yy + $y * $y}] [expr {$xy + $x * $y}] [expr {$count + 1}]]
        lassign $core core_xx core_yy core_count
        set core [list [expr {$core_xx + $x * $x}] [expr {$core_yy + $y * $y}] [expr {$core_count + 1}]]
    }
    lassign $core core_xx core_yy core_count
    set mean_xx [expr {$core_xx / $core_count}]
    set mean_yy [expr {$core_yy / $core_count}]
    set score 0.0
    dict for {key sum} $sums {
        lassign $sum xx yy xy count
        set score [expr {$score + ($xx / $count - $mean_xx) ** 2 + ($yy / $count - $mean_yy) ** 2 + ($xy / $count) ** 2}]
    }
    return $score
}

# Plan of least score, the first of equal ones

proc lsf::capmim_best {plans rows columns pitch_x pitch_y} {
    set best ""
    foreach plan $plans {
        set score [lsf::capmim_plan_score $plan $rows $columns $pitch_x $pitch_y]
        if {$best eq "" || $score < $best_score - 1e-6} {
            set best $plan
            set best_score $score
        }
    }
    return $best
}

# Core shape and plan: the squarest shape that has a plan, and its best plan

proc lsf::capmim_layout {units pitch_x pitch_y} {
    variable capm_aspect_max
    set total 0
    foreach count $units {
        incr total [expr {2 * $count}]
    }
    foreach shape [lsf::capmim_shapes $total $pitch_x $pitch_y] {
        lassign $shape rows columns
        set height [expr {$rows * $pitch_y}]
        set width [expr {$columns * $pitch_x}]
        if {max($height, $width) > $capm_aspect_max * min($height, $width)} {
            break
        }
        set plans [lsf::capmim_spread_plans $units [expr {$rows / 2}] $columns]
        if {![llength $plans]} {
            set plans [lsf::capmim_row_plans $units $columns]
        }
        set best [lsf::capmim_best $plans $rows $columns $pitch_x $pitch_y]
        if {$best ne ""} {
            return [list $rows $columns $best]
        }
    }
    error "units [join $units { }] have no arrangement of at most two segments a row\
        in a core within [lsf::name_number $capm_aspect_max]:1"
}

# Every position of the array as {row column capacitor route}, the ring holding DUMMY.
# The upper half of the core is the lower half point-reflected, so every capacitor has its
# centroid at the centre. A row of two segments routes its west one west and its east one east,
# and a row of one segment routes east.

proc lsf::capmim_places {plan pairs rows columns} {
    set core {}
    set row 0
    foreach segments $plan {
        set column 0
        set index 0
        foreach segment $segments {
            lassign $segment pair length
            set route east
            set mirror east
            if {[llength $segments] > 1} {
                set route [expr {$index == 0 ? "west" : "east"}]
                set mirror [expr {$index == 0 ? "east" : "west"}]
            }
            for {set step 0} {$step < $length} {incr step} {
                set capacitor [lindex $pairs $pair][expr {$step % 2 ? "N" : "P"}]
                dict set core $row,$column [list $capacitor $route]
                dict set core [expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}] [list $capacitor $mirror]
                incr column
            }
            incr index
        }
        incr row
    }

    set places {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set key [expr {$row - 1}],[expr {$column - 1}]
            if {[dict exists $core $key]} {
                lappend places [list $row $column {*}[dict get $core $key]]
            } else {
                lappend places [list $row $column DUMMY ""]
            }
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

# Both plates of a dummy tied together and dropped on the VSS ring, rail_at beyond the capm edge

proc lsf::capmim_tie {x y side direction rail_at} {
    namespace upvar ::lsf capm_tie_via3 via3_at \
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
    set units [dict get $values units]
    set side [dict get $values side]
    namespace upvar ::lsf capm_clearance clearance \
        capm_m4_bus_offset m4_offset capm_m4_bus_width m4_width capm_m3_bus_width m3_width \
        capm_rail_width rail_width capm_rail_gap rail_gap capm_tie_rail rail_at \
        capm_m4_enclosure m4_enclosure via2_size via2_size via3_size via3_size

    # Pitch, core and outline
    lassign [lsf::capmim_pitches $side] pitch_x pitch_y
    if {[catch {lsf::capmim_layout $units $pitch_x $pitch_y} layout]} {
        error "lsf_capmim: $layout"
    }
    lassign $layout core_rows core_columns plan
    set rows [expr {$core_rows + 2}]
    set columns [expr {$core_columns + 2}]
    set array_right [expr {($columns - 1) * $pitch_x + $side}]
    set array_top [expr {($rows - 1) * $pitch_y + $side}]
    set pairs [lsf::capmim_pairs [llength $units]]
    set capacitors [lsf::capmim_capacitors $pairs]

    # Rails beside the array, as distances from its edge: the bottom plates, then the VSS ring,
    # then the top plates. The ring keeps every bottom-plate rail away from every top-plate rail.
    set rail_pitch [expr {$rail_width + $rail_gap}]
    set ring_at [expr {$rail_at + [llength $capacitors] * $rail_pitch}]
    set rail_at_net {}
    set index 0
    foreach capacitor $capacitors {
        dict set rail_at_net ${capacitor}_BOT [expr {$rail_at + $index * $rail_pitch}]
        dict set rail_at_net ${capacitor}_TOP [expr {$ring_at + ($index + 1) * $rail_pitch}]
        incr index
    }

    lsf::new_cell $cell $folder

    # Units and dummy ties
    set places [lsf::capmim_places $plan $pairs $core_rows $core_columns]
    foreach place $places {
        lassign $place row column capacitor
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        lsf::capmim_unit $x $y $side
        if {$capacitor ne "DUMMY"} {
            continue
        }
        if {$row == 0} {
            lsf::capmim_tie $x $y $side south $ring_at
        } elseif {$row == $rows - 1} {
            lsf::capmim_tie $x $y $side north $rail_at
        } elseif {$column == 0} {
            lsf::capmim_tie $x $y $side west $ring_at
        } else {
            lsf::capmim_tie $x $y $side east $ring_at
        }
    }

    # Buses beside each core row, the metal4 one nearer the row, each reaching from its
    # segment's far end. A lower row takes P's top plate and N's bottom plate north, an upper row south.
    set m3_reach [expr {$clearance + $m3_width}]
    set m4_reach [expr {$m4_offset + $m4_width}]
    set tab_width [lsf::capmim_tab_width $side]
    set buses {}
    foreach place $places {
        lassign $place row column capacitor route
        if {$capacitor eq "DUMMY"} {
            continue
        }
        set positive [string match *P $capacitor]
        set lower [expr {$row - 1 < $core_rows / 2}]
        set top_side [expr {$positive == $lower ? "north" : "south"}]
        set bottom_side [expr {$top_side eq "north" ? "south" : "north"}]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        lsf::capmim_tab metal4 $x $y $side $top_side $m4_reach
        lsf::capmim_tab metal3 $x $y $side $bottom_side $m3_reach
        set tab_left [expr {$x + [lsf::capmim_tab_offset $side]}]
        foreach {net layer direction grow} [list ${capacitor}_TOP metal4 $top_side $m4_enclosure \
                ${capacitor}_BOT metal3 $bottom_side 0] {
            set key [list $net $row $direction $layer $route]
            if {$route eq "east"} {
                set end [expr {$tab_left - $grow}]
                if {![dict exists $buses $key] || $end < [dict get $buses $key]} {
                    dict set buses $key $end
                }
            } else {
                set end [expr {$tab_left + $tab_width + $grow}]
                if {![dict exists $buses $key] || $end > [dict get $buses $key]} {
                    dict set buses $key $end
                }
            }
        }
    }

    # Buses out to their rails, with vias down to metal2
    set rail_span {}
    dict for {key end} $buses {
        lassign $key net row direction layer route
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
        if {$route eq "east"} {
            set rail_left [expr {$array_right + [dict get $rail_at_net $net]}]
            set rail_right [expr {$rail_left + $rail_width}]
            lsf::paint_box $layer $end $bottom $rail_right $top
        } else {
            set rail_right [expr {-[dict get $rail_at_net $net]}]
            set rail_left [expr {$rail_right - $rail_width}]
            lsf::paint_box $layer $rail_left $bottom $end $top
        }
        set rail_middle [expr {$rail_left + $rail_width / 2.0}]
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
        set span [list $net $route]
        if {[dict exists $rail_span $span]} {
            lassign [dict get $rail_span $span] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set rail_span $span [list $low $high]
    }

    # Metal2 rails and ports. A net with rails on both sides joins them under the array,
    # as far below it as its rails are beside it, so the joins nest without crossing.
    set number 0
    foreach capacitor $capacitors {
        foreach plate {BOT TOP} {
            set net ${capacitor}_$plate
            incr number
            set distance [dict get $rail_at_net $net]
            set join_bottom [expr {-$distance - $rail_width}]
            set both [expr {[dict exists $rail_span [list $net west]] && [dict exists $rail_span [list $net east]]}]
            set rails {}
            foreach route {west east} {
                if {![dict exists $rail_span [list $net $route]]} {
                    continue
                }
                lassign [dict get $rail_span [list $net $route]] low high
                if {$both} {
                    set low $join_bottom
                }
                set left [expr {$route eq "east" ? $array_right + $distance : -$distance - $rail_width}]
                set rail [list $left $low [expr {$left + $rail_width}] $high]
                lsf::paint_box metal2 {*}$rail
                dict set rails $route $rail
            }
            if {$both} {
                lsf::paint_box metal2 [expr {-$distance - $rail_width}] $join_bottom \
                    [expr {$array_right + $distance + $rail_width}] [expr {-$distance}]
            }
            lsf::label_port $net $number metal2 {*}[dict get $rails [expr {[dict exists $rails east] ? "east" : "west"}]]
        }
    }

    # VSS ring under the ties
    set west [expr {-$ring_at - $rail_width}]
    set south [expr {-$ring_at - $rail_width}]
    set east [expr {$array_right + $ring_at + $rail_width}]
    set north [expr {$array_top + $rail_at + $rail_width}]
    lsf::paint_box metal2 $west $south $east [expr {$south + $rail_width}]
    lsf::paint_box metal2 $west [expr {$north - $rail_width}] $east $north
    lsf::paint_box metal2 $west $south [expr {$west + $rail_width}] $north
    lsf::paint_box metal2 [expr {$east - $rail_width}] $south $east $north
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
