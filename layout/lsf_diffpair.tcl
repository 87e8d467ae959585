# Common-centroid nfet_01v8_lvt or nfet_01v8 input pair

proc lsf_diffpair {given folder} {
    set values [lsf::parameters lsf_diffpair $given {w l f} {flavour lvt}]
    dict with values {}
    if {$flavour ni {lvt svt}} {
        error "lsf_diffpair: flavour = '$flavour' is not lvt (nfet_01v8_lvt) or svt (nfet_01v8)"
    }
    lsf::check_row_size lsf_diffpair n $w $l $flavour
    lsf::check_number lsf_diffpair f $f -integer 1 -min 2 -min_reason "minimum of 2 fingers a device"
    if {$f % 2} {
        error "lsf_diffpair: f = $f is odd, and the pair needs an even finger count to share its centroid"
    }

    # The lvt cell keeps its name without a flavour
    set prefix [expr {$flavour eq "lvt" ? "lsf_diffpair" : "lsf_diffpair_$flavour"}]

    # A B B A, repeated
    lassign [lsf::order_nets [lsf::finger_order $f $f] {DA DB} {GA GB} S] nets gates
    lsf::row_cell "${prefix}_w[lsf::name_number $w]_l[lsf::name_number $l]_f$f" $folder \
        n $w $l $nets $gates {S DA DB} {GA GB} {DA DB GA GB S B} $flavour
}
