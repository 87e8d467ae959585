source [file join [file dirname [info script]] common.tcl]

# Input pair refusals

test pair-1.1 {W = 0.415 um, below the narrowest bin, is refused} {
    refused lsf_diffpair {w 0.415 l 4 f 4} {error: .*W = 0\.415 um is below the 0\.42 um narrowest model bin}
} {1 1 0}

test pair-1.2 {W = 14.59 um, one grid step past the LU.2 reach of the p-tap, is refused} {
    refused lsf_diffpair {w 14.59 l 4 f 4} {error: .*W = 14\.59 um is above the 14\.585 um .*LU\.2}
} {1 1 0}

test pair-1.3 {L = 0.345 um, below the lvt gate rule, is refused} {
    refused lsf_diffpair {w 5 l 0.345 f 4} {error: .*L = 0\.345 um is below the 0\.35 um .*poly\.1b}
} {1 1 0}

test pair-1.4 {L = 20.205 um, above the longest bin, is refused} {
    refused lsf_diffpair {w 5 l 20.205 f 4} {error: .*L = 20\.205 um is above the 20\.2 um longest model bin}
} {1 1 0}

test pair-1.5 {f = 1 is refused} {
    refused lsf_diffpair {w 5 l 4 f 1} {error: .*f = 1 is below the minimum of 2}
} {1 1 0}

test pair-1.6 {an odd f is refused} {
    refused lsf_diffpair {w 5 l 4 f 3} {error: .*f = 3 is odd}
} {1 1 0}

test pair-1.7 {a negative W is refused} {
    refused lsf_diffpair {w -5 l 4 f 4} {error: .*W = -5 um is below}
} {1 1 0}

test pair-1.8 {a hexadecimal W is refused} {
    refused lsf_diffpair {w 0x1A l 4 f 4} {error: .*W = '0x1A' is not a number in plain decimal form}
} {1 1 0}

test pair-1.9 {an L in exponent form is refused} {
    refused lsf_diffpair {w 5 l 4e0 f 4} {error: .*L = '4e0' is not a number in plain decimal form}
} {1 1 0}

test pair-1.10 {a garbled W is refused} {
    refused lsf_diffpair {w 5x l 4 f 4} {error: .*W = '5x' is not a number}
} {1 1 0}

test pair-1.11 {a fractional f is refused} {
    refused lsf_diffpair {w 5 l 4 f 4.0} {error: .*f = 4\.0 is not an integer}
} {1 1 0}

test pair-1.12 {a missing f is refused} {
    refused lsf_diffpair {w 5 l 4} {error: .*parameter 'f' is missing}
} {1 1 0}

test pair-1.13 {an unknown parameter is refused} {
    refused lsf_diffpair {w 5 l 4 f 4 n 2} {error: .*unknown parameter 'n'}
} {1 1 0}

test pair-1.14 {a value without its name is refused} {
    refused lsf_diffpair {w 5 l 4 f} {error: .*not name and value pairs}
} {1 1 0}

# The pair is lvt only, so a flavour is an unknown parameter

test pair-2.1 {flavour svt is refused} {
    refused lsf_diffpair {flavour svt w 5 l 4 f 4} {error: lsf_diffpair: unknown parameter 'flavour' \(expected w, l, f\)}
} {1 1 0}

test pair-2.2 {flavour lvt is refused too} {
    refused lsf_diffpair {w 5 l 4 f 4 flavour lvt} {error: lsf_diffpair: unknown parameter 'flavour' \(expected w, l, f\)}
} {1 1 0}

test pair-2.3 {a flavour in capitals is refused} {
    refused lsf_diffpair {FLAVOUR svt w 5 l 4 f 4} {error: .*unknown parameter 'FLAVOUR'}
} {1 1 0}

test pair-2.4 {a flavour without its value is refused} {
    refused lsf_diffpair {w 5 l 4 f 4 flavour} {error: .*not name and value pairs}
} {1 1 0}

# Mirror refusals

test mirror-1.1 {an unknown type is refused} {
    refused lsf_mirror {type x w 2 l 8 a 1 b 2} {error: .*type = 'x' is not n}
} {1 1 0}

