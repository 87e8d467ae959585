# Current mirror of nfet_01v8_lvt or pfet_01v8_lvt fingers with a ratio

proc lsf_mirror {given folder} {
    set values [lsf::parameters lsf_mirror $given {type w l a b}]
    dict with values {}
    if {$type ni {n p}} {
        error "lsf_mirror: type = '$type' is not n (nfet_01v8_lvt) or p (pfet_01v8_lvt)"
    }
    lsf::check_row_size lsf_mirror $type $w $l
    lsf::check_number lsf_mirror a $a -integer 1 -min 1 -min_reason "minimum of 1 reference finger"
    lsf::check_number lsf_mirror b $b -integer 1 -min 1 -min_reason "minimum of 1 output finger"

    # The reference gates and drains share the top track, which makes the diode
    lassign [lsf::order_nets [lsf::finger_order $a $b] {DREF DOUT} {DREF DREF} S] nets gates
    lsf::row_cell "lsf_mirror_${type}_w[lsf::name_number $w]_l[lsf::name_number $l]_a${a}_b$b" $folder \
        $type $w $l $nets $gates {DREF S DOUT} {DREF} {DREF DOUT S B}
}
