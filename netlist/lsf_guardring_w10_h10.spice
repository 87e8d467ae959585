* lsf_guardring_w10_h10: n-well ring on VDD and p-tap ring on VSS around a 10 by 10 um box, with no device
.subckt lsf_guardring_w10_h10 VDD VSS
.ends
