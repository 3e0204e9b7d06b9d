comparator kickback at the inputs, each driven through 10 kOhm from the common mode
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
