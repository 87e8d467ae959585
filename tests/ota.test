source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases ota]

# A figure of a bench's output that must be one plain number
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![is_real $value]} {
        return -code error "figure $name is '$value', not a number"
    }
    return $value
}

# The kit's xhigh poly resistor of 0.35 by 32 um at tt, 27 C: 2 kohm a
# square over the effective width, two heads, and the body's tc1 of
# -2.47e-3 and the heads' -4.3e-4 from 25 C
proc nulling_resistor {} {
    set width [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set body [expr {2000.0 * (32 - 0.0592) / $width * (1 - 2.47e-3 * 2)}]
    set heads [expr {2 * 188.2 / ($width + 1.41) * (1 - 4.3e-4 * 2)}]
    expr {$body + $heads}
}

# Hand figures from the operating point that oppoint.control prints
proc ota_hand {figures {rz_scale 1}} {
    set pi 3.141592653589793
    foreach name {gm1 gds1 cgg1 cd1 gds3 gm3 cd3 id3 gm_diode c_cmc gm5 gds5 cgg5 cd5
            gds_sink cd_sink cg_out gm_cm id_cmc id_cmtails id_tail g_load c_ends_out c_ends_vg c1 cc} {
        set $name [figure $figures hand_$name]
    }
    set ibias 0.25e-6
    set rz [expr {$rz_scale * [nulling_resistor]}]

    # Gain: two stages, the second loaded by three sinks and G12
    set first [expr {$gm1 / ($gds1 + $gds3)}]
    set second [expr {$gm5 / ($gds5 + 3 * $gds_sink + $g_load)}]
    dict set hand a0 [expr {$first * $second}]

    # Feedback: C1 over C1 and the virtual ground's own capacitance, the
    # pair's gates and half of each end segment's gate
    set virtual [expr {$cgg1 + $c_ends_vg / 2}]
    set feedback [expr {$c1 / ($c1 + $virtual)}]

    # The second pole of the Miller pair, the pole of the nulling resistor
    # with the first stage's node, and what remains of the zero
    set node [expr {$cgg5 + $cd1 + $cd3}]
    set load [expr {$cd5 + 3 * $cd_sink + $cg_out + $c_ends_out / 2 + $c1 * $virtual / ($c1 + $virtual)}]
    set pole2 [expr {$gm5 * $cc / ($node * $load + $cc * ($node + $load))}]
    set pole3 [expr {1 / ($rz * $node)}]
    set zero [expr {$cc * (1 / $gm5 - $rz)}]

    # Crossover: gm1 / (2 pi Cc) times the feedback, where that pole-zero
    # set brings the loop to unity. The zero sits near the crossover, so
    # its magnitude and the poles' count.
    set low 1e3
    set high 1e8
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set omega [expr {2 * $pi * $middle}]
        set gain [expr {$feedback * $gm1 / ($omega * $cc) * sqrt(1 + ($omega * $zero) ** 2)
            / sqrt((1 + ($omega / $pole2) ** 2) * (1 + ($omega / $pole3) ** 2))}]
        if {$gain > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossover $middle
    dict set hand crossover_hz $crossover

    # Margin at that crossover
    set omega [expr {2 * $pi * $crossover}]
    set lag [expr {atan($omega / $pole2) + atan($omega / $pole3) + atan($omega * $zero)}]
    dict set hand pm_dm_deg [expr {90 - $lag * 180 / $pi}]

    # Common-mode loop: the feedback pairs' gm into CMC, mirrored to the
    # loads, integrated on Cc, with the pole of the diode CMC on its gates
    set crossover_cm [expr {$gm_cm * $gm3 / $gm_diode / (2 * $pi * $cc)}]
    dict set hand crossover_cm_hz $crossover_cm
    set omega [expr {2 * $pi * $crossover_cm}]
    set lag [expr {atan($omega * $c_cmc / $gm_diode) + atan($omega / $pole2) + atan($omega / $pole3) + atan($omega * $zero)}]
    dict set hand pm_cm_deg [expr {90 - $lag * 180 / $pi}]

    # Supply: IBIAS, the tail of two units, six sinks, two feedback tails
    # and the start-up's two 0.42/20 um branches, against 4/16 um units
    set ratios [expr {1 + 2 + 6 + 2 + 2 * (0.42 / 20) / (4.0 / 16)}]
    dict set hand idd_ua [expr {$ratios * $ibias * 1e6}]
    dict set hand ibias_share_pct [expr {100 / $ratios}]

    # Common-mode error: the feedback pairs must pass the diode current that
    # the loads need, which differs from half their tails' current by the
    # mirrors' ratio errors, and the loop gain is large enough that this
    # difference over the pairs' gm is the output's offset from VCM
    set needed [expr {$id_tail / 2 * $id_cmc / $id3}]
    dict set hand cm_error_mv [expr {1e3 * ($needed - $id_cmtails / 2) / $gm_cm}]
    return $hand
}

# OTA A's noise at the filter's output from 10 to 110 Hz by hand: the input
# density as a / f + b through its figures at 10 and 100 Hz, the gain taken
# straight between its figures at 10 and 100 Hz and on to 110 Hz, summed in
# 1 Hz steps, in uVrms
proc noise_out_hand {figures} {
    set low [expr {[figure $figures noise_10hz_nv] * 1e-9}]
    set high [expr {[figure $figures noise_100hz_nv] * 1e-9}]
    set gain_low [figure $figures noise_gain_10hz]
    set gain_high [figure $figures noise_gain_100hz]
    set a [expr {($low ** 2 - $high ** 2) / (1.0 / 10 - 1.0 / 100)}]
    set b [expr {$high ** 2 - $a / 100}]
    set sum 0.0
    for {set f 10.5} {$f < 110} {set f [expr {$f + 1}]} {
        set gain [expr {$gain_low + ($gain_high - $gain_low) * ($f - 10) / 90}]
        set sum [expr {$sum + ($a / $f + $b) * $gain ** 2}]
    }
    expr {1e6 * sqrt($sum)}
}

# Input noise density of the OTA in nV/sqrt(Hz) at each frequency of an
# ngspice ASCII noise plot: the device totals whose names hold ".xota.",
# their parts left out, over the gain to the output
proc ota_noise {path} {
    if {![file readable $path]} {
        return -code error "cannot read the noise plot $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^No. Variables:\s*(\d+)\s*$} $text -> count] || ![regexp -line {^No. Points:\s*(\d+)\s*$} $text -> points]} {
        return -code error "$path has no variable or point count"
    }
    set lines [split $text \n]
    set first [lsearch -exact $lines Variables:]
    set last [lsearch -exact $lines Values:]
    if {$first < 0 || $last < $first} {
        return -code error "$path has no variables and values"
    }
    set names [lmap line [lrange $lines $first+1 $last-1] {lindex $line 1}]
    set body [join [lrange $lines $last+1 end] " "]
    if {[llength $names] != $count} {
        return -code error "$path names [llength $names] variables, not $count"
    }
    set numbers [regexp -all -inline {\S+} $body]
    if {[llength $numbers] != $points * ($count + 1)} {
        return -code error "$path holds [llength $numbers] values, not $points points of $count variables"
    }
    foreach number $numbers {
        if {![is_real $number]} {
            return -code error "$path holds '$number', not a number"
        }
    }
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {$name ni $names} {
            return -code error "$path has no $name"
        }
    }
    set known {}
    foreach name $names {
        dict set known $name 1
    }
    set devices {}
    foreach name $names {
        if {![string match *.xota.* $name]} {
            continue
        }
        set part 0
        foreach cut [regexp -all -inline -indices {[._]} $name] {
            if {[dict exists $known [string range $name 0 [lindex $cut 0]-1]]} {
                set part 1
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    if {![llength $devices]} {
        return -code error "$path has no device of the OTA"
    }
    set densities {}
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $numbers [expr {$point * ($count + 1) + 1}] [expr {($point + 1) * ($count + 1)}]]
        set sum 0.0
        foreach name $devices {
            set sum [expr {$sum + [lindex $row [lsearch -exact $names $name]] ** 2}]
        }
        set gain [expr {[lindex $row [lsearch -exact $names onoise_spectrum]] / [lindex $row [lsearch -exact $names inoise_spectrum]]}]
        lappend densities [lindex $row [lsearch -exact $names frequency]] [expr {1e9 * sqrt($sum) / $gain}]
    }
    return $densities
}

# The bench with a shorter lock, for the runs that must fail
proc refused_run {name replacements} {
    global scratch
    set folder [file join $scratch ota_$name]
    file delete -force $folder
    set deck [deck_copy bench/ota.sp $folder $replacements]
    list [catch {bench_values $deck [file join $folder run]} output] $output
}

# One run at tt, 27 C with the operating-point figures and the in-circuit noise
set handle [open [file join $cases oppoint.control]]
set extras [read $handle]
close $handle
set folder [file join $scratch ota_hand]
file delete -force $folder
set deck [deck_copy bench/ota.sp $folder [list .endc "$extras.endc"]]
set figures [bench_values $deck [file join $folder run]]
set hand [ota_hand $figures]

# tt 27 C: crossover 303.9 kHz against 257.2 kHz by hand
test ota-1.1 {the crossover against gm1 / (2 pi Cc) times the feedback factor within 20 %, and twice or half of it not} {
    set measured [figure $figures crossover_hz]
    set estimate [dict get $hand crossover_hz]
    list [within $measured $estimate 0.2] [within $measured [expr {2 * $estimate}] 0.2] [within $measured [expr {$estimate / 2}] 0.2]
} {1 0 0}

# tt 27 C: 75.11 dB against 75.08 dB by hand
test ota-1.2 {A0 against the stages' gm / gds with G12's load within 10 %, and twice or half of it not} {
    set measured [expr {10 ** ([figure $figures a0_db] / 20)}]
    set estimate [dict get $hand a0]
    list [within $measured $estimate 0.1] [within $measured [expr {2 * $estimate}] 0.1] [within $measured [expr {$estimate / 2}] 0.1]
} {1 0 0}

# tt 27 C: margin 98.3 degrees against 81.5 by hand, a listed miss; with the
# nulling resistor doubled or halved the hand figure gives 77.5 and 70.3
test ota-1.3 {the differential margin within 6 degrees of the pole and zero estimate, and not of the estimate with the nulling resistor doubled or halved} {
    set measured [figure $figures pm_dm_deg]
    lmap scale {1 2 0.5} {
        expr {abs($measured - [dict get [ota_hand $figures $scale] pm_dm_deg]) <= 6}
    }
} {1 0 0}

test ota-1.4 {the two-injection margin within 5 degrees of the hand estimate, and a voltage injection alone not} {
    set estimate [dict get $hand pm_dm_deg]
    list [expr {abs([figure $figures pm_dm_deg] - $estimate) <= 5}] \
        [expr {abs(180 + [figure $figures one_phase_deg] - $estimate) <= 5}]
} {1 0}

# tt 27 C: 47.7 kHz against 53.6 kHz by hand
test ota-1.5 {the common-mode crossover against the feedback pairs' gm / (2 pi Cc) within 20 %, and twice or half of it not} {
    set measured [figure $figures crossover_cm_hz]
    set estimate [dict get $hand crossover_cm_hz]
    list [within $measured $estimate 0.2] [within $measured [expr {2 * $estimate}] 0.2] [within $measured [expr {$estimate / 2}] 0.2]
} {1 0 0}

# tt 27 C: margin 76.2 degrees against 68.6 by hand, a listed miss; most of the lag the pole of CMC
test ota-1.6 {the common-mode margin's lag past 90 degrees against the poles of CMC and the Miller pair within 25 %, and twice or half of it not} {
    set measured [expr {90 - [figure $figures pm_cm_deg]}]
    set estimate [expr {90 - [dict get $hand pm_cm_deg]}]
    list [within $measured $estimate 0.25] [within $measured [expr {2 * $estimate}] 0.25] [within $measured [expr {$estimate / 2}] 0.25]
} {1 0 0}

# tt 27 C: 2.819 uA against 11.168 x 0.25 uA = 2.792 uA
test ota-1.7 {the supply current and IBIAS's share against the mirror ratios within 5 %, and twice or half of them not} {
    set rows {}
    foreach name {idd_ua ibias_share_pct} {
        set measured [figure $figures $name]
        set estimate [dict get $hand $name]
        lappend rows [within $measured $estimate 0.05] [within $measured [expr {2 * $estimate}] 0.05] [within $measured [expr {$estimate / 2}] 0.05]
    }
    set rows
} {1 0 0 1 0 0}

# tt 27 C: 5.00 mV against 4.92 mV by hand
test ota-1.8 {the common-mode error against the mirrors' ratio error over the feedback pairs' gm within 20 %, and twice or half of it not} {
    set measured [figure $figures cm_error_mv]
    set estimate [dict get $hand cm_error_mv]
    list [within $measured $estimate 0.2] [within $measured [expr {2 * $estimate}] 0.2] [within $measured [expr {$estimate / 2}] 0.2]
} {1 0 0}

# The twin gives 456.5 and 164.9 nV at 10 and 100 Hz (tt 27 C)
test ota-1.9 {the twin's input noise against the OTA's own devices in the circuit over the gain from one input within 2 %, and twice or half of it not} {
    set rows {}
    foreach {frequency density} [ota_noise [file join $folder run ota_noise.raw]] name {noise_10hz_nv noise_100hz_nv} {
        set measured [figure $figures $name]
        lappend rows [format %g $frequency] [within $measured $density 0.02] [within $measured [expr {2 * $density}] 0.02] \
            [within $measured [expr {$density / 2}] 0.02]
    }
    set rows
} {10 1 0 0 100 1 0 0}

# 0.12646 V against 0.12678 V with the study's ideal amplifiers
test ota-1.10 {the lock within 1 % of the study's at tt_27, and twice or half of it not} {
    set handle [open [file join $root tests cases biquad_study study_tt_27.txt]]
    regexp -line {^vc_lock_v = (\S+)$} [read $handle] -> study
    close $handle
    set measured [figure $figures vc_lock_v]
    list [within $measured $study 0.01] [within $measured [expr {2 * $study}] 0.01] [within $measured [expr {$study / 2}] 0.01]
} {1 0 0}

# Refusals of the bench

# tt 27 C: 20.9 uVrms against 20.4 uVrms by hand
test ota-1.11 {OTA A's noise at the output against the densities and gains at 10 and 100 Hz within 15 %, and twice or half of it not} {
    set measured [figure $figures noise_out_uvrms]
    set estimate [noise_out_hand $figures]
    list [within $measured $estimate 0.15] [within $measured [expr {2 * $estimate}] 0.15] [within $measured [expr {$estimate / 2}] 0.15]
} {1 0 0}

test ota-2.1 {a lock bracket without a sign change fails the run} {
    lassign [refused_run nolock {{locktop=1.2} {locktop=0.02}}] status output
    list $status [regexp {no lock between 0.01 and 0.02 V} $output]
} {1 1}

test ota-2.2 {a measure that finds no crossing fails the run} {
    lassign [refused_run nocrossing {{alter vcmpin ac = 1
ac dec 20 100 10meg} {alter vcmpin ac = 1
ac dec 20 100 1k}}] status output
    list $status [regexp {crossover_cm_hz} $output]
} {1 1}

# Re(1/A) scaled by -1e-4 and by 1e-4 of itself
test ota-2.3 {Re(1/A) just below zero fails the run and just above it passes} {
    set line {let inverse = real((v(otainp) - v(otainn)) / (v(aoutp) - v(aoutn)))}
    lassign [refused_run inverse_below [list $line "$line * -1e-4"]] below output
    set flagged [regexp {Re\(1/A\) at 100 Hz is -} $output]
    lassign [refused_run inverse_above [list $line "$line * 1e-4"]] above values
    list $below $flagged $above [expr {!$above && [dict get $values a0_db] > 150}]
} {1 1 0 1}

# The twin's outputs held 55 uV apart each way (110 uV in all), and 45 uV
# each way, against the limit of 100 uV
test ota-2.4 {a noise twin 110 uV off the OTA's terminals fails the run and one 90 uV off passes} {
    lassign [refused_run twin_off {{let held = v(aoutp)} {let held = v(aoutp) + 55e-6} {let held = v(aoutn)} {let held = v(aoutn) - 55e-6}}] off output
    set flagged [regexp {noise twin's terminals sit} $output]
    lassign [refused_run twin_near {{let held = v(aoutp)} {let held = v(aoutp) + 45e-6} {let held = v(aoutn)} {let held = v(aoutn) - 45e-6}}] near values
    list $off $flagged $near [dict exists $values noise_10hz_nv]
} {1 1 0 1}

test ota-2.5 {a bench that cannot load the OTA's netlist fails} {
    lassign [refused_run missing {lsf_ota.spice lsf_ota_missing.spice}] status output
    list $status [regexp {lsf_ota_missing.spice} $output]
} {1 1}

# Refusals of the hand checks

test ota-3.1 {a missing or garbled figure fails} {
    list [error_of {figure {a 1.5} b}] [error_of {figure {a 1.5.2} a}] [figure {a -2e-3} a]
} {{no figure b} {figure a is '1.5.2', not a number} -2e-3}

test ota-3.2 {the hand figures fail without one operating-point figure} {
    error_of {ota_hand [dict remove $figures hand_gm5]}
} {no figure hand_gm5}

# The OTA's m1 and m2 give 3 and 4, then 6 and 8, times 1e-8 (their parts,
# each 1, are left out, and so is xq's m3): 50 and 100 nV over a gain of 10
test ota-3.3 {the OTA's noise sums its devices' totals and not their parts or other devices} {
    set rows {}
    foreach {frequency density} [ota_noise [file join $cases noise_small.raw]] {
        lappend rows [format %g $frequency] [format %.6g $density]
    }
    set rows
} {10 5 100 10}

test ota-3.4 {a noise plot that is missing, garbled, short or without the spectra fails} {
    list [regexp {cannot read} [error_of {ota_noise [file join $cases noise_missing.raw]}]] \
        [error_of {ota_noise [file join $cases noise_garbled.raw]}] \
        [regexp {holds 19 values, not 2 points of 9 variables} [error_of {ota_noise [file join $cases noise_short.raw]}]] \
        [regexp {has no inoise_spectrum} [error_of {ota_noise [file join $cases noise_nospectrum.raw]}]]
} [list 1 "[file join $cases noise_garbled.raw] holds '1.0e-9x', not a number" 1 1]

cleanupTests
