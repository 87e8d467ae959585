#!/usr/bin/env tclsh
# Runs one bench deck at one corner outside signoff and prints its figures.
# usage: tclsh bench/run.tcl DECK OUTDIR ?-process tt? ?-temp 27? ?-res typ? ?-cap typ? ?-vdd 1.2? ?-seed N? ?-params "NAME=VALUE ..."?

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# One real number as ngspice or a user writes it
set real_pattern {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc is_real {text} {
    global real_pattern
    expr {[regexp "^$real_pattern\$" $text] && abs(double($text)) <= 1.7976931348623157e308}
}

# Sections of the kit's library, in the order it gives them
proc kit_sections {library} {
    set handle [open $library]
    set text [read $handle]
    close $handle
    set sections {}
    foreach {- name} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} $text] {
        lappend sections $name
    }
    return $sections
}

# Resistor and capacitor corners the kit pairs, typ standing for its typical files
proc kit_passive_pairs {library} {
    set pairs {}
    foreach path [lsort [glob -nocomplain -directory [file join [file dirname $library] rescap] res_*__cap_*.spice]] {
        if {[regexp {^res_([a-z]+)__cap_([a-z]+)\.spice$} [file tail $path] -> res cap]} {
            lappend pairs [string map {typical typ} "$res $cap"]
        }
    }
    return $pairs
}

