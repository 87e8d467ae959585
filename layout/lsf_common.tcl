# Shared SKY130 rules and drawing helpers for the lsf generators

namespace eval lsf {

    # Grid
    variable grid 0.005                ;# x.1b

    # Diffusion and tap
    variable diff_space 0.27           ;# difftap.3
    variable diff_contact_enclosure 0.06   ;# licon.5c
    variable tap_contact_enclosure 0.12    ;# licon.7
    variable nwell_enclose_pdiff 0.18  ;# diff/tap.8
    variable nwell_enclose_ntap 0.18   ;# diff/tap.10

    # Poly
    variable poly_space 0.21           ;# poly.2
    variable diff_extension 0.25       ;# poly.7
    variable poly_endcap 0.13          ;# poly.8
    variable lvt_length_min 0.35       ;# poly.1b

    # Contacts
    variable licon_size 0.17           ;# licon.1, licon.3
    variable licon_gate_space 0.055    ;# licon.11
    variable poly_contact_enclosure 0.05    ;# licon.8
    variable poly_contact_one_way 0.08      ;# licon.8a
    variable poly_contact_pdiff_space 0.235 ;# licon.9 + psdm.5a

    # Local interconnect
    variable li_space 0.17             ;# li.3
    variable li_contact_enclosure 0.08 ;# li.5

    # Mcon and metal1
    variable mcon_size 0.17            ;# ct.1
    variable mcon_space 0.19           ;# ct.2
    variable m1_mcon_enclosure 0.03    ;# met1.4
    variable m1_mcon_one_way 0.06      ;# met1.5

    # Via1 and metal2
    variable via1_size 0.26            ;# via.1a + 2 * via.4a
    variable via1_metal_enclosure 0.03 ;# via.5a - via.4a, met2.5 - met2.4
    variable m2_space 0.14             ;# met2.2

    # Guard rings
    variable ring_tap_nwell_space 0.13 ;# difftap.11
    variable ring_nwell_space 1.27     ;# nwell.2a
    variable ring_nwell_width 0.84     ;# nwell.1

    # MIM capacitor
    variable capm_width_min 1.0        ;# capm.1
    variable capm_m3_enclosure 0.14    ;# capm.3
    variable capm_side_max 30.0        ;# wmax and lmax of sky130::sky130_fd_pr__cap_mim_m3_1_draw

    # The contact is inset as Magic's own generator draws it, more than capm.4 needs
    variable capm_contact_inset 0.2    ;# capm.4 - via3.4 is 0.08
    variable capm_m4_enclosure 0.005   ;# met4.3 - via3.4

    # Via2 and via3 as Magic draws them
    variable via2_size 0.28            ;# via2.1a + 2 * via2.4
    variable via3_size 0.32            ;# via3.1 + 2 * via3.4

    # Model bins of pfet_01v8_lvt
    variable lvt_width_min 0.42        ;# diff/tap.2, narrowest bin
    variable lvt_length_max 20.0       ;# longest bin

    # Least and greatest lmin, lmax, wmin and wmax over every bin of the kit's models_fet.spice
    variable model_bins {
        nfet_01v8_lvt {l_min 0.15 l_max 20.2 w_min 0.42 w_max 1010}
        pfet_01v8_lvt {l_min 0.35 l_max 20.2 w_min 0.42 w_max 1010}
    }

    # Latch-up
    variable latchup_reach 15.0        ;# LU.3, p+ diffusion to the centre of an n-tap contact
    variable latchup_reach_ptap 15.0   ;# LU.2, n+ diffusion to the centre of a p-tap contact

    # Files written by this run
    variable written {}
}

# Numbers and names

proc lsf::grid_round {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    return [format %.3f [expr {$steps * $grid}]]
}

proc lsf::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc lsf::name_number {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return [string map {. p} $text]
}

# Parameter checks

