#!/usr/bin/env tclsh
# Runs one bench deck at one corner outside signoff and prints its figures.
# usage: tclsh bench/run.tcl DECK OUTDIR ?-process tt? ?-temp 27? ?-res typ? ?-cap typ? ?-vdd 1.2? ?-params "NAME=VALUE ..."?

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# The kit pairs passive corners with typical transistors only, so the
# process section is written out and its passive corner swapped in.
proc model_lines {library section res cap} {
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
            lappend lines {*}[model_lines [file join $folder $file] $inner $res $cap]
        } elseif {[regexp {^\.include\s+(\S+)} $words -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {$res ne "typ"} {
        set lines [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $lines]
    }
    return $lines
}

proc run_bench {deck outdir options} {
    array set corner {-process tt -temp 27 -res typ -cap typ -vdd 1.2 -params {}}
    foreach {name value} $options {
        if {![info exists corner($name)]} {
            fail "unknown option $name (known: [join [lsort [array names corner]] {, }])"
        }
    }
    array set corner $options
    set params {}
    foreach word $corner(-params) {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            fail "parameter '$word' is not NAME=VALUE"
        }
        dict set params $name $value
    }
    if {![file readable $deck]} {
        fail "cannot read deck $deck"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    file mkdir $outdir

    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set folder [file dirname [file normalize $deck]]
    set output {}
    set loaded 0
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\.lib\s} $line]} {
            lappend output {*}[model_lines $library $corner(-process) $corner(-res) $corner(-cap)]
            lappend output ".temp $corner(-temp)"
            incr loaded
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend output ".include [file join $folder $file]"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            if {[regexp -nocase {^\.param\s+vdd=} $line]} {
                set line [regsub {vdd=\S+} $line "vdd=$corner(-vdd)"]
            }
            dict for {name value} $params {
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
    foreach name [dict keys $params] {
        if {![dict exists $found $name]} {
            fail "$deck has no .param $name"
        }
    }
    set copy [file join $outdir [file tail $deck]]
    set handle [open $copy w]
    puts $handle [join $output \n]
    close $handle

    set handle [open [file join $outdir .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    # ngspice buffers its standard output and not its warnings, so one file
    # for both can split a figure's line in two.
    set log [file join $outdir run.log]
    set warnings [file join $outdir run.err]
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
    set values {}
    foreach {- name value} [regexp -all -inline -line {^([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)} [lindex $text 0]] {
        dict set values $name $value
    }
    if {![dict size $values]} {
        fail "$deck printed no figures (see $log)"
    }
    return $values
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        fail "usage: tclsh bench/run.tcl DECK OUTDIR ?-process P? ?-temp T? ?-res R? ?-cap C? ?-vdd V? ?-params \"NAME=VALUE ...\"?"
    }
    set outdir [file normalize [lindex $argv 1]]
    dict for {name value} [run_bench [lindex $argv 0] $outdir [lrange $argv 2 end]] {
        puts "$name = $value"
    }
}
