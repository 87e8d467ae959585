# Draws one cell, chosen by LSF_GENERATOR and LSF_PARAMS, into LSF_OUTDIR

set layout_folder [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "error: $message"
    catch {lsf::discard_written}
    flush stderr
    exit 1
}

# Generator
if {![info exists ::env(LSF_GENERATOR)] || [string trim $::env(LSF_GENERATOR)] eq ""} {
    fail "LSF_GENERATOR is not set (for example lsf_mosres or lsf_quad)"
}
set generator [string trim $::env(LSF_GENERATOR)]
set generator_file [file join $layout_folder $generator.tcl]
set known {}
foreach path [lsort [glob -nocomplain -directory $layout_folder lsf_*.tcl]] {
    set name [file rootname [file tail $path]]
    if {$name ne "lsf_common"} {
        lappend known $name
    }
}
if {$generator ni $known} {
    fail "unknown generator '$generator' (known: [join $known {, }])"
}

# Parameters and output folder
set parameters [expr {[info exists ::env(LSF_PARAMS)] ? $::env(LSF_PARAMS) : ""}]
if {[catch {llength $parameters}]} {
    fail "$generator: LSF_PARAMS '$parameters' is not a list of names and values"
}
set folder [expr {[info exists ::env(LSF_OUTDIR)] && $::env(LSF_OUTDIR) ne "" ? $::env(LSF_OUTDIR) : "build/mag"}]

# Drawing
if {[catch {
    source [file join $layout_folder lsf_common.tcl]
    source $generator_file
} message]} {
    fail "$generator: $message"
}
if {[info procs ::$generator] eq ""} {
    fail "unknown generator '$generator' (layout/$generator.tcl defines no proc $generator)"
}

file mkdir $folder
if {[catch {$generator $parameters $folder} result]} {
    fail $result
}

foreach path $lsf::written {
    puts "wrote $path"
}
exit 0
