# Writes the device data edits into this folder from the tt_27 fixture:
#   tclsh tests/cases/devicedata_edits/make_cases.tcl

set folder [file dirname [file normalize [info script]]]
set fixture [file join [file dirname $folder] devicedata devicedata_tt_27.txt]
set points {10 25 50 75 100 125 150 175 200 250 300 400 500 600 800 1000 1200}

set handle [open $fixture]
set lines [split [string trimright [read $handle] \n] \n]
close $handle
set values {}
foreach line $lines {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set values $name $value
    }
}

proc value {name} {
    global values
    dict get $values $name
}

# Equation 1 for one 0.42 by 20 um segment, in nS
proc equation {vc} {
    set overdrive [expr {[value vcm_v] - [value vth_v]}]
    expr {[value kp_ua_v2] * 1e3 * (0.42 / 20.0) * min($vc, $overdrive)}
}

# 2 gA of the fixture at one point, which an edit of G must leave in place
proc sum {point} {
    expr {[value self_seg_ns_$point] + [value g_seg_ns_$point]}
}

proc with_g {point g} {
    set g [format %.6g $g]
    list g_seg_ns_$point $g self_seg_ns_$point [format %.7g [expr {[sum $point] - $g}]]
}

# Self-admittance at 125 mV that puts the sum a fraction off the median of
# the edited file's own sums. The edited sum moves the median, so the target
# is found again until it stands still.
proc self_125 {fraction} {
    global points
    set others [lmap point $points {
        if {$point == 125} continue
        sum $point
    }]
    set target [sum 125]
    for {set pass 0} {$pass < 10} {incr pass} {
        set sorted [lsort -real [concat $others [list $target]]]
        set median [lindex $sorted [expr {[llength $sorted] / 2}]]
        set target [expr {$median * (1 + $fraction)}]
    }
    format %.6f [expr {$target - [value g_seg_ns_125]}]
}

# name, what the edit does, then names and values to set ({} drops the name)
set cases [list \
    g10_ratio_2p001 "G at 10 mV 2.001 times equation 1, self-admittance kept to the same gA" \
        [with_g 10 [expr {2.001 * [equation 0.01]}]] \
    g10_ratio_1p998 "G at 10 mV 1.998 times equation 1, self-admittance kept to the same gA" \
        [with_g 10 [expr {1.998 * [equation 0.01]}]] \
    g10_ratio_0p499 "G at 10 mV 0.499 times equation 1, self-admittance kept to the same gA" \
        [with_g 10 [expr {0.499 * [equation 0.01]}]] \
    g10_ratio_0p501 "G at 10 mV 0.501 times equation 1, self-admittance kept to the same gA" \
        [with_g 10 [expr {0.501 * [equation 0.01]}]] \
    g125_tenth "g_seg_ns_125 a tenth of its value" \
        [list g_seg_ns_125 [format %.6g [expr {[value g_seg_ns_125] / 10.0}]]] \
    g125_overflow "g_seg_ns_125 too large for a double" \
        {g_seg_ns_125 1e400} \
    cj_underflow "cj_join_ff too small for a double" \
        {cj_join_ff 1e-400} \
    g150_falling "G at 150 mV 0.012 percent below G at 125 mV, self-admittance kept to the same gA" \
        [with_g 150 [expr {[value g_seg_ns_125] * (1 - 0.00012)}]] \
    g150_level "G at 150 mV 0.006 percent below G at 125 mV, self-admittance kept to the same gA" \
        [with_g 150 [expr {[value g_seg_ns_125] * (1 - 0.00006)}]] \
    self1200_low "the self-admittance at 1200 mV 0.012 percent below G" \
        [list self_seg_ns_1200 [format %.6g [expr {[value g_seg_ns_1200] * (1 - 0.00012)}]]] \
    self1200_level "the self-admittance at 1200 mV 0.009 percent below G" \
        [list self_seg_ns_1200 [format %.6g [expr {[value g_seg_ns_1200] * (1 - 0.00009)}]]] \
    self125_high "self-admittance plus G at 125 mV 0.1004 percent above the median" \
        [list self_seg_ns_125 [self_125 0.001004]] \
    self125_low "self-admittance plus G at 125 mV 0.1004 percent below the median" \
        [list self_seg_ns_125 [self_125 -0.001004]] \
    self125_raised "self-admittance plus G at 125 mV 0.0992 percent above the median" \
        [list self_seg_ns_125 [self_125 0.000992]] \
    self125_lowered "self-admittance plus G at 125 mV 0.0992 percent below the median" \
        [list self_seg_ns_125 [self_125 -0.000992]] \
    vth_at_vcm "vth_v equal to vcm_v" \
        [list vth_v [value vcm_v]] \
    vth_below_vcm "vth_v 1 mV below vcm_v" \
        [list vth_v [format %.6g [expr {[value vcm_v] - 0.001}]]] \
    no_vwell "no vwell_v" \
        {vwell_v {}} \
    no_bend_n6 "no bend table of the 6-segment quad" \
        [concat {*}[lmap point $points {list g_bend_n6_pct_$point {}}]] \
    vwell_1p2 "the wells on 1.2 V" \
        {vwell_v 1.2} \
]

foreach old [glob -nocomplain -directory $folder *.txt] {
    file delete $old
}

foreach {case about edits} $cases {
    set text [list "# Written by tests/cases/devicedata_edits/make_cases.tcl: tt_27 device data with $about"]
    foreach line $lines {
        if {[regexp {^(\w+) = } $line -> name] && [dict exists $edits $name]} {
            set value [dict get $edits $name]
            if {$value ne ""} {
                lappend text "$name = $value"
            }
            dict unset edits $name
            continue
        }
        lappend text $line
    }
    if {[dict size $edits]} {
        error "$case: the fixture has no [join [dict keys $edits] {, }]"
    }
    set handle [open [file join $folder $case.txt] w]
    puts $handle [join $text \n]
    close $handle
}