test mirror-1.2 {a type in capitals is refused} {
    refused lsf_mirror {type N w 2 l 8 a 1 b 2} {error: .*type = 'N' is not n}
} {1 1 0}

test mirror-1.3 {a missing type is refused} {
    refused lsf_mirror {w 2 l 8 a 1 b 2} {error: .*parameter 'type' is missing}
} {1 1 0}

test mirror-1.4 {W = 0.415 um is refused} {
    refused lsf_mirror {type p w 0.415 l 8 a 1 b 2} {error: .*W = 0\.415 um is below the 0\.42 um narrowest model bin of pfet_01v8_lvt}
} {1 1 0}

test mirror-1.5 {W = 14.59 um of the p-type is refused on the LU.3 reach of its n-tap} {
    refused lsf_mirror {type p w 14.59 l 8 a 1 b 2} {error: .*W = 14\.59 um is above .*n-tap contacts \(LU\.3\)}
} {1 1 0}

test mirror-1.6 {W = 14.59 um of the n-type is refused on the LU.2 reach of its p-tap} {
    refused lsf_mirror {type n w 14.59 l 8 a 1 b 2} {error: .*W = 14\.59 um is above .*p-tap contacts \(LU\.2\)}
} {1 1 0}

test mirror-1.7 {L = 0.345 um is refused} {
    refused lsf_mirror {type n w 2 l 0.345 a 1 b 2} {error: .*L = 0\.345 um is below the 0\.35 um}
} {1 1 0}

test mirror-1.8 {L = 20.205 um is refused} {
    refused lsf_mirror {type p w 2 l 20.205 a 1 b 2} {error: .*L = 20\.205 um is above the 20\.2 um longest model bin of pfet_01v8_lvt}
} {1 1 0}

test mirror-1.9 {a = 0 is refused} {
    refused lsf_mirror {type n w 2 l 8 a 0 b 2} {error: .*a = 0 is below the minimum of 1 reference finger}
} {1 1 0}

test mirror-1.10 {b = 0 is refused} {
    refused lsf_mirror {type n w 2 l 8 a 1 b 0} {error: .*b = 0 is below the minimum of 1 output finger}
} {1 1 0}

test mirror-1.11 {a negative a is refused} {
    refused lsf_mirror {type n w 2 l 8 a -1 b 2} {error: .*a = -1 is below}
} {1 1 0}

test mirror-1.12 {a hexadecimal b is refused} {
    refused lsf_mirror {type n w 2 l 8 a 1 b 0x2} {error: .*b = '0x2' is not a number in plain decimal form}
} {1 1 0}

test mirror-1.13 {a fractional a is refused} {
    refused lsf_mirror {type n w 2 l 8 a 1.5 b 2} {error: .*a = 1\.5 is not an integer}
} {1 1 0}

test mirror-1.14 {a W with a leading zero is refused} {
    refused lsf_mirror {type p w 02 l 8 a 1 b 2} {error: .*W = '02' is not a number in plain decimal form}
} {1 1 0}

test mirror-1.15 {a missing b is refused} {
    refused lsf_mirror {type p w 2 l 8 a 1} {error: .*parameter 'b' is missing}
} {1 1 0}

# Sizes at the limits are drawn and pass Magic's full rules

foreach {number generator parameters cell} {
    1 lsf_diffpair {w 0.42 l 0.35 f 2} lsf_diffpair_w0p42_l0p35_f2
    2 lsf_diffpair {w 14.585 l 20.2 f 2} lsf_diffpair_w14p585_l20p2_f2
    3 lsf_mirror {type n w 0.42 l 0.35 a 1 b 1} lsf_mirror_n_w0p42_l0p35_a1_b1
    4 lsf_mirror {type p w 14.585 l 20.2 a 3 b 2} lsf_mirror_p_w14p585_l20p2_a3_b2
} {
    test limits-1.$number "$cell is drawn and clean" {
        set folder [file join $scratch limits_$number]
        file delete -force $folder
        lassign [magic_cell $generator $parameters $folder] status output
        list $status [file exists [file join $folder $cell.mag]] [drc_errors $cell $folder]
    } {0 1 0}
}

