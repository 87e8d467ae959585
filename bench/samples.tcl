#!/usr/bin/env tclsh
# Runs one bench deck under the kit's mismatch at seeds 1 to COUNT and prints a figure's mean and sigma.
# usage: tclsh bench/samples.tcl DECK OUTDIR FIGURE COUNT ?run.tcl options?

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Mean and sample sigma (N - 1) of a list of numbers
proc spread {values} {
    set count [llength $values]
    if {$count < 2} {
        return -code error "a spread needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

proc run_samples {deck outdir figure count options} {
    set runner [file join [file dirname [file normalize [info script]]] run.tcl]
    if {![regexp {^[1-9][0-9]*$} $count] || $count < 2} {
        fail "COUNT $count is not a whole number of 2 or more"
    }
    if {![regexp {^[A-Za-z]\w*$} $figure]} {
        fail "FIGURE '$figure' is not a figure name"
    }
    foreach {name value} $options {
        if {$name eq "-seed"} {
            fail "-seed is set here for each sample, so it cannot be given"
        }
    }
    if {![file readable $deck]} {
        fail "cannot read deck $deck"
    }

    # One run folder for each seed, and every sample must give the figure
    file mkdir $outdir
    set values {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set folder [file join $outdir seed_$seed]
        if {[catch {exec tclsh $runner $deck $folder {*}$options -seed $seed 2>@1} output]} {
            fail "seed $seed: [string trim $output]"
        }
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            fail "seed $seed: $deck printed no $figure (see $folder)"
        }
        lappend values $value
    }

    set handle [open [file join $outdir samples.txt] w]
    set seed 0
    foreach value $values {
        puts $handle "[incr seed] $value"
    }
    close $handle
    if {[llength [lsort -unique -real $values]] == 1} {
        fail "every sample gave $figure = [lindex $values 0], so the kit's mismatch is off (the process needs its _mm section)"
    }
    spread $values
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 4 || [llength $argv] % 2} {
        fail "usage: tclsh bench/samples.tcl DECK OUTDIR FIGURE COUNT ?run.tcl options?"
    }
    lassign $argv deck outdir figure count
    lassign [run_samples $deck [file normalize $outdir] $figure $count [lrange $argv 4 end]] mean sigma
    puts "${figure}_mean = [format %.6g $mean]"
    puts "${figure}_sigma = [format %.6g $sigma]"
    puts "samples = $count"
}
