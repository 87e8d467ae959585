#!/usr/bin/env tclsh
# Devices of the hand-written netlists against the devices the design may use

namespace eval devices {
    # Transistors and their shortest L in um, the lvt gate rule (poly.1b)
    variable transistors {
        sky130_fd_pr__nfet_01v8_lvt 0.35
        sky130_fd_pr__pfet_01v8_lvt 0.35
        sky130_fd_pr__nfet_03v3_nvt {}
    }
    variable capacitors {sky130_fd_pr__cap_mim_m3_1}

    # Every resistor subcircuit of the kit is allowed
    variable resistor_pattern sky130_fd_pr__res_*

    # Kit files under libs.tech/combined
    variable kit_files {
        continuous/models_fet.spice
        continuous/models_capacitors.spice
        continuous/models_resistors.spice
        rescap/sky130_fd_pr__model__res.model.spice
    }

    variable ideal_elements {R C L E F G H B V I}
    variable controls {.subckt .ends .param .global .end}
}

# Statements of a SPICE text as {line text}, comments dropped and + lines joined
proc devices::statements {text path faults_name} {
    upvar 1 $faults_name faults
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(^|\s)[$;].*$} [string trimright $line \r] "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                lappend faults "$path:$number: continuation line with no statement before it"
                continue
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Words of a statement, with name = value written as one word
proc devices::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

# Positional words up to the first name=value, then the parameters. A positional
# word after a parameter, or a parameter without its name or value, is an error.
proc devices::split_words {words} {
    set positional {}
    set parameters {}
    foreach word $words {
        if {[string first = $word] < 0} {
            if {[dict size $parameters]} {
                error "'$word' follows the parameters"
            }
            lappend positional $word
            continue
        }
        if {![regexp {^([^=]+)=([^=]+)$} $word -> name value]} {
            error "cannot read parameter '$word'"
        }
        dict set parameters [string tolower $name] $value
    }
    return [list $positional $parameters]
}

# Subcircuits of the kit: lower-case name to terminal count
proc devices::kit_subcircuits {} {
    global env
    variable kit_files
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set kit {}
    foreach name $kit_files {
        set path [file join $combined $name]
        if {[catch {open $path} handle]} {
            error "cannot read the kit's $name under $combined"
        }
        set text [read $handle]
        close $handle

        # A subcircuit line we cannot read is left out, so its devices fail as unknown
        foreach block [regexp -all -inline -line {^\.subckt\s.*(?:\n\+.*)*} $text] {
            if {![catch {devices::split_words [lrange [devices::words [string map {\n+ " "} $block]] 1 end]} result]} {
                set positional [lindex $result 0]
                dict set kit [string tolower [lindex $positional 0]] [expr {[llength $positional] - 1}]
            }
        }
    }
    return $kit
}

# Netlist files named by the paths: folders are searched for *.spice, files taken as given
proc devices::netlist_files {paths faults_name} {
    upvar 1 $faults_name faults
    set files {}
    if {![llength $paths]} {
        lappend faults "no netlist folder or file given"
    }
    foreach path $paths {
        if {[file isdirectory $path]} {
            set found [devices::spice_files $path]
            if {![llength $found]} {
                lappend faults "$path: no .spice netlist in the folder"
            }
            lappend files {*}$found
        } elseif {[file isfile $path]} {
            lappend files $path
        } else {
            lappend faults "$path: no such file or folder"
        }
    }
    return [lsort -unique $files]
}

proc devices::spice_files {folder} {
    set files [glob -nocomplain -types f -directory $folder *.spice]
    foreach inner [glob -nocomplain -types d -directory $folder *] {
        lappend files {*}[devices::spice_files $inner]
    }
    return [lsort $files]
}

