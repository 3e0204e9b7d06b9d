comparator recovery with ideal outputs, 0.7 mV left after equalising
.param vdd=3.3
.subckt comparator vdd vss inp inn ibias az clk outp outn
rbias ibias vss 100k
vda da vss pwl(0 2.5 170n 2.5 180n 2.0007)
vdb db vss 2.0
vequalise equalise vss pwl(0 0 166.9n 0 167n 3.3 178n 3.3 178.1n 0)
voutp outp vss pwl(0 0 125n 0 125.2n 3.3)
voutn outn vss pwl(0 3.3 125n 3.3 125.2n 0)
.ends

xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

* one auto-zero period, then comparisons at 12 MHz with clk high in the second half
vaz az 0 pwl(0 {vdd} 83.33n {vdd} 83.53n 0)
vclk clk 0 pulse(0 {vdd} 124.9n 0.2n 0.2n 41.47n 83.33n)

* full scale for the first comparison, then no input from the fall of clk
vinp inp 0 pwl(0 {vdd / 2} 84n {vdd / 2} 84.2n {vdd / 2 + 0.75} 167n {vdd / 2 + 0.75} 167.2n {vdd / 2})
vinn inn 0 pwl(0 {vdd / 2} 84n {vdd / 2} 84.2n {vdd / 2 - 0.75} 167n {vdd / 2 - 0.75} 167.2n {vdd / 2})

.control
save v(vdd) v(xdut.da) v(xdut.db) v(xdut.equalise) v(clk) v(outp)
tran 0.1n 260n
let outputs = v(xdut.da) - v(xdut.db)
let clock = v(clk) / v(vdd)
let equalise = v(xdut.equalise) / v(vdd)
meas tran swing find outputs at=166n
meas tran left find outputs at=207.8n
meas tran equalise_time trig clock val=0.5 fall=1 targ equalise val=0.5 fall=1
meas tran decided find v(outp) at=165n
let equalise_ns = equalise_time * 1e9
let imbalance_mv = abs(left) * 1000
let swing_v = abs(swing)
print imbalance_mv swing_v equalise_ns
.endc
.end