test limits-2.1 {a cell with a DRC error is counted} {
    set folder [file join $scratch limits_bad]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder lsf_case_narrow.mag] w]
    puts $handle "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 10 100\n<< end >>"
    close $handle
    expr {[drc_errors lsf_case_narrow $folder] > 0}
} 1

test limits-2.2 {a missing cell is no DRC pass} {
    catch {drc_errors lsf_case_missing [file join $scratch limits_none]}
} 1

# Farthest diffusion corner from the tap contacts. Magic grows the contacts squarely
# for LU.2 and LU.3, and we measure from their centre line as the generators do.
proc tap_reach {path diffusions contacts} {
    set lines {}
    foreach layer $contacts {
        foreach rect [mag_rects $path $layer] {
            lassign $rect x1 y1 x2 y2
            set centre [expr {($y1 + $y2) / 2.0}]
            lappend lines [list $x1 $x2 $centre]
        }
    }
    if {![llength $lines]} {
        error "no tap contact in $path"
    }
    set worst 0
    foreach layer $diffusions {
        foreach rect [mag_rects $path $layer] {
            lassign $rect x1 y1 x2 y2
            foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
                set nearest Inf
                foreach line $lines {
                    lassign $line left right centre
                    set dx [expr {$x < $left ? $left - $x : ($x > $right ? $x - $right : 0)}]
                    set nearest [expr {min($nearest, max($dx, abs($y - $centre)))}]
                }
                set worst [expr {max($worst, $nearest)}]
            }
        }
    }
    # Internal units of 5 nm
    return [expr {$worst / 200.0}]
}

test limits-3.1 {the widest input pair keeps its diffusion within 15 um of the p-tap contacts (LU.2)} {
    set reach [tap_reach [file join $scratch limits_2 lsf_diffpair_w14p585_l20p2_f2.mag] {ndiff nmoslvt} {psubdiffcont}]
    list [expr {$reach <= 15.0}] [expr {$reach > 14.99}]
} {1 1}

test limits-3.2 {the widest p-type mirror keeps its diffusion within 15 um of the n-tap contacts (LU.3)} {
    set reach [tap_reach [file join $scratch limits_4 lsf_mirror_p_w14p585_l20p2_a3_b2.mag] {pdiff pmoslvt} {nsubdiffcont}]
    list [expr {$reach <= 15.0}] [expr {$reach > 14.99}]
} {1 1}

foreach cell {lsf_diffpair_w5_l4_f4 lsf_diffpair_w2p5_l20_f4} {
    test limits-3.5.$cell "$cell keeps its diffusion within 15 um of the p-tap contacts (LU.2)" {
        expr {[tap_reach [file join $root build mag $cell.mag] {ndiff nmoslvt} {psubdiffcont}] <= 15.0}
    } 1

    test limits-3.6.$cell "$cell is drawn with the lvt device only" {
        set path [file join $root build mag $cell.mag]
        list [llength [mag_rects $path nmoslvt]] [llength [mag_rects $path nmos]] [llength [mag_rects $path pmos]]
    } {10 0 0}

    test limits-3.7.$cell "the built $cell passes Magic's full rules" {
        drc_errors $cell [file join $root build mag]
    } 0
}

test limits-3.3 {the reach measure takes the nearest of two contacts and the farthest corner, in either order} {
    set folder [file join $scratch reach_case]
    file mkdir $folder
    set reaches {}
    foreach order {{0 1} {1 0}} {
        set contacts [list "rect 0 0 100 10" "rect 0 2000 100 2010"]
        set diffusions [list "rect 0 100 100 300" "rect 0 1500 100 1600"]
        set path [file join $folder order_[join $order _].mag]
        set handle [open $path w]
        puts $handle "<< psubdiffcont >>\n[join [lmap index $order {lindex $contacts $index}] \n]"
        puts $handle "<< ndiff >>\n[join [lmap index $order {lindex $diffusions $index}] \n]"
        puts $handle "<< end >>"
        close $handle
        lappend reaches [tap_reach $path ndiff psubdiffcont]
    }
    set reaches
} {2.525 2.525}

