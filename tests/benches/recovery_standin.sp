comparator recovery with an ideal preamplifier of gain 8 and planted imbalances after full scale
.param vdd=3.3
.param positive=0.7m
.param negative=-0.3m
.subckt comparator vdd vss inp inn ibias az clk outp outn
rbias ibias vss 100k
vleft left vss pwl(0 0 250n 0 250.1n {positive} 333n {positive} 333.1n 0 416.6n 0 416.7n {negative}
+ 500n {negative} 500.1n 0)
bda da vss v = 2 - 8 * (v(inp) - v(inn)) + v(left)
vdb db vss 2
vequalise equalise vss pwl(0 0 166.76n 0 166.86n 3.3 178.76n 3.3 178.86n 0)
boutp outp vss v = {vdd} / 2 * (1 + tanh(1e3 * (v(inp) - v(inn))))
boutn outn vss v = {vdd} - v(outp)
.ends
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

.param period = 83.33n
.param settle = 5n

* one auto-zero period, then comparisons at 12 MHz with clk high in the second half
vaz az 0 pwl(0 {vdd} {period} {vdd} {period + 0.2n} 0)
vcycle autozeroing 0 pwl(0 1 {period} 1 {period + 0.2n} 0)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* comparisons 1 and 3 and 5 at no input, 2 at full scale positive, 4 at full scale
* negative, 6 at 1 mV, each input settled 5 ns after the fall of clk
vdrive diff 0 pwl(0 0 {2 * period + settle - 0.1n} 0 {2 * period + settle + 0.1n} 1.5
+ {3 * period + settle - 0.1n} 1.5 {3 * period + settle + 0.1n} 0
+ {4 * period + settle - 0.1n} 0 {4 * period + settle + 0.1n} -1.5
+ {5 * period + settle - 0.1n} -1.5 {5 * period + settle + 0.1n} 0
+ {6 * period + settle - 0.1n} 0 {6 * period + settle + 0.1n} 1m)
binp inp 0 v = {vdd / 2} + v(diff) / 2
binn inn 0 v = {vdd / 2} - v(diff) / 2

.option reltol=1e-4

.control
save v(vdd) v(xdut.da) v(xdut.db) v(xdut.equalise) v(clk) v(outp)
tran 0.5n 583.31n
let period = 83.33n
let half = v(vdd)[0] / 2
let outputs = v(xdut.da) - v(xdut.db)
let clock = v(clk) / v(vdd)
let equalise = v(xdut.equalise) / v(vdd)

* outputs just before each rise of clk, and the decisions late in clk high
let first_edge = 1.5 * period - 0.3n
let positive_edge = 3.5 * period - 0.3n
let negative_edge = 5.5 * period - 0.3n
let step_edge = 6.5 * period - 0.3n
let positive_end = 3 * period - 2n
let negative_end = 5 * period - 2n
meas tran reference find outputs at=$&first_edge
meas tran after_positive find outputs at=$&positive_edge
meas tran after_negative find outputs at=$&negative_edge
meas tran stepped find outputs at=$&step_edge
meas tran positive_decision find v(outp) at=$&positive_end
meas tran negative_decision find v(outp) at=$&negative_end
meas tran equalise_time trig clock val=0.5 fall=1 targ equalise val=0.5 fall=1 td=166.66n

* The 1 mV step gives the outputs' change at the edge for a known input, which
* refers the imbalance to the input. A wrong full-scale decision, or a step that
* moves the outputs the wrong way or not at all, gives no figure.
let gain = (reference - stepped) / 1m
let left_positive = after_positive - reference
let left_negative = after_negative - reference
let left = (abs(left_positive) + abs(left_negative) + abs(abs(left_positive) - abs(left_negative))) / 2
if (positive_decision gt half) and (negative_decision lt half) and (gain gt 0.5)
  let imbalance_mv = 1000 * left
  let residual_uv = 1e6 * left / gain
  let equalise_ns = equalise_time * 1e9
  print gain imbalance_mv residual_uv equalise_ns
end
.endc
.end
