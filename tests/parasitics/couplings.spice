* couplings of pairs to switching nets at, just past and under the limit
.subckt couplings da db ga gb clk phase quiet vss
C0 da clk 2f
C1 db clk 2.1f
C2 da phase 0.5f
C3 db phase 0.3999f
C4 ga clk 1f
C5 gb clk 0.9f
C6 ga vss 20f
C7 gb vss 20f
C8 gb phase 0.2f
C9 gb_1 phase 0.0001f
R0 gb gb_1 1.5
C10 da vss 30f
C11 db vss 30f
.ends couplings