test limits-3.4 {the reach measure refuses a layout without a tap contact} {
    catch {tap_reach [file join $root build mag lsf_diffpair_w5_l4_f4.mag] ndiff nsubdiffcont}
} 1

# Built cells: devices as Magic extracts them, grouped by drain and source, gate and body

proc finger_table {cell} {
    global root scratch
    set table {}
    foreach device [extracted_fingers $cell [file join $root build mag] [file join $scratch extract_$cell]] {
        lassign $device model drain gate source body w l
        set key [list $model [lsort [list $drain $source]] $gate $body $w $l]
        dict incr table $key
    }
    lsort -index 0 -stride 2 $table
}

test built-1.1 {lsf_diffpair_w5_l4_f4 has 4 fingers a device and two shorted dummies, all W = 5, L = 4} {
    finger_table lsf_diffpair_w5_l4_f4
} [list \
    {sky130_fd_pr__nfet_01v8_lvt {B B} B B 5 4} 2 \
    {sky130_fd_pr__nfet_01v8_lvt {DA S} GA B 5 4} 4 \
    {sky130_fd_pr__nfet_01v8_lvt {DB S} GB B 5 4} 4]

test built-1.3 {lsf_diffpair_w2p5_l20_f4, the OTA's pair, has 4 fingers a device and two shorted dummies, all W = 2.5, L = 20} {
    finger_table lsf_diffpair_w2p5_l20_f4
} [list \
    {sky130_fd_pr__nfet_01v8_lvt {B B} B B 2.5 20} 2 \
    {sky130_fd_pr__nfet_01v8_lvt {DA S} GA B 2.5 20} 4 \
    {sky130_fd_pr__nfet_01v8_lvt {DB S} GB B 2.5 20} 4]

# The netlist's fingers in the same form as the extraction's
proc netlist_table {cell} {
    global root
    set handle [open [file join $root netlist $cell.spice]]
    set text [read $handle]
    close $handle
    set table {}
    foreach {- drain gate source body model w l} [regexp -all -inline -line \
            {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)\s*$} $text] {
        dict incr table [list $model [lsort [list $drain $source]] $gate $body $w $l]
    }
    if {![dict size $table]} {
        error "no device in netlist/$cell.spice"
    }
    lsort -index 0 -stride 2 $table
}

foreach cell {lsf_diffpair_w5_l4_f4 lsf_diffpair_w2p5_l20_f4} {
    test built-1.4.$cell "the netlist of $cell lists the fingers that Magic extracts" {
        expr {[netlist_table $cell] eq [finger_table $cell]}
    } 1
}

test built-1.6 {a netlist without devices is refused by the netlist reader} {
    catch {netlist_table lsf_guardring_w10_h10}
} 1

test built-1.5 {lsf_mirror_n_w4_l16_a1_b2, the OTA's bias, has a diode of 1 finger, 2 output fingers and two shorted dummies, all W = 4, L = 16} {
    finger_table lsf_mirror_n_w4_l16_a1_b2
} [list \
    {sky130_fd_pr__nfet_01v8_lvt {B B} B B 4 16} 2 \
    {sky130_fd_pr__nfet_01v8_lvt {DOUT S} DREF B 4 16} 2 \
    {sky130_fd_pr__nfet_01v8_lvt {DREF S} DREF B 4 16} 1]

foreach type {n p} {
    set cell lsf_mirror_${type}_w2_l8_a1_b2
    test built-1.2$type "$cell has a diode of 1 finger, 2 output fingers and two shorted dummies, all W = 2, L = 8" {
        finger_table $cell
    } [list \
        "sky130_fd_pr__${type}fet_01v8_lvt {B B} B B 2 8" 2 \
        "sky130_fd_pr__${type}fet_01v8_lvt {DOUT S} DREF B 2 8" 2 \
        "sky130_fd_pr__${type}fet_01v8_lvt {DREF S} DREF B 2 8" 1]
}

