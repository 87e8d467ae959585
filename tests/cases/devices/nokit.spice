* A device of no kit
.subckt lsf_case_nokit D G S B
XA1 D G S B nokit_fet w=5 l=4
.ends
