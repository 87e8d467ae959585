# Prints the number of Magic's full-rule DRC errors in LSF_CELL from LSF_MAGDIR
# Magic would open a missing cell as a new empty one, which has no errors
if {![file exists [file join $env(LSF_MAGDIR) $env(LSF_CELL).mag]]} {
    puts "error: no $env(LSF_CELL).mag in $env(LSF_MAGDIR)"
    exit 1
}
addpath $env(LSF_MAGDIR)
load $env(LSF_CELL) -silent
select top cell
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why"
    incr count [llength $boxes]
}
puts "drc errors $count"
exit 0