test built-2.1 {every built cell is in the signed-off list with its netlist} {
    set handle [open [file join $root signoff notch.toml]]
    set configuration [read $handle]
    close $handle
    lmap cell {lsf_diffpair_w5_l4_f4 lsf_diffpair_w2p5_l20_f4 lsf_mirror_n_w2_l8_a1_b2 lsf_mirror_p_w2_l8_a1_b2 lsf_mirror_n_w4_l16_a1_b2} {
        list [expr {[string first "\"$cell\"" $configuration] >= 0}] \
            [file exists [file join $root netlist $cell.spice]]
    }
} {{1 1} {1 1} {1 1} {1 1} {1 1}}

test built-2.2 {no standard-threshold pair is left in the netlists, the built cells or the signed-off list} {
    set handle [open [file join $root signoff notch.toml]]
    set configuration [read $handle]
    close $handle
    list [glob -nocomplain -directory [file join $root netlist] -tails *svt*] \
        [glob -nocomplain -directory [file join $root build mag] -tails *svt*] \
        [regexp {lsf_diffpair_svt} $configuration]
} {{} {} 0}

# Finger order and row checks, straight through the shared code
source [file join $root layout lsf_common.tcl]

test order-1.1 {four fingers a device give A B B A A B B A} {
    set order [lsf::finger_order 4 4]
    list [dict get $order fingers] [dict get $order diffusions]
} {{0 1 1 0 0 1 1 0} {0 S 1 S 0 S 1 S 0}}

test order-1.2 {one and two fingers put the lone finger at the left end, in either order} {
    list [dict get [lsf::finger_order 1 2] fingers] [dict get [lsf::finger_order 2 1] fingers]
} {{0 1 1} {1 0 0}}

test order-1.3 {two and four fingers mirror about the centre, in either order} {
    list [dict get [lsf::finger_order 2 4] fingers] [dict get [lsf::finger_order 4 2] fingers]
} {{0 1 1 1 1 0} {1 0 0 0 0 1}}

test order-1.4 {net names follow the order} {
    lsf::order_nets [lsf::finger_order 1 2] {DREF DOUT} {DREF DREF} S
} {{DREF S DOUT S} {DREF DREF DREF}}

# Every finger lies between a source and its own drain, every drain serves one device,
# and counts that allow a mirrored row share the centroid
proc order_faults {first second} {
    set order [lsf::finger_order $first $second]
    set fingers [dict get $order fingers]
    set diffusions [dict get $order diffusions]
    set faults {}
    if {[llength $diffusions] != [llength $fingers] + 1} {
        lappend faults "$first $second: [llength $diffusions] diffusions"
    }
    foreach device {0 1} count [list $first $second] {
        if {[llength [lsearch -all $fingers $device]] != $count} {
            lappend faults "$first $second: device $device has the wrong count"
        }
    }
    for {set index 0} {$index < [llength $fingers]} {incr index} {
        set device [lindex $fingers $index]
        set sides [lsort [lrange $diffusions $index [expr {$index + 1}]]]
        if {$sides ne [lsort [list $device S]]} {
            lappend faults "$first $second: finger $index between $sides"
        }
    }
    if {$first % 2 == 0 && $second % 2 == 0} {
        foreach device {0 1} {
            set positions [lsearch -all $fingers $device]
            set centre [expr {([tcl::mathop::+ {*}$positions]) / double([llength $positions])}]
            if {abs($centre - ([llength $fingers] - 1) / 2.0) > 1e-9} {
                lappend faults "$first $second: device $device off the centre"
            }
        }
    }
    return $faults
}

test order-2.1 {every count from 1 to 12 of each device gives a valid row} {
    set faults {}
    for {set first 1} {$first <= 12} {incr first} {
        for {set second 1} {$second <= 12} {incr second} {
            lappend faults {*}[order_faults $first $second]
        }
    }
    set faults
} {}

test order-2.2 {the order check finds a finger between two sources} {
    rename lsf::finger_order finger_order_kept
    proc lsf::finger_order {first second} {
        return {fingers {0 1} diffusions {0 S S}}
    }
    set faults [order_faults 1 1]
    rename lsf::finger_order {}
    rename finger_order_kept lsf::finger_order
    set faults
} {{1 1: finger 1 between S S}}

