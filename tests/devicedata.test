source [file join [file dirname [info script]] common.tcl]

source [file join $root analysis sizing.tcl]

# Device data as the Makefile writes it
proc device_data {corner} {
    global root
    sizing::read_device_data [file join $root build analysis devicedata_$corner.txt]
}

set typical [device_data tt_27]
set ratio [expr {0.42 / 20.0}]

test devicedata-1.1 {gm/Id at the operating point against a finite difference of the drain current within 3 %} {
    set check [bench_values [file join $root tests cases gmid_check.sp] [file join $scratch gmid_check]]
    within [dict get $typical gmid_nfet_per_v] [dict get $check gmid_difference] 0.03
} 1

# G saturates at K' (W/L) (VCM - |Vth|) once the cross pair is off
test devicedata-1.2 {the threshold at the operating point against the knee of G within 10 %} {
    set knee [expr {[dict get $typical vcm_v] - [dict get $typical g_seg_ns_1200] / ([dict get $typical kp_ua_v2] * 1e3 * $ratio)}]
    within [dict get $typical vth_v] $knee 0.10
} 1

test devicedata-1.3 {K' against G at VC = 50 mV over (W/L) 50 mV within 20 %} {
    set small [expr {[dict get $typical g_seg_ns_50] / ($ratio * 0.05) / 1e3}]
    within [dict get $typical kp_ua_v2] $small 0.20
} 1

test devicedata-1.4 {MIM capacitance per area is the kit's 2.0 fF/um2 at tt, higher at ss and lower at ff} {
    list [within [dict get $typical mim_ff_um2] 2.0 0.02] \
        [expr {[dict get [device_data ss_0] mim_ff_um2] > 2.1}] \
        [expr {[dict get [device_data ff_0] mim_ff_um2] < 1.9}]
} {1 1 1}

test devicedata-1.5 {the comparison catches a factor of 2 in gm/Id} {
    within [expr {2 * [dict get $typical gmid_nfet_per_v]}] [dict get $typical gmid_nfet_per_v] 0.03
} 0

# The comment on sizing::equation_factor quotes these ratios
test devicedata-2.1 {the least and greatest G over equation 1 of the nine built corners, 0.75 at fs_0 and 1.31 at sf_0} {
    set least {}
    set greatest {}
    foreach corner {tt_27 tt_0 tt_70 ss_0 ss_70 ff_0 ff_70 sf_0 fs_0} {
        set values [device_data $corner]
        foreach point $sizing::vc_points_mv {
            set ratio [expr {[dict get $values g_seg_ns_$point] / [sizing::equation_conductance $values [expr {$point / 1000.0}]]}]
            if {$least eq "" || $ratio < [lindex $least 1]} {
                set least [list $corner $ratio]
            }
            if {$greatest eq "" || $ratio > [lindex $greatest 1]} {
                set greatest [list $corner $ratio]
            }
        }
    }
    list [lindex $least 0] [format %.2f [lindex $least 1]] [lindex $greatest 0] [format %.2f [lindex $greatest 1]]
} {fs_0 0.75 sf_0 1.31}

cleanupTests