proc lsf::check_number {generator name value args} {
    set options [dict merge {-unit "" -min "" -min_reason "" -max "" -max_reason "" -integer 0} $args]
    set unit [dict get $options -unit]
    set shown [expr {$unit eq "" ? $value : "$value $unit"}]

    # Sizes are plain decimals only, because Tcl would also take 0x1A as 26, 013 as 11, inf and nan
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} {
        error "$generator: $name = '$value' is not a number in plain decimal form"
    }

    if {[dict get $options -integer]} {
        if {![string is digit [string trimleft $value -]]} {
            error "$generator: $name = $value is not an integer"
        }
    } elseif {![lsf::on_grid $value]} {
        error "$generator: $name = $shown is off the $lsf::grid um grid (x.1b)"
    }

    set low [dict get $options -min]
    if {$low ne "" && $value < $low - 1e-9} {
        error "$generator: $name = $shown is below the [dict get $options -min_reason]"
    }

    set high [dict get $options -max]
    if {$high ne "" && $value > $high + 1e-9} {
        error "$generator: $name = $shown is above the [dict get $options -max_reason]"
    }

    return $value
}

# Every known name must be given, and an optional one takes its default when left out
proc lsf::parameters {generator given known {optional {}}} {
    if {[llength $given] % 2} {
        error "$generator: parameters '$given' are not name and value pairs"
    }
    set names [concat $known [dict keys $optional]]
    set values $optional
    foreach {name value} $given {
        set key [string tolower $name]
        if {$key ni $names} {
            error "$generator: unknown parameter '$name' (expected [join $names {, }])"
        }
        dict set values $key $value
    }
    foreach key $known {
        if {![dict exists $values $key]} {
            error "$generator: parameter '$key' is missing"
        }
    }
    return $values
}

# Cells and files

proc lsf::new_cell {cell folder} {
    file delete -force [file join $folder $cell.mag]
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell -silent
    select clear
}

proc lsf::save_cell {cell folder} {
    variable written
    set path [file join $folder $cell.mag]
    file delete -force $path
    select top cell
    save $path
    lappend written $path
    return $path
}

proc lsf::discard_written {} {
    variable written
    foreach path $written {
        file delete -force $path
    }
    set written {}
}

# Painting in um

