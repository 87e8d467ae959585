source [file join [file dirname [info script]] common.tcl]

test gen-1.1 {W = 0.41 um is refused} {
    refused lsf_mosres {w 0.41 l 20 n 13} {error: .*W = 0\.41}
} {1 1 0}

test gen-1.2 {L = 0.34 um is refused} {
    refused lsf_mosres {w 0.42 l 0.34 n 13} {error: .*L = 0\.34}
} {1 1 0}

test gen-1.3 {L = 20.01 um is refused} {
    refused lsf_mosres {w 0.42 l 20.01 n 13} {error: .*L = 20\.01}
} {1 1 0}

test gen-1.4 {N = 0 is refused} {
    refused lsf_mosres {w 0.42 l 20 n 0} {error: .*N = 0}
} {1 1 0}

test gen-1.5 {a W that is not a number is refused} {
    refused lsf_mosres {w 0.4x2 l 20 n 13} {error: .*W}
} {1 1 0}

test gen-1.6 {a fractional N is refused} {
    refused lsf_mosres {w 0.42 l 20 n 2.5} {error: .*N}
} {1 1 0}

test gen-1.7 {the quad refuses W = 0.41 um and writes neither cell} {
    refused lsf_quad {w 0.41 l 20 n 13} {error: .*W = 0\.41}
} {1 1 0}

test gen-1.8 {the quad refuses N = 0} {
    refused lsf_quad {w 0.42 l 20 n 0} {error: .*N = 0}
} {1 1 0}

test gen-1.9 {an unknown generator is refused} {
    refused lsf_nothing {w 0.42} {error: .*lsf_nothing}
} {1 1 0}

test gen-2.1 {the smallest sizes allowed are drawn} {
    set folder [file join $scratch smallest]
    file delete -force $folder
    lassign [magic_cell lsf_mosres {w 0.42 l 0.35 n 1} $folder] status output
    list $status [file exists [file join $folder lsf_mosres_w0p42_l0p35_n1.mag]]
} {0 1}

# Gates are counted as separate groups of the pfet_01v8_lvt channel layer
foreach count {13 9 1} {
    test lay-1.$count "the $count-segment resistor has exactly $count gates over its strip" {
        rect_groups [mag_rects [file join $root build mag lsf_mosres_w0p42_l20_n$count.mag] pmoslvt]
    } $count
}

test lay-2.1 {the 13-segment quad extracts to 52 devices of equal W and L} {
    set devices [extracted_devices lsf_quad_w0p42_l20_n13 [file join $root build mag] [file join $scratch extract_n13]]
    list [llength $devices] [lsort -unique $devices]
} {52 {{sky130_fd_pr__pfet_01v8_lvt 0.42 20}}}

test lay-2.2 {the 9-segment quad extracts to 36 devices of equal W and L} {
    set devices [extracted_devices lsf_quad_w0p42_l20_n9 [file join $root build mag] [file join $scratch extract_n9]]
    list [llength $devices] [lsort -unique $devices]
} {36 {{sky130_fd_pr__pfet_01v8_lvt 0.42 20}}}

test lay-2.3 {the gate counter tells a missing gate from a full strip} {
    rect_groups {{0 0 10 10} {20 0 30 10} {10 0 20 10} {40 0 50 10}}
} 2

cleanupTests
