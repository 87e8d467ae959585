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

test gen-1.10 {W = 14.59 um, one grid step past the LU.3 reach of the n-tap, is refused} {
    refused lsf_mosres {w 14.59 l 20 n 1} {error: .*W = 14\.59 um is above .*LU\.3}
} {1 1 0}

test gen-1.11 {W = 100 um is refused} {
    refused lsf_mosres {w 100 l 20 n 1} {error: .*W = 100 um is above}
} {1 1 0}

test gen-1.12 {W = 1000 um is refused} {
    refused lsf_mosres {w 1000 l 20 n 13} {error: .*W = 1000 um is above}
} {1 1 0}

test gen-1.13 {the quad refuses W = 1000 um and writes neither cell} {
    refused lsf_quad {w 1000 l 20 n 13} {error: .*W = 1000 um is above}
} {1 1 0}

# Tcl alone would read 0x1A as 26 and 013 as 11
test gen-1.14 {a hexadecimal W is refused} {
    refused lsf_mosres {w 0x1A l 20 n 13} {error: .*W = '0x1A' is not a number in plain decimal form}
} {1 1 0}

test gen-1.15 {a hexadecimal N is refused} {
    refused lsf_mosres {w 0.42 l 20 n 0x0D} {error: .*N = '0x0D' is not a number in plain decimal form}
} {1 1 0}

test gen-1.16 {an N with a leading zero is refused} {
    refused lsf_quad {w 0.42 l 20 n 013} {error: .*N = '013' is not a number in plain decimal form}
} {1 1 0}

test gen-1.17 {the capacitor array refuses a hexadecimal unit count} {
    refused lsf_capmim {units {26 0x0C 12} side 28.7} {error: .*units = '0x0C' is not a number in plain decimal form}
} {1 1 0}

test gen-1.18 {the capacitor array refuses a hexadecimal side} {
    refused lsf_capmim {units {26 12 12} side 0x1C} {error: .*side = '0x1C' is not a number in plain decimal form}
} {1 1 0}

test gen-2.1 {the smallest sizes allowed are drawn} {
    set folder [file join $scratch smallest]
    file delete -force $folder
    lassign [magic_cell lsf_mosres {w 0.42 l 0.35 n 1} $folder] status output
    list $status [file exists [file join $folder lsf_mosres_w0p42_l0p35_n1.mag]]
} {0 1}

test gen-2.2 {W = 14.585 um, the widest strip within the LU.3 reach of its n-tap, is drawn} {
    set folder [file join $scratch widest]
    file delete -force $folder
    lassign [magic_cell lsf_mosres {w 14.585 l 20 n 1} $folder] status output
    list $status [file exists [file join $folder lsf_mosres_w14p585_l20_n1.mag]]
} {0 1}

# Number forms, straight through the shared check
source [file join $root layout lsf_common.tcl]

test gen-3.1 {every number form but plain decimal is refused} {
    set accepted {}
    foreach value {0x1A 0X1a 0o17 0b101 +1 { 1} {1 } 1_0 1e1 1E-1 .5 5. 013 00.5 -013 inf -inf nan Infinity {} - 1.2.3 1,5 0d12} {
        if {![catch {lsf::check_number lsf_test size $value}]} {
            lappend accepted $value
        }
    }
    set accepted
} {}

test gen-3.2 {plain decimals are read as written} {
    lmap value {0 0.42 20 28.7 10.005 100.5} {lsf::check_number lsf_test size $value}
} {0 0.42 20 28.7 10.005 100.5}

test gen-3.3 {an integer parameter takes digits only} {
    list [lsf::check_number lsf_test N 13 -integer 1] \
        [error_of {lsf::check_number lsf_test N 13.0 -integer 1}] \
        [error_of {lsf::check_number lsf_test N 1e1 -integer 1}]
} {13 {lsf_test: N = 13.0 is not an integer} {lsf_test: N = '1e1' is not a number in plain decimal form}}

test gen-3.4 {a negative size reaches its lower limit and is refused there} {
    error_of {lsf::check_number lsf_test W -1 -unit um -min 0.42 -min_reason "0.42 um narrowest model bin"}
} {lsf_test: W = -1 um is below the 0.42 um narrowest model bin}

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