proc lsf::set_box {x0 y0 x1 y1} {
    set left [lsf::grid_round [expr {min($x0, $x1)}]]
    set right [lsf::grid_round [expr {max($x0, $x1)}]]
    set bottom [lsf::grid_round [expr {min($y0, $y1)}]]
    set top [lsf::grid_round [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc lsf::paint_box {layer x0 y0 x1 y1} {
    lsf::set_box $x0 $y0 $x1 $y1
    paint $layer
}

# Contact stack from a licon layer up to metal1

proc lsf::contact_stack {contact x0 y0 x1 y1 {li_way vertical} {m1_way vertical}} {
    variable li_contact_enclosure

    lsf::paint_box $contact $x0 $y0 $x1 $y1

    set grow $li_contact_enclosure
    if {$li_way eq "vertical"} {
        lsf::paint_box li $x0 [expr {$y0 - $grow}] $x1 [expr {$y1 + $grow}]
    } elseif {$li_way eq "horizontal"} {
        lsf::paint_box li [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $y1
    } else {
        lsf::paint_box li [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }

    lsf::paint_box mcon $x0 $y0 $x1 $y1
    return [lsf::metal1_around $x0 $y0 $x1 $y1 $m1_way]
}

proc lsf::metal1_around {x0 y0 x1 y1 {way vertical}} {
    variable m1_mcon_enclosure
    variable m1_mcon_one_way
    set across $m1_mcon_enclosure
    set along $m1_mcon_one_way
    if {$way eq "vertical"} {
        set box [list [expr {$x0 - $across}] [expr {$y0 - $along}] [expr {$x1 + $across}] [expr {$y1 + $along}]]
    } elseif {$way eq "horizontal"} {
        set box [list [expr {$x0 - $along}] [expr {$y0 - $across}] [expr {$x1 + $along}] [expr {$y1 + $across}]]
    } else {
        set box [list [expr {$x0 - $along}] [expr {$y0 - $along}] [expr {$x1 + $along}] [expr {$y1 + $along}]]
    }
    lsf::paint_box metal1 {*}$box
    return $box
}

# Via1 centred on a point, with metal1 and metal2 around it

proc lsf::via1 {x y} {
    variable via1_size
    variable via1_metal_enclosure
    set half [expr {$via1_size / 2.0}]
    set outer [expr {$half + $via1_metal_enclosure}]
    lsf::paint_box metal1 [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    lsf::paint_box metal2 [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    lsf::paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Port label on metal, numbered in the .mag

proc lsf::label_port {name number layer x0 y0 x1 y1} {
    lsf::set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $number
}

# Finger rows of lvt devices

proc lsf::row_kind {type} {
    set kinds {
        n {diff ndiff contact ndc tap psd tap_contact psc well "" tap_name p-tap
            reach latchup_reach_ptap reach_rule LU.2 model nfet_01v8_lvt fet nfetlvt}
        p {diff pdiff contact pdc tap nsd tap_contact nsc well nwell tap_name n-tap
            reach latchup_reach reach_rule LU.3 model pfet_01v8_lvt fet pfetlvt}
    }
    if {![dict exists $kinds $type]} {
        error "type = '$type' is not n or p"
    }
    return [dict get $kinds $type]
}

# The tap runs below the row only, so the latch-up reach bounds the finger width
proc lsf::row_width_max {type} {
    set kind [lsf::row_kind $type]
    set reach [set lsf::[dict get $kind reach]]
    set offset [expr {$lsf::licon_size / 2.0 + $lsf::diff_contact_enclosure + $lsf::diff_space}]
    return [lsf::grid_round [expr {$reach - $offset}]]
}

proc lsf::check_row_size {generator type width length} {
    set kind [lsf::row_kind $type]
    set model [dict get $kind model]
    set bins [dict get $lsf::model_bins $model]

    set reach_max [lsf::row_width_max $type]
    set reach [set lsf::[dict get $kind reach]]
    if {$reach_max < [dict get $bins w_max]} {
        set width_max $reach_max
        set width_reason "[format %g $width_max] um widest finger within [format %g $reach] um of its [dict get $kind tap_name] contacts ([dict get $kind reach_rule])"
    } else {
        set width_max [dict get $bins w_max]
        set width_reason "[format %g $width_max] um widest model bin of $model"
    }
    lsf::check_number $generator W $width -unit um \
        -min [dict get $bins w_min] -min_reason "[format %g [dict get $bins w_min]] um narrowest model bin of $model" \
        -max $width_max -max_reason $width_reason

    # Each gate carries its own poly contact at the gate's width, so licon.8 also
    # bounds the gate length
    set contact_min [expr {$lsf::licon_size + 2 * $lsf::poly_contact_enclosure}]
    set limits [list \
        $lsf::lvt_length_min "shortest lvt gate (poly.1b)" \
        $contact_min "shortest gate around its own poly contact (licon.8)" \
        [dict get $bins l_min] "shortest model bin of $model"]
    set length_min -1
    foreach {limit reason} $limits {
        if {$limit > $length_min} {
            set length_min $limit
            set length_reason "[format %g $limit] um $reason"
        }
    }
    lsf::check_number $generator L $length -unit um \
        -min $length_min -min_reason $length_reason \
        -max [dict get $bins l_max] -max_reason "[format %g [dict get $bins l_max]] um longest model bin of $model"
}

# Finger order of two devices in one diffusion row. Two fingers of one device share
# each drain, so a device with an odd count keeps one lone finger at a row end.
# Pairs are spread evenly and mirrored about the centre where the counts allow.
proc lsf::finger_order {first second} {
    set counts [list $first $second]
    set lone_left ""
    set lone_right ""
    if {$first % 2 && $second % 2} {
        set lone_left 0
        set lone_right 1
    } elseif {$first % 2} {
        set lone_left 0
    } elseif {$second % 2} {
        set lone_left 1
    } else {
        # Lone fingers of one device at both ends, chosen so that the pairs can mirror
        set lone_left 0
        if {(($first - 2) / 2) % 2 && ($second / 2) % 2} {
            set lone_left 1
        }
        set lone_right $lone_left
    }

    set pairs {}
    foreach device {0 1} {
        set count [lindex $counts $device]
        foreach lone [list $lone_left $lone_right] {
            if {$lone eq $device} {
                incr count -1
            }
        }
        lappend pairs [expr {$count / 2}]
    }

    # Left half spread evenly, the odd pairs in the middle, the right half mirrored
    lassign $pairs pairs_first pairs_second
    set half_first [expr {$pairs_first / 2}]
    set half_second [expr {$pairs_second / 2}]
    set half [expr {$half_first + $half_second}]
    set left {}
    for {set index 0} {$index < $half} {incr index} {
        if {($index + 1) * $half_first / $half > $index * $half_first / $half} {
            lappend left 0
        } else {
            lappend left 1
        }
    }
    set middle {}
    if {$pairs_first % 2 && $pairs_second % 2} {
        # The pair of the left lone finger's device goes right, against the lone finger
        set middle [expr {$lone_left eq 0 ? {1 0} : {0 1}}]
    } elseif {$pairs_first % 2} {
        set middle 0
    } elseif {$pairs_second % 2} {
        set middle 1
    }
    set units [concat $left $middle [lreverse $left]]

    # Diffusions as the drain's device or S
    set fingers {}
    set diffusions {}
    if {$lone_left ne ""} {
        lappend fingers $lone_left
        lappend diffusions $lone_left S
    } else {
        lappend diffusions S
    }
    foreach device $units {
        lappend fingers $device $device
        lappend diffusions $device S
    }
    if {$lone_right ne ""} {
        lappend fingers $lone_right
        lappend diffusions $lone_right
    }
    return [dict create fingers $fingers diffusions $diffusions]
}

# Net names of an order: drains and gates by device, and the source
proc lsf::order_nets {order drains gates source} {
    set nets [lmap diffusion [dict get $order diffusions] {
        expr {$diffusion eq "S" ? $source : [lindex $drains $diffusion]}
    }]
    set gate_nets [lmap device [dict get $order fingers] {lindex $gates $device}]
    return [list $nets $gate_nets]
}

# One island of fingers: diffusion, gates, contact columns and gate contacts, with x
# the island's left edge. Returns the column and gate pads, each as x and a metal1 box.
proc lsf::row_island {kind x rows length count} {
    namespace upvar ::lsf licon_size contact diff_contact_enclosure enclosure \
        licon_gate_space gate_space diff_extension extension poly_endcap endcap \
        poly_contact_one_way poly_one_way
    dict with rows {}

    set end [expr {max($enclosure + $contact + $gate_space, $extension)}]
    set gap [expr {2 * $gate_space + $contact}]
    set right [expr {$x + 2 * $end + $count * $length + ($count - 1) * $gap}]
    lsf::paint_box [dict get $kind diff] $x $strip_bottom $right $strip_top

    set columns {}
    set gates {}
    set column_left [expr {$x + $enclosure}]
    for {set finger 0} {$finger < $count} {incr finger} {
        set gate_left [expr {$x + $end + $finger * ($length + $gap)}]
        set gate_right [expr {$gate_left + $length}]
        set centre [expr {($gate_left + $gate_right) / 2.0}]
        lsf::paint_box poly $gate_left [expr {$strip_bottom - $endcap}] $gate_right [expr {$gate_contact_top + $poly_one_way}]
        lsf::paint_box [dict get $kind fet] $gate_left $strip_bottom $gate_right $strip_top
        set half [expr {$contact / 2.0}]
        set pad [lsf::contact_stack pc [expr {$centre - $half}] $gate_contact_bottom \
            [expr {$centre + $half}] $gate_contact_top all vertical]
        lappend gates [list $centre $pad]

        lappend columns [lsf::row_column $kind $rows $column_left]
        set column_left [expr {$gate_right + $gate_space}]
    }
    lappend columns [lsf::row_column $kind $rows [expr {$right - $enclosure - $contact}]]
    return [dict create left $x right $right columns $columns gates $gates]
}

proc lsf::row_column {kind rows left} {
    set right [expr {$left + $lsf::licon_size}]
    set pad [lsf::contact_stack [dict get $kind contact] $left [dict get $rows contact_bottom] \
        $right [dict get $rows contact_top]]
    return [list [expr {($left + $right) / 2.0}] $pad]
}

# A row of fingers of one polarity with a dummy at each end, on a tap strip tied to the
# body, wired to metal2 tracks: nets names every diffusion, gates every finger's gate.
# Source and drain columns go down to the bottom tracks and gates up to the top tracks,
# nearest the row first. A net with tracks on both sides is joined past the right dummy.
# Returns the cell outline, each track's metal2 box and the body's metal1 pad.
proc lsf::finger_row {type width length nets gates bottom top} {
    namespace upvar ::lsf licon_size contact diff_contact_enclosure enclosure \
        tap_contact_enclosure tap_enclosure diff_space diff_space \
        poly_contact_pdiff_space pc_diff_space li_contact_enclosure li_enclosure li_space li_space \
        m1_mcon_enclosure m1_across m1_mcon_one_way m1_along \
        nwell_enclose_pdiff well_diff nwell_enclose_ntap well_tap \
        via1_size via1_size via1_metal_enclosure via_enclosure m2_space m2_space
    set kind [lsf::row_kind $type]
    if {[llength $nets] != [llength $gates] + 1} {
        error "finger row: [llength $gates] gates need [expr {[llength $gates] + 1}] diffusion nets, not [llength $nets]"
    }
    foreach {side side_tracks used} [list bottom $bottom $nets top $top $gates] {
        foreach net [lsort -unique $used] {
            if {$net ni $side_tracks} {
                error "finger row: net $net has no $side track"
            }
        }
        foreach net $side_tracks {
            if {$net ni $used} {
                error "finger row: $side track $net joins nothing"
            }
        }
    }
    set joined {}
    foreach net $bottom {
        if {$net in $top} {
            lappend joined $net
        }
    }
    if {[llength $joined] > 1} {
        error "finger row: only one net may have tracks on both sides, not [join $joined {, }]"
    }

    set track_half [expr {$via1_size / 2.0 + $via_enclosure}]
    set pitch [lsf::grid_round [expr {2 * $track_half + 2 * $m2_space}]]

    # Rows along y, with the tap at the top of the bottom tracks
    set margin $well_diff
    set tap_centre [lsf::grid_round [expr {max($well_tap + $enclosure + $contact / 2.0, ([llength $bottom] - 1) * $pitch + $track_half)}]]
    set tap_contact_bottom [expr {$tap_centre - $contact / 2.0}]
    set tap_contact_top [expr {$tap_centre + $contact / 2.0}]
    set tap_bottom [expr {$tap_contact_bottom - $enclosure}]
    set tap_top [expr {$tap_contact_top + $enclosure}]
    set strip_bottom [expr {$tap_top + $diff_space}]
    set strip_top [expr {$strip_bottom + $width}]
    set contact_bottom [expr {$strip_bottom + $enclosure}]
    set contact_top [expr {$strip_top - $enclosure}]
    set gate_contact_bottom [expr {max($strip_top + $pc_diff_space, $contact_top + 2 * $li_enclosure + $li_space)}]
    set gate_contact_top [expr {$gate_contact_bottom + $contact}]
    set gate_centre [expr {($gate_contact_bottom + $gate_contact_top) / 2.0}]
    set rows [dict create strip_bottom $strip_bottom strip_top $strip_top contact_bottom $contact_bottom \
        contact_top $contact_top gate_contact_bottom $gate_contact_bottom gate_contact_top $gate_contact_top]

    # Islands: a dummy, the fingers, a dummy
    set left_dummy [lsf::row_island $kind $margin $rows $length 1]
    set main [lsf::row_island $kind [expr {[dict get $left_dummy right] + $diff_space}] $rows $length [llength $gates]]
    set right_dummy [lsf::row_island $kind [expr {[dict get $main right] + $diff_space}] $rows $length 1]
    set row_right [dict get $right_dummy right]
    set cell_right [expr {$row_right + $margin}]

    # Tap strip under every island
    set tap_contact_left [expr {$margin + $tap_enclosure}]
    set tap_contact_right [expr {$row_right - $tap_enclosure}]
    lsf::paint_box [dict get $kind tap] $margin $tap_bottom $row_right $tap_top
    lsf::paint_box [dict get $kind tap_contact] $tap_contact_left $tap_contact_bottom $tap_contact_right $tap_contact_top
    lsf::paint_box li [expr {$tap_contact_left - $li_enclosure}] $tap_contact_bottom \
        [expr {$tap_contact_right + $li_enclosure}] $tap_contact_top

    # Each dummy's gate, source and drain on one metal1 block down to the tap
    set pads {}
    foreach dummy [list $left_dummy $right_dummy] {
        lassign [lindex [dict get $dummy columns] 0 1] left
        lassign [lindex [dict get $dummy columns] end 1] - - right
        lassign [lindex [dict get $dummy gates] 0 1] - - - pad_top
        set block [list $left [expr {$tap_contact_bottom - $m1_across}] $right $pad_top]
        lsf::paint_box metal1 {*}$block
        lsf::paint_box mcon [expr {max($left + $m1_along, $tap_contact_left)}] $tap_contact_bottom \
            [expr {min($right - $m1_along, $tap_contact_right)}] $tap_contact_top
        lappend pads $block
    }

    # Straps to the tracks
    set track_y {}
    set index 0
    foreach net $bottom {
        dict set track_y bottom $net [expr {$tap_centre - $index * $pitch}]
        incr index
    }
    set index 0
    foreach net $top {
        dict set track_y top $net [expr {$gate_centre + $index * $pitch}]
        incr index
    }
    set track_x {}
    foreach {side pads_of_side side_nets} [list bottom [dict get $main columns] $nets top [dict get $main gates] $gates] {
        foreach pad $pads_of_side net $side_nets {
            lassign $pad x box
            lassign $box x0 y0 x1 y1
            set y [dict get $track_y $side $net]
            if {$side eq "bottom"} {
                lsf::paint_box metal1 $x0 $y $x1 $y1
            } else {
                lsf::paint_box metal1 $x0 $y0 $x1 $y
            }
            lsf::via1 $x $y
            dict lappend track_x $side,$net $x
        }
    }

    # Link past the right dummy
    set link_x [lindex [dict get $right_dummy columns] end 0]
    foreach net $joined {
        dict lappend track_x bottom,$net $link_x
        dict lappend track_x top,$net $link_x
        lsf::paint_box metal2 [expr {$link_x - $track_half}] [expr {[dict get $track_y bottom $net] - $track_half}] \
            [expr {$link_x + $track_half}] [expr {[dict get $track_y top $net] + $track_half}]
    }

    # Metal2 tracks
    set tracks {}
    foreach side {bottom top} {
        foreach net [expr {$side eq "bottom" ? $bottom : $top}] {
            set xs [lsort -real [dict get $track_x $side,$net]]
            set y [dict get $track_y $side $net]
            set box [list [expr {[lindex $xs 0] - $track_half}] [expr {$y - $track_half}] \
                [expr {[lindex $xs end] + $track_half}] [expr {$y + $track_half}]]
            lsf::paint_box metal2 {*}$box
            dict set tracks $side $net $box
        }
    }

    # N-well for the p-type row
    set well_bottom [expr {$tap_bottom - $well_tap}]
    set well_top [expr {$strip_top + $well_diff}]
    if {[dict get $kind well] ne ""} {
        lsf::paint_box [dict get $kind well] 0 $well_bottom $cell_right $well_top
    }

    set bottom_edge [expr {min($well_bottom, $tap_centre - ([llength $bottom] - 1) * $pitch - $track_half)}]
    set top_edge [expr {max($gate_contact_top + $li_enclosure, $gate_centre + ([llength $top] - 1) * $pitch + $track_half)}]
    return [dict create width [lsf::grid_round $cell_right] bottom [lsf::grid_round $bottom_edge] \
        top [lsf::grid_round $top_edge] tracks $tracks body [lindex $pads 0]]
}

# A finger row as a cell of its own, with its ports numbered in the order given.
# B is the body and every other port a track's net, the top track where it has two.
proc lsf::row_cell {cell folder type width length nets gates bottom top ports} {
    lsf::new_cell $cell $folder
    set row [lsf::finger_row $type $width $length $nets $gates $bottom $top]
    set tracks [dict get $row tracks]

    set number 0
    foreach net $ports {
        incr number
        if {$net eq "B"} {
            lsf::label_port B $number metal1 {*}[dict get $row body]
        } elseif {[dict exists $tracks top $net]} {
            lsf::label_port $net $number metal2 {*}[dict get $tracks top $net]
        } else {
            lsf::label_port $net $number metal2 {*}[dict get $tracks bottom $net]
        }
    }

    lsf::save_cell $cell $folder
    return [dict create cell $cell width [dict get $row width] height [dict get $row top]]
}
