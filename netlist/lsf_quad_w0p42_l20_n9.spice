* lsf_quad_w0p42_l20_n9: balanced MOS-resistor quad of four lsf_mosres_w0p42_l20_n9
* VDD and VSS are the guard rings, which hold no device
.subckt lsf_quad_w0p42_l20_n9 INP INN OUTP OUTN GD GC W VDD VSS
XDP INP OUTP GD W lsf_mosres_w0p42_l20_n9
XCP INN OUTP GC W lsf_mosres_w0p42_l20_n9
XCN INP OUTN GC W lsf_mosres_w0p42_l20_n9
XDN INN OUTN GD W lsf_mosres_w0p42_l20_n9
.ends