# Checks the netlists together. Returns a dict of faults, files and devices.
proc devices::check {paths} {
    variable transistors
    variable capacitors
    variable resistor_pattern
    variable ideal_elements
    variable controls

    set faults {}
    set files [devices::netlist_files $paths faults]

    set kit [devices::kit_subcircuits]
    foreach name [concat [dict keys $transistors] $capacitors] {
        if {![dict exists $kit $name]} {
            error "the kit has no subcircuit $name"
        }
    }
    set passives {}
    foreach name [dict keys $kit] {
        if {$name in $capacitors || [string match $resistor_pattern $name]} {
            dict set passives $name [dict get $kit $name]
        }
    }

    # Subcircuits defined here, and the device lines
    set defined {}
    set devices {}
    foreach path $files {
        if {[catch {open $path} handle]} {
            lappend faults "$path: cannot be read"
            continue
        }
        set text [read $handle]
        close $handle
        set open ""
        set count 0
        foreach statement [devices::statements $text $path faults] {
            lassign $statement number line
            set words [devices::words $line]
            set first [string tolower [lindex $words 0]]
            if {[string index $first 0] ne "."} {
                lappend devices [list $path $number $line]
                continue
            }
            if {$first ni $controls} {
                lappend faults "$path:$number: control line $first is not allowed in a netlist"
                continue
            }
            if {$first eq ".subckt"} {
                if {[catch {devices::split_words [lrange $words 1 end]} result]} {
                    lappend faults "$path:$number: .subckt: $result"
                    continue
                }
                set positional [lindex $result 0]
                set name [string tolower [lindex $positional 0]]
                if {$name eq ""} {
                    lappend faults "$path:$number: .subckt without a name"
                } elseif {$open ne ""} {
                    lappend faults "$path:$number: .subckt $name inside $open"
                } elseif {[string match sky130_* $name]} {
                    lappend faults "$path:$number: .subckt $name takes a name of the kit"
                } elseif {[dict exists $defined $name]} {
                    lassign [dict get $defined $name] - where
                    lappend faults "$path:$number: .subckt $name is defined again, first at $where"
                } else {
                    dict set defined $name [list [expr {[llength $positional] - 1}] $path:$number]
                }
                set open $name
                incr count
            } elseif {$first eq ".ends"} {
                set name [string tolower [lindex $words 1]]
                if {$open eq ""} {
                    lappend faults "$path:$number: .ends without a .subckt"
                } elseif {$name ne "" && $name ne $open} {
                    lappend faults "$path:$number: .ends $name closes $open"
                }
                set open ""
            }
        }
        if {$open ne ""} {
            lappend faults "$path: .subckt $open has no .ends"
        }
        if {!$count} {
            lappend faults "$path: no .subckt in the netlist"
        }
    }

    # Each device against the allowed ones
    foreach device $devices {
        lassign $device path number line
        set where "$path:$number"
        set words [devices::words $line]
        set instance [lindex $words 0]
        set letter [string toupper [string index $instance 0]]
        if {$letter in $ideal_elements} {
            lappend faults "$where: $instance: ideal element ($letter) in a netlist"
            continue
        }
        if {$letter ni {X M}} {
            lappend faults "$where: $instance: element type $letter is not allowed"
            continue
        }
        if {[catch {devices::split_words [lrange $words 1 end]} result]} {
            lappend faults "$where: $instance: $result"
            continue
        }
        lassign $result positional parameters
        set model [lindex $positional end]
        set nodes [expr {[llength $positional] - 1}]
        if {$nodes < 1} {
            lappend faults "$where: $instance: cannot read the nodes and the device"
            continue
        }
        set key [string tolower $model]
        if {$letter eq "M" && $nodes != 4} {
            lappend faults "$where: $instance $model: $nodes nodes, not drain, gate, source and body"
            continue
        }

        if {[dict exists $transistors $key]} {
            set terminals 4
        } elseif {[dict exists $passives $key] && $letter eq "X"} {
            set terminals [dict get $passives $key]
        } elseif {[dict exists $defined $key] && $letter eq "X"} {
            set terminals [lindex [dict get $defined $key] 0]
        } elseif {[dict exists $defined $key] || [dict exists $passives $key]} {
            lappend faults "$where: $instance $model: an M element must name a transistor"
            continue
        } elseif {[dict exists $kit $key]} {
            lappend faults "$where: $instance $model: the kit's $model is not an allowed device"
            continue
        } elseif {[string match sky130* $key]} {
            lappend faults "$where: $instance $model: $model is not a device of the kit"
            continue
        } else {
            lappend faults "$where: $instance $model: $model is neither an allowed device nor a subcircuit of the netlists read"
            continue
        }
        if {$nodes != $terminals} {
            lappend faults "$where: $instance $model: $nodes nodes for $terminals terminals"
            continue
        }

        # Gate length of the transistors that have a limit
        if {[dict exists $transistors $key] && [dict get $transistors $key] ne ""} {
            set least [dict get $transistors $key]
            if {![dict exists $parameters l]} {
                lappend faults "$where: $instance $model: no l"
            } elseif {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [dict get $parameters l]]} {
                lappend faults "$where: $instance $model: l = '[dict get $parameters l]' is not a plain number in um"
            } elseif {[dict get $parameters l] < $least - 1e-9} {
                lappend faults "$where: $instance $model: l = [dict get $parameters l] um is below the $least um shortest lvt gate (poly.1b)"
            }
        }
    }

    return [dict create faults $faults files [llength $files] devices [llength $devices]]
}

# Command line: folders or files, the project's netlist/ when none are given
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set paths $argv
    if {![llength $paths]} {
        set paths [list [file join [file dirname [file dirname [file normalize [info script]]]] netlist]]
    }
    if {[catch {devices::check $paths} result]} {
        puts "error: the device check stopped: $result"
        exit 1
    }
    foreach fault [dict get $result faults] {
        puts "error: $fault"
    }
    if {[llength [dict get $result faults]]} {
        puts "error: [llength [dict get $result faults]] device faults"
        exit 1
    }
    puts "ok: [dict get $result devices] devices in [dict get $result files] netlists, every one allowed"
    exit 0
}
