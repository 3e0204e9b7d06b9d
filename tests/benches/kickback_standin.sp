comparator kickback bench on a stand-in that kicks each input by known excursions of either sense
.param vdd=3.3
.param resistance=10k
.param startup=50m
.param inp_rise=3m
.param inp_fall=5m
.param inn_rise=4m
.param inn_fall=2m
.subckt comparator vdd vss inp inn ibias az clk outp outn
rbias ibias vss 100k
routp outp vss 1meg
routn outn vss 1meg

* Push a current into each input and pull one out, each held for 2 ns, so that the
* bench's 10 kOhm turns it into a flat excursion of known height. The start-up kick
* falls in the first conversion and the others in the second, one during its
* auto-zero and one at its first comparison.
ikickp vss inp pwl(0 0 500n 0 500.5n {startup / resistance} 502.5n {startup / resistance}
+ 503n 0 1040n 0 1040.5n {-inp_fall / resistance} 1042.5n {-inp_fall / resistance} 1043n 0
+ 1125n 0 1125.5n {inp_rise / resistance} 1127.5n {inp_rise / resistance} 1128n 0)
ikickn vss inn pwl(0 0 500n 0 500.5n {startup / resistance} 502.5n {startup / resistance}
+ 503n 0 1040n 0 1040.5n {-inn_fall / resistance} 1042.5n {-inn_fall / resistance} 1043n 0
+ 1125n 0 1125.5n {inn_rise / resistance} 1127.5n {inn_rise / resistance} 1128n 0)
.ends
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

* two conversions of one auto-zero and 11 comparisons, the second one measured
.param period = 83.33n
vcycle autozeroing 0 pwl(0 1 {period} 1 {period + 0.2n} 0 {12 * period} 0 {12 * period + 0.2n} 1
+ {13 * period} 1 {13 * period + 0.2n} 0)
baz az 0 v = {vdd} * v(autozeroing)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* inputs at the common mode with no signal
vcommon common 0 {vdd / 2}
rinp common inp 10k
rinn common inn 10k

.control
tran 1n 2000n
let start = 12 * 83.33n
let stop = 24 * 83.33n

* largest deviation of either sense at each input over the measured conversion
let deviationp = abs(v(inp) - v(common))
let deviationn = abs(v(inn) - v(common))
meas tran peakp max deviationp from=$&start to=$&stop
meas tran peakn max deviationn from=$&start to=$&stop

* A transient that stopped before the end of the conversion gives no figure, since
* max takes whatever part of its window was simulated and returns zero for none.
let reached = time[length(time) - 1]
if (reached ge stop) and (peakp ge 0) and (peakn ge 0)
  let kickback_mv = 1000 * max(peakp, peakn)
  print kickback_mv
end
.endc
.end
