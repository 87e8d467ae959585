* One ideal element of each kind
.subckt lsf_case_ideal A B C D
R1 A B 1k
C1 A B 1p
L1 A B 1u
E1 A B C D 10
F1 A B V1 2
G1 A B C D 1m
H1 A B V1 1k
B1 A B V=V(C)
V1 C D 0.9
I1 A B 1u
.ends
