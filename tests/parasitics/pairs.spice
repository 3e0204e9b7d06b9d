* pairs at, just past and well past the limit
.subckt pairs oa ob xa xb pa pb qa qb ra rb vdd vss
X0 xa oa ob vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 xb ob oa vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 oa vss 10f
C1 ob vss 10f
C2 oa vdd 5f
C3 ob vdd 5f
C4 oa ob 1f
C5 xa vss 101f
C6 xb vss 99f
C7 pa vss 101.01f
C8 pb vss 99f
C9 qa vss 99f
C10 qb vss 101.01f
C11 ra vss 30f
C12 rb vss 20f
.ends pairs
