.subckt cell a b vss
C0 a vss 1.2.3f
C1 b vss 1f
.ends cell