# Model lines of one section, nested sections written out
proc model_lines {library section} {
    set handle [open $library]
    set text [read $handle]
    close $handle
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.lib\\s+$section\\s*$" $line]} {
            set inside 1
        } elseif {$inside && [string match .endl* $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        fail "no section $section in $library"
    }
    set folder [file dirname $library]
    set lines {}
    foreach line $body {
        set words [regsub -all {["']} $line {}]
        if {[regexp {^\.lib\s+(\S+)\s+(\S+)} $words -> file inner]} {
            lappend lines {*}[model_lines [file join $folder $file] $inner]
        } elseif {[regexp {^\.include\s+(\S+)} $words -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# The kit pairs passive corners with typical transistors only, so the
# process section is written out and its passive corner swapped in.
proc swap_passives {lines process res cap} {
    if {$res eq "typ" && $cap eq "typ"} {
        return $lines
    }
    set swaps [list res_typical__cap_typical res_${res}__cap_$cap res_nom res_$res cap_nom cap_$cap]
    foreach {from to} $swaps {
        if {![llength [lsearch -all -glob $lines *$from*]]} {
            fail "-process $process brings its own passive corner, so -res and -cap must stay typ"
        }
    }
    return [lmap line $lines {string map $swaps $line}]
}

# Figures are the NAME = VALUE lines of the ngspice log. A measure may follow
# its value with its position (at=, with=, from= to=, targ= trig=), and
# anything else after the value is refused.
proc read_figures {text} {
    global real_pattern
    set position "(?:\\s+(?:at|with|from|to|targ|trig)=\\s*$real_pattern)*"
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^([^\s=]+)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        if {![regexp {^[A-Za-z]\w*$} $name]} {
            return -code error "printed '$line', and '$name' is not a figure name"
        }
        if {![regexp "^\\s*($real_pattern)$position\\s*\$" $rest -> value] || ![is_real $value]} {
            return -code error "printed $name = '[string trim $rest]', which is not one plain real number"
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            return -code error "printed $name twice, as [dict get $values $name] and $value"
        }
        if {![dict exists $values $name]} {
            dict set values $name $value
        }
    }
    if {![dict size $values]} {
        return -code error "printed no figures"
    }
    return $values
}

proc run_bench {deck outdir options} {
    array set corner {-process tt -temp 27 -res typ -cap typ -vdd 1.2 -seed {} -params {}}
    foreach {name value} $options {
        if {![info exists corner($name)]} {
            fail "unknown option $name (known: [join [lsort [array names corner]] {, }])"
        }
    }
    array set corner $options

    # Options, deck and kit, all before anything is written
    set params {}
    foreach word $corner(-params) {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            fail "parameter '$word' is not NAME=VALUE"
        }
        dict set params $name $value
    }
    if {![is_real $corner(-temp)]} {
        fail "-temp $corner(-temp) is not a number"
    }
    if {![is_real $corner(-vdd)] || $corner(-vdd) <= 0} {
        fail "-vdd $corner(-vdd) is not a positive number"
    }
    if {[dict exists $options -seed] && ![regexp {^[1-9][0-9]{0,8}$} $corner(-seed)]} {
        fail "-seed $corner(-seed) is not a whole number from 1 to 999999999"
    }
    if {![file readable $deck]} {
        fail "cannot read deck $deck"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fail "cannot read the kit's library $library (PDK_ROOT is $::env(PDK_ROOT))"
    }
    set sections [kit_sections $library]
    if {$corner(-process) ni $sections} {
        fail "-process $corner(-process) is not a section of $library (known: [join $sections {, }])"
    }
    set pairs [kit_passive_pairs $library]
    foreach option {-res -cap} index {0 1} {
        set known [lsort -unique [lmap pair $pairs {lindex $pair $index}]]
        if {$corner($option) ni $known} {
            fail "$option $corner($option) is not a corner of the kit (known: [join $known {, }])"
        }
    }
    if {[list $corner(-res) $corner(-cap)] ni $pairs} {
        fail "-res $corner(-res) -cap $corner(-cap) is not a pair of the kit (known: [join [lmap pair $pairs {join $pair /}] {, }])"
    }
    set models [swap_passives [model_lines $library $corner(-process)] $corner(-process) $corner(-res) $corner(-cap)]
    foreach line $models {
        if {[regexp {^\.include\s+(.+)$} $line -> file] && ![file readable $file]} {
            fail "the kit has no $file for -process $corner(-process) -res $corner(-res) -cap $corner(-cap)"
        }
    }

    # The supply is replaced wherever the deck sets it, and must be there when asked for
    set settings [dict merge [dict create vdd $corner(-vdd)] $params]
    set asked [dict keys $params]
    if {[dict exists $options -vdd]} {
        lappend asked vdd
    }

    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set folder [file dirname [file normalize $deck]]
    set output {}
    set loaded 0
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\.lib\s} $line]} {
            lappend output {*}$models
            if {$corner(-seed) ne ""} {
                lappend output ".option seed=$corner(-seed)"
            }
            lappend output ".temp $corner(-temp)"
            incr loaded
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set path [file join $folder $file]
            if {![file readable $path]} {
                fail "$deck includes $file, which cannot be read"
            }
            lappend output ".include $path"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            dict for {name value} $settings {
                if {[regsub "(\\s)$name=\\S+" $line "\\1$name=$value" line]} {
                    dict set found $name 1
                }
            }
            lappend output $line
        } else {
            lappend output $line
        }
    }
    if {$loaded != 1} {
        fail "$deck must load the models with exactly one .lib line"
    }
    if {$corner(-seed) ne "" && [llength [lsearch -all -regexp $lines {(?i)^\.opt\w*\s.*\mseed\s*=}]]} {
        fail "-seed is given but $deck sets its own seed"
    }
    foreach name $asked {
        if {![dict exists $found $name] && $name eq "vdd"} {
            fail "-vdd is given but $deck has no .param vdd"
        } elseif {![dict exists $found $name]} {
            fail "$deck has no .param $name"
        }
    }

    # Run folder, removed again if this run made it and fails before ngspice logs anything
    set created [expr {![file exists $outdir]}]
    set log [file join $outdir run.log]
    set warnings [file join $outdir run.err]
    set copy [file join $outdir [file tail $deck]]
    if {[catch {
        file mkdir $outdir
        file delete -force $log $warnings
        set handle [open $copy w]
        puts $handle [join $output \n]
        close $handle
        set handle [open [file join $outdir .spiceinit] w]
        puts $handle "set num_threads=1"
        close $handle
    } message]} {
        if {$created} {
            file delete -force $outdir
        }
        fail "cannot write the run folder $outdir: $message"
    }

    set ::env(OMP_NUM_THREADS) 1
    # ngspice buffers its standard output and not its warnings, so one file
    # for both can split a figure's line in two.
    set here [pwd]
    cd $outdir
    set status [catch {exec ngspice -b [file tail $copy] < /dev/null > $log 2> $warnings} message]
    cd $here
    set text {}
    foreach file [list $log $warnings] {
        set handle [open $file]
        lappend text [read $handle]
        close $handle
    }
    set problems [regexp -all -inline -line {^.*(?:Error|error:|fatal|failed|not available|Undefined).*$} [join $text \n]]
    if {$status || [llength $problems]} {
        fail "$deck at $corner(-process) $corner(-temp) C: [lindex [concat $problems [list $message]] 0] (see $log and $warnings)"
    }
    if {[catch {read_figures [lindex $text 0]} values]} {
        fail "$deck $values (see $log)"
    }
    return $values
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        fail "usage: tclsh bench/run.tcl DECK OUTDIR ?-process P? ?-temp T? ?-res R? ?-cap C? ?-vdd V? ?-seed N? ?-params \"NAME=VALUE ...\"?"
    }
    set outdir [file normalize [lindex $argv 1]]
    dict for {name value} [run_bench [lindex $argv 0] $outdir [lrange $argv 2 end]] {
        puts "$name = $value"
    }
}
