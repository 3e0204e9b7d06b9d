.subckt cell a b vss
C0 a vss
C1 b vss 1f
.ends cell