test row-1.1 {both polarities reach 14.585 um of finger width} {
    list [lsf::row_width_max n] [lsf::row_width_max p]
} {14.585 14.585}

test row-1.2 {the width limit is the lesser of the bin and the tap reach, in either order} {
    set kept $lsf::model_bins
    set messages {}
    foreach w_max {10 1010} {
        dict set lsf::model_bins nfet_01v8_lvt w_max $w_max
        lappend messages [error_of {lsf::check_row_size lsf_test n 14.59 1}] [error_of {lsf::check_row_size lsf_test n 10.005 1}]
    }
    set lsf::model_bins $kept
    set messages
} [list \
    {lsf_test: W = 14.59 um is above the 10 um widest model bin of nfet_01v8_lvt} \
    {lsf_test: W = 10.005 um is above the 10 um widest model bin of nfet_01v8_lvt} \
    {lsf_test: W = 14.59 um is above the 14.585 um widest finger within 15 um of its p-tap contacts (LU.2)} \
    {no error}]

test row-1.3 {the length limit is the greater of the bin and the lvt gate rule, in either order} {
    set kept $lsf::model_bins
    set messages {}
    foreach l_min {0.5 0.15} {
        dict set lsf::model_bins nfet_01v8_lvt l_min $l_min
        lappend messages [error_of {lsf::check_row_size lsf_test n 1 0.345}] [error_of {lsf::check_row_size lsf_test n 1 0.45}]
    }
    set lsf::model_bins $kept
    set messages
} [list \
    {lsf_test: L = 0.345 um is below the 0.5 um shortest model bin of nfet_01v8_lvt} \
    {lsf_test: L = 0.45 um is below the 0.5 um shortest model bin of nfet_01v8_lvt} \
    {lsf_test: L = 0.345 um is below the 0.35 um shortest lvt gate (poly.1b)} \
    {no error}]

test row-1.6 {the length limit is the greatest of the bin, poly.1b and the gate contact, whichever leads} {
    set kept_bins $lsf::model_bins
    set kept_rule $lsf::lvt_length_min
    set messages {}
    foreach {l_min rule} {0.5 0.35 0.1 0.4 0.1 0.15} {
        dict set lsf::model_bins nfet_01v8_lvt l_min $l_min
        set lsf::lvt_length_min $rule
        set least [expr {max($l_min, $rule, 0.27)}]
        lappend messages [error_of [list lsf::check_row_size lsf_test n 1 [expr {$least - 0.005}]]] \
            [error_of [list lsf::check_row_size lsf_test n 1 $least]]
    }
    set lsf::model_bins $kept_bins
    set lsf::lvt_length_min $kept_rule
    set messages
} [list \
    {lsf_test: L = 0.495 um is below the 0.5 um shortest model bin of nfet_01v8_lvt} {no error} \
    {lsf_test: L = 0.395 um is below the 0.4 um shortest lvt gate (poly.1b)} {no error} \
    {lsf_test: L = 0.265 um is below the 0.27 um shortest gate around its own poly contact (licon.8)} {no error}]

