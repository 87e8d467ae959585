* A standard-threshold nfet_01v8 named on a continuation line
.subckt lsf_case_svt_continued D G S B
XA1 D G S B
* the device follows
+ sky130_fd_pr__nfet_01v8
+ w=5 l=4
.ends
