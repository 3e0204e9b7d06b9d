.subckt cell a b vss
C0 a vss 1f m=2
C1 b vss 1f
.ends cell
