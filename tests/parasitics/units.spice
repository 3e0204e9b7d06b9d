* values in SPICE units and elements over continuation lines
.subckt units a b
+ c d vss
C0 a vss 1.5f
C1 a vss 0.5fF
C2 a vss 2e-15
C3 a
* a comment inside an element
+ vss
+ 0.001p
C4 b vss 5E-15
c5 c vss 4.5FF
C6 c b 0.5f
.ends units
