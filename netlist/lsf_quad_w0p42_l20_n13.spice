* lsf_quad_w0p42_l20_n13: balanced MOS-resistor quad of four lsf_mosres_w0p42_l20_n13
* VDD and VSS are the guard rings, which hold no device
.subckt lsf_quad_w0p42_l20_n13 INP INN OUTP OUTN GD GC W VDD VSS
XDP INP OUTP GD W lsf_mosres_w0p42_l20_n13
XCP INN OUTP GC W lsf_mosres_w0p42_l20_n13
XCN INP OUTN GC W lsf_mosres_w0p42_l20_n13
XDN INN OUTN GD W lsf_mosres_w0p42_l20_n13
.ends
