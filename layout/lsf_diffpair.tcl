# Common-centroid nfet_01v8_lvt input pair

proc lsf_diffpair {given folder} {
    set values [lsf::parameters lsf_diffpair $given {w l f}]
    dict with values {}
    lsf::check_row_size lsf_diffpair n $w $l
    lsf::check_number lsf_diffpair f $f -integer 1 -min 2 -min_reason "minimum of 2 fingers a device"
    if {$f % 2} {
        error "lsf_diffpair: f = $f is odd, and the pair needs an even finger count to share its centroid"
    }

    # A B B A, repeated
    lassign [lsf::order_nets [lsf::finger_order $f $f] {DA DB} {GA GB} S] nets gates
    lsf::row_cell "lsf_diffpair_w[lsf::name_number $w]_l[lsf::name_number $l]_f$f" $folder \
        n $w $l $nets $gates {S DA DB} {GA GB} {DA DB GA GB S B}
}
