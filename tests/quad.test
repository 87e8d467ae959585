source [file join [file dirname [info script]] common.tcl]

set n1 [deck_copy bench/quad.sp [file join $scratch quad_n1] {
    lsf_quad_w0p42_l20_n13 lsf_quad_w0p42_l20_n1
    lsf_mosres_w0p42_l20_n13 lsf_mosres_w0p42_l20_n1
}]
set single [bench_values $n1 [file join $scratch quad_n1 run]]

test quad-1.1 {G of one 20 um segment a branch at tt, 27 C, VC = 0.125 V is the plan's 164 nS within 5 %} {
    within [dict get $single g_125mv_ns] 164 0.05
} 1

test quad-1.2 {thirteen segments give a thirteenth of one segment's G within 2 %} {
    set thirteen [bench_values bench/quad.sp [file join $scratch quad_n13]]
    within [dict get $thirteen g_125mv_ns] [expr {[dict get $single g_125mv_ns] / 13.0}] 0.02
} 1

test quad-1.3 {the fundamental of the transient agrees with the DC conductance within 2 %} {
    set amplitude [expr {hypot([dict get $single a1], [dict get $single b1]) * 2 / 0.1}]
    within [expr {$amplitude / 0.14 * 1e9}] [dict get $single g_125mv_ns] 0.02
} 1

# g (v + k v^3) on each branch gives HD3 = (k A^2 / 16) / (1 + 3 k A^2 / 16)
test quad-1.4 {third harmonic of a cubic stand-in against the hand value within 3 %} {
    set cubic [deck_copy bench/quad.sp [file join $scratch quad_cubic] {
        .include\ ../netlist/lsf_mosres_w0p42_l20_n13.spice {}
        ../netlist/lsf_quad_w0p42_l20_n13.spice ../tests/cases/quad_cubic.spice
    }]
    set values [bench_values $cubic [file join $scratch quad_cubic run]]
    set x [expr {10 * 0.14 ** 2 / 16}]
    list [within [dict get $values hd3_125mv_pct] [expr {100 * $x / (1 + 3 * $x)}] 0.03] \
        [within [dict get $values g_125mv_ns] 10.01 0.01]
} {1 1}

test quad-1.5 {a deck that cannot load its netlist fails} {
    set broken [deck_copy bench/quad.sp [file join $scratch quad_missing] {
        lsf_quad_w0p42_l20_n13.spice lsf_quad_missing.spice
    }]
    catch {bench_values $broken [file join $scratch quad_missing run]}
} 1

cleanupTests
