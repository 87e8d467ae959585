source [file join [file dirname [info script]] common.tcl]

set sizes [source [file join $root layout sizes.tcl]]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set configuration [read_text [file join $root signoff notch.toml]]

foreach position {Gin G12 G21 GQ} {
    set size [dict get $sizes $position]
    set cell [dict get $size cell]
    set resistor [string map {lsf_quad lsf_mosres} $cell]

    test sizes-$position-1 "the $position quad $cell is a signed-off cell" {
        expr {[string first "\"$cell\"" $configuration] >= 0}
    } 1

    test sizes-$position-2 "the netlist of $resistor has the chosen segments, W and L" {
        set netlist [read_text [file join $root netlist $resistor.spice]]
        set devices [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__pfet_01v8_lvt w=(\S+) l=(\S+)$} $netlist]
        set widths [lsort -unique [lmap {- w l} $devices {set w}]]
        set lengths [lsort -unique [lmap {- w l} $devices {set l}]]
        list [expr {[llength $devices] / 3}] $widths $lengths
    } [list [dict get $size n] [dict get $size w] [dict get $size l]]
}

cleanupTests
