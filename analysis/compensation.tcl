source [file join [file dirname [info script]] models.tcl]

namespace eval sizing {
    # A compensation capacitor must buy at least this much depth
    variable compensation_gain_db 1.0
}

# Compensation

proc sizing::least_depth {corners ratio qp} {
    set least ""
    dict for {corner figures} $corners {
        set depth [depth_db [expr {[dict get $figures phase_a] - $ratio}] [dict get $figures phase_12] $qp]
        if {$least eq "" || $depth < $least} {
            set least $depth
        }
    }
    return $least
}

# A capacitor Cc beside Gin turns integrator A's phase by Cc / C at the lock,
# a lag when it comes from the opposite input phase (beside the cross pair)
# and a lead from the same phase (beside the direct pair).  Drawn from the
# same MIM as C, the ratio holds at every corner.  The least depth has a
# single peak in the ratio, so a ternary search finds it.
#
# We use the pair that gives the largest least depth even when the corners
# already meet the allotment, because with none the compensation bench
# compares a netlist with itself.  None is used only when that pair rounds
# to 0 fF or buys less than compensation_gain_db.
proc sizing::choose_compensation {corners qp c_pf} {
    variable compensation_gain_db
    variable phase_allotment_deg

    # Inputs
    if {![dict size $corners]} {
        error "no corners to choose a compensation capacitor for"
    }
    dict for {corner figures} $corners {
        foreach name {phase_a phase_12} {
            if {![dict exists $figures $name]} {
                error "$corner has no $name figure for the compensation"
            }
            if {![finite [dict get $figures $name]]} {
                error "$corner has no $name figure for the compensation ('[dict get $figures $name]')"
            }
        }
    }

    # Largest least depth
    set span 0.0
    dict for {corner figures} $corners {
        set span [expr {max($span, abs([dict get $figures phase_a]) + abs([dict get $figures phase_12]))}]
    }
    set low [expr {-2 * $span}]
    set high [expr {2 * $span}]
    for {set step 0} {$step < 200} {incr step} {
        set first [expr {$low + ($high - $low) / 3}]
        set second [expr {$high - ($high - $low) / 3}]
        if {[least_depth $corners $first $qp] < [least_depth $corners $second $qp]} {
            set low $first
        } else {
            set high $second
        }
    }
    set best_ff [expr {round(($low + $high) / 2 * $c_pf * 1e4) / 10.0}]
    set ratio [expr {$best_ff * 1e-3 / $c_pf}]
    set without [least_depth $corners 0.0 $qp]
    set with [least_depth $corners $ratio $qp]
    set kind [expr {$best_ff > 0 ? "cross" : ($best_ff < 0 ? "direct" : "none")}]
    set best [format "%.1f fF %s" [expr {abs($best_ff)}] \
        [expr {$kind eq "cross" ? "from the opposite input phase" : "from the same input phase"}]]

    # Phase error without it
    set phases {}
    set sizes {}
    dict for {corner figures} $corners {
        dict set phases $corner [dict get $figures phase_a]
        dict set sizes $corner [expr {abs([dict get $figures phase_a])}]
    }
    lassign [pick $sizes greatest] worst_corner worst_value
    lassign [pick $phases greatest] lead_corner lead_value
    lassign [pick $phases least] lag_corner lag_value
    set worst_deg [degrees $worst_value]
    if {$worst_deg <= $phase_allotment_deg} {
        set reason [format "without it the phase error at integrator A is at most %.3f degrees (%s), within the %g degree allotment" \
            $worst_deg $worst_corner $phase_allotment_deg]
    } else {
        set reason [format "without it the phase error at integrator A reaches %.3f degrees at %s, past the %g degree allotment" \
            $worst_deg $worst_corner $phase_allotment_deg]
    }

    # Pick
    if {$kind eq "none"} {
        append reason [format ", and the least depth is %.1f dB without and with the best capacitor, which rounds to 0 fF" $without]
        return [dict create kind none c_ff 0.0 ratio 0.0 without $without with $without reason $reason]
    }
    if {$with - $without < $compensation_gain_db} {
        append reason [format ", and the best capacitor, %s, would raise the least depth only from %.1f to %.1f dB (%.2f dB), less than the %g dB a capacitor must buy, since integrator A runs from %.3f degrees at %s to %.3f degrees at %s and one capacitor turns every corner alike" \
            $best $without $with [expr {$with - $without}] $compensation_gain_db [degrees $lag_value] $lag_corner [degrees $lead_value] $lead_corner]
        return [dict create kind none c_ff 0.0 ratio 0.0 without $without with $without reason $reason]
    }
    append reason [format ", and with it the least depth over the corners rises from %.1f to %.1f dB, the most that one capacitor gives" \
        $without $with]
    dict create kind $kind c_ff [expr {abs($best_ff)}] ratio $ratio without $without with $with reason $reason
}

# Corners that bound the chosen capacitor: the shallowest of those that a
# slightly larger capacitor would deepen, and of those it would make
# shallower, each as {corner depth}, or "" when no corner moves that way.
proc sizing::compensation_bounds {corners qp ratio} {
    set step [expr {$ratio < 0 ? -1e-6 : 1e-6}]
    set gaining {}
    set losing {}
    dict for {corner figures} $corners {
        set phase_a [dict get $figures phase_a]
        set phase_12 [dict get $figures phase_12]
        set depth [depth_db [expr {$phase_a - $ratio}] $phase_12 $qp]
        set larger [depth_db [expr {$phase_a - $ratio - $step}] $phase_12 $qp]
        if {$larger > $depth} {
            dict set gaining $corner $depth
        } elseif {$larger < $depth} {
            dict set losing $corner $depth
        }
    }
    set bounds {}
    foreach group [list $gaining $losing] {
        lappend bounds [expr {[dict size $group] ? [pick $group least] : ""}]
    }
    return $bounds
}