test row-1.7 {an unknown type is refused, and a row takes no flavour} {
    list [error_of {lsf::row_kind x}] [regexp {wrong # args} [error_of {lsf::row_kind n svt}]] \
        [regexp {wrong # args} [error_of {lsf::check_row_size lsf_test n 5 4 svt}]]
} {{type = 'x' is not n or p} 1 1}

test row-1.8 {the n row draws nfet_01v8_lvt and the p row pfet_01v8_lvt} {
    lmap type {n p} {
        set kind [lsf::row_kind $type]
        list [dict get $kind model] [dict get $kind fet] [dict get $kind diff] [dict get $kind tap]
    }
} {{nfet_01v8_lvt nfetlvt ndiff psd} {pfet_01v8_lvt pfetlvt pdiff nsd}}

test row-1.9 {no standard-threshold device is left in the bins} {
    lsort [dict keys $lsf::model_bins]
} {nfet_01v8_lvt pfet_01v8_lvt}

test row-1.4 {the finger row refuses diffusion nets that do not fit its gates} {
    error_of {lsf::finger_row n 1 1 {S DA} {GA GB} {S DA} {GA GB}}
} {finger row: 2 gates need 3 diffusion nets, not 2}

test row-1.5 {the finger row refuses a net without a track} {
    error_of {lsf::finger_row n 1 1 {S DA S} {GA GA} {S} {GA}}
} {finger row: net DA has no bottom track}

# Bins against the kit's model file

# The subcircuit ends at its own .ends line, because a longer name that starts alike
# (nfet_01v8_esd, nfet_01v8_lvt) may end earlier in the file
proc kit_bins {model {path ""}} {
    global env
    if {$path eq ""} {
        set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first ".subckt  sky130_fd_pr__$model " $text]
    if {$start < 0 || ![regexp -indices -line -start $start "^\\.ends\\s+sky130_fd_pr__$model\\s*$" $text end]} {
        error "no subcircuit sky130_fd_pr__$model in [file tail $path]"
    }
    set body [string range $text $start [lindex $end 0]]
    set bins {}
    foreach key {lmin lmax wmin wmax} {
        set values [lmap {- value} [regexp -all -inline -nocase "\\m$key\\s*=\\s*(\[0-9.eE+-\]+)" $body] {
            expr {$value * 1e6}
        }]
        if {![llength $values]} {
            error "no $key in sky130_fd_pr__$model"
        }
        dict set bins $key [list [format %g [tcl::mathfunc::min {*}$values]] [format %g [tcl::mathfunc::max {*}$values]]]
    }
    return $bins
}

foreach model {nfet_01v8_lvt pfet_01v8_lvt} {
    test bins-1.$model "the limits of $model are the least and greatest over the kit's bins" {
        set kit [kit_bins $model]
        set ours [dict get $lsf::model_bins $model]
        list [expr {[dict get $ours l_min] == [lindex [dict get $kit lmin] 0]}] \
            [expr {[dict get $ours l_max] == [lindex [dict get $kit lmax] 1]}] \
            [expr {[dict get $ours w_min] == [lindex [dict get $kit wmin] 0]}] \
            [expr {[dict get $ours w_max] == [lindex [dict get $kit wmax] 1]}]
    } {1 1 1 1}
}

test bins-2.1 {a model the kit does not have is refused} {
    catch {kit_bins nokit_fet}
} 1

test bins-2.2 {the bins are read up to the model's own end, past an earlier one of a longer name} {
    kit_bins nokit_fet [file join $root tests cases bins models_fet.spice]
} {lmin {0.5 3} lmax {3 4} wmin {5 7} wmax {5.5 6}}

test bins-2.3 {a subcircuit without its end line is refused} {
    list [catch {kit_bins nokit_fet [file join $root tests cases bins unended.spice]} message] $message
} {1 {no subcircuit sky130_fd_pr__nokit_fet in unended.spice}}

test bins-2.4 {a subcircuit without a bin key is refused} {
    list [catch {kit_bins nokit_fet [file join $root tests cases bins no_wmax.spice]} message] $message
} {1 {no wmax in sky130_fd_pr__nokit_fet}}

# Sizes of the library's pairs

test bins-3.1 {the pair cells' W and L lie within the kit's bins of nfet_01v8_lvt and the lvt gate rule} {
    set kit [kit_bins nfet_01v8_lvt]
    lmap cell {lsf_diffpair_w5_l4_f4 lsf_diffpair_w2p5_l20_f4} {
        set sizes [lsort -unique [lmap key [dict keys [netlist_table $cell]] {lrange $key 4 5}]]
        lmap size $sizes {
            lassign $size w l
            expr {$w >= [lindex [dict get $kit wmin] 0] && $w <= [lindex [dict get $kit wmax] 1]
                && $w <= [lsf::row_width_max n]
                && $l >= [lindex [dict get $kit lmin] 0] && $l <= [lindex [dict get $kit lmax] 1]
                && $l >= $lsf::lvt_length_min}
        }
    }
} {1 1}

test bins-3.2 {the pair cells pass the generator's own size check} {
    list [error_of {lsf::check_row_size lsf_test n 5 4}] [error_of {lsf::check_row_size lsf_test n 5 16}]
} {{no error} {no error}}

cleanupTests
