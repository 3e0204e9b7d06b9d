* wire resistance from an extraction with "rc"
.subckt wires a b vss
Rw0 a a__label0xn0 39.5
Rw1 a__label0xn0 a__label0xt0 7.98
Rw2 b b__label1xt0 39.5
R3 a b sky130_fd_pr__res_generic_po w=0.5 l=2
C0 a__label0xn0 vss 1f
C1 a__label0xt0 vss 1f
C2 a__label0xt0 b__label1xt0 0.5f
C3 b__label1xt0 vss 1.5f
.ends wires
