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

    # Latch-up
    variable latchup_reach 15.0        ;# LU.3, p+ diffusion to the centre of an n-tap contact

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

proc lsf::parameters {generator given known} {
    if {[llength $given] % 2} {
        error "$generator: parameters '$given' are not name and value pairs"
    }
    set values {}
    foreach {name value} $given {
        set key [string tolower $name]
        if {$key ni $known} {
            error "$generator: unknown parameter '$name' (expected [join $known {, }])"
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
