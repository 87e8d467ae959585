source [file join [file dirname [info script]] common.tcl]
source [file join $root check check_devices.tcl]

set cases [file join $root tests cases devices]

# Faults of the named cases, with the case folder left out of each path
proc faults_of {args} {
    global cases
    set paths [lmap name $args {file join $cases $name}]
    string map [list $cases/ ""] [dict get [devices::check $paths] faults]
}

# The checker as a command: its exit status and output
proc check_command {args} {
    global root
    set status [catch {exec tclsh [file join $root check check_devices.tcl] {*}$args 2>@1} output]
    list $status $output
}

# Our own netlists

test dev-1.1 {every device in netlist/ is allowed} {
    dict get [devices::check [list [file join $root netlist]]] faults
} {}

test dev-1.2 {the command passes netlist/, given or by default} {
    set given [check_command [file join $root netlist]]
    set default [check_command]
    list [lindex $given 0] [regexp {^ok: \d+ devices in \d+ netlists} [lindex $given 1]] [expr {$given eq $default}]
} {0 1 1}

# Devices that are not allowed

test dev-2.1 {nfet_01v8 as a subcircuit instance fails} {
    faults_of svt_x.spice
} {{svt_x.spice:3: XA1 sky130_fd_pr__nfet_01v8: the kit's sky130_fd_pr__nfet_01v8 is not an allowed device}}

test dev-2.2 {nfet_01v8 as an M element fails} {
    faults_of svt_m.spice
} {{svt_m.spice:3: MA1 sky130_fd_pr__nfet_01v8: the kit's sky130_fd_pr__nfet_01v8 is not an allowed device}}

test dev-2.3 {nfet_01v8 named on a continuation line fails at the statement's first line} {
    faults_of svt_continued.spice
} {{svt_continued.spice:3: XA1 sky130_fd_pr__nfet_01v8: the kit's sky130_fd_pr__nfet_01v8 is not an allowed device}}

test dev-2.4 {a device of no kit fails} {
    faults_of nokit.spice
} {{nokit.spice:3: XA1 nokit_fet: nokit_fet is neither an allowed device nor a subcircuit of the netlists read}}

test dev-2.5 {a name with the kit's prefix that the kit does not have fails} {
    faults_of nokit_prefix.spice
} {{nokit_prefix.spice:3: XA1 sky130_fd_pr__nokit_fet: sky130_fd_pr__nokit_fet is not a device of the kit}}

test dev-2.6 {a kit diode fails} {
    faults_of diode.spice
} {{diode.spice:3: D1: element type D is not allowed}}

test dev-2.7 {an M element naming a capacitor, and an instance a node short, fail} {
    faults_of own_nodes.spice
} {{own_nodes.spice:7: XP1 lsf_case_pair: 3 nodes for 4 terminals} {own_nodes.spice:8: MC1 sky130_fd_pr__cap_mim_m3_1: an M element must name a transistor}}

# Allowed devices and the lvt gate length

test dev-3.1 {every allowed device, with comments and continuation lines, passes} {
    list [faults_of allowed.spice] [dict get [devices::check [list [file join $cases allowed.spice]]] devices]
} {{} 8}

test dev-3.2 {pfet_01v8_lvt at l = 0.35 um passes} {
    faults_of pfet_l035.spice
} {}

test dev-3.3 {pfet_01v8_lvt at l = 0.34 um fails} {
    faults_of pfet_l034.spice
} {{pfet_l034.spice:3: XA1 sky130_fd_pr__pfet_01v8_lvt: l = 0.34 um is below the 0.35 um shortest lvt gate (poly.1b)}}

test dev-3.4 {nfet_01v8_lvt at l = 0.34 um fails} {
    faults_of nfet_l034.spice
} {{nfet_l034.spice:3: XA1 sky130_fd_pr__nfet_01v8_lvt: l = 0.34 um is below the 0.35 um shortest lvt gate (poly.1b)}}

# Subcircuits of our own

test dev-4.1 {an instance of a subcircuit that no netlist defines fails} {
    faults_of undefined.spice
} {{undefined.spice:3: XM1 lsf_mirror_n_w9_l9_a1_b2: lsf_mirror_n_w9_l9_a1_b2 is neither an allowed device nor a subcircuit of the netlists read}}

test dev-4.2 {a cell defined in another netlist of the folder passes, and fails without it} {
    list [faults_of split] [faults_of split/top.spice]
} {{} {{split/top.spice:3: XC1 lsf_case_cell: lsf_case_cell is neither an allowed device nor a subcircuit of the netlists read} {split/top.spice:4: XC2 lsf_case_cell: lsf_case_cell is neither an allowed device nor a subcircuit of the netlists read}}}

test dev-4.3 {a cell defined twice fails} {
    faults_of split/cell.spice twice.spice
} {{twice.spice:2: .subckt lsf_case_cell is defined again, first at split/cell.spice:2}}

test dev-4.4 {a subcircuit of ours under a kit device's name fails} {
    faults_of kitname.spice
} {{kitname.spice:2: .subckt sky130_fd_pr__nfet_01v8 takes a name of the kit}}

test dev-4.5 {an included file fails} {
    faults_of include.spice
} {{include.spice:2: control line .include is not allowed in a netlist}}

test dev-4.6 {a subcircuit without .ends fails} {
    faults_of unended.spice
} {{unended.spice: .subckt lsf_case_unended has no .ends}}

test dev-4.7 {a subcircuit closed under another name fails} {
    faults_of ends_mismatch.spice
} {{ends_mismatch.spice:4: .ends lsf_case_closed closes lsf_case_opened}}

test dev-4.8 {an empty netlist fails} {
    faults_of empty.spice
} {{empty.spice: no .subckt in the netlist}}

# Lines that cannot be read

test dev-5.1 {a parameter without its value fails} {
    faults_of garbled.spice
} {{garbled.spice:3: XA1: cannot read parameter 'l='}}

test dev-5.2 {every garbled device line fails on its own} {
    faults_of garbled_more.spice
} [list \
    {garbled_more.spice:3: XA1: cannot read the nodes and the device} \
    {garbled_more.spice:4: XA2: 'B' follows the parameters} \
    {garbled_more.spice:5: MA3 sky130_fd_pr__nfet_01v8_lvt: 3 nodes, not drain, gate, source and body} \
    {garbled_more.spice:6: XA4 sky130_fd_pr__nfet_01v8_lvt: 2 nodes for 4 terminals} \
    {garbled_more.spice:7: XA5 sky130_fd_pr__nfet_01v8_lvt: l = '4u' is not a plain number in um} \
    {garbled_more.spice:8: XA6 sky130_fd_pr__nfet_01v8_lvt: no l} \
    {garbled_more.spice:9: XA7: cannot read parameter 'w==5'}]

test dev-5.3 {a continuation line with no statement before it fails} {
    faults_of orphan.spice
} {{orphan.spice:1: continuation line with no statement before it}}

# Ideal elements

test dev-6.1 {every ideal element fails} {
    faults_of ideal.spice
} [lmap {number element} {3 R1 4 C1 5 L1 6 E1 7 F1 8 G1 9 H1 10 B1 11 V1 12 I1} {
    set letter [string index $element 0]
    string cat "ideal.spice:$number: $element: ideal element ($letter) in a netlist"
}]

# Missing input and a check that cannot run

test dev-7.1 {a missing folder fails} {
    faults_of nothing
} {{nothing: no such file or folder}}

test dev-7.2 {an empty folder fails} {
    set folder [file join $scratch devices_empty]
    file delete -force $folder
    file mkdir $folder
    string map [list $folder folder] [dict get [devices::check [list $folder]] faults]
} {{folder: no .spice netlist in the folder}}

test dev-7.3 {no path fails} {
    dict get [devices::check {}] faults
} {{no netlist folder or file given}}

test dev-7.4 {the check stops without the kit} {
    set kept $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit_pdk]
    set status [catch {devices::check [list [file join $root netlist]]} message]
    set command [check_command [file join $root netlist]]
    set env(PDK_ROOT) $kept
    list $status [regexp {cannot read the kit's continuous/models_fet.spice} $message] \
        [lindex $command 0] [regexp {^error: the device check stopped} [lindex $command 1]]
} {1 1 1 1}

test dev-7.5 {the check stops when the kit lacks an allowed device} {
    set kept $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $cases kit_without_nvt]
    set status [catch {devices::check [list [file join $cases allowed.spice]]} message]
    set env(PDK_ROOT) $kept
    list $status $message
} {1 {the kit has no subcircuit sky130_fd_pr__nfet_03v3_nvt}}

test dev-7.6 {the command fails on a fault, a missing folder and the case folder as a whole} {
    lmap paths [list [file join $cases svt_x.spice] [file join $cases nothing] $cases] {
        set result [check_command {*}$paths]
        list [lindex $result 0] [regexp -line {^error: \d+ device faults$} [lindex $result 1]]
    }
} {{1 1} {1 1} {1 1}}

cleanupTests
