* lsf_quad_w0p42_l20_n6: balanced MOS-resistor quad of four lsf_mosres_w0p42_l20_n6
* VDD and VSS are the guard rings, which hold no device
.subckt lsf_quad_w0p42_l20_n6 INP INN OUTP OUTN GD GC W VDD VSS
XDP INP OUTP GD W lsf_mosres_w0p42_l20_n6
XCP INN OUTP GC W lsf_mosres_w0p42_l20_n6
XCN INP OUTN GC W lsf_mosres_w0p42_l20_n6
XDN INN OUTN GD W lsf_mosres_w0p42_l20_n6
.ends
