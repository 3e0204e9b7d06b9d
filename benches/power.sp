comparator average supply current over a conversion at 12 MHz, outputs alternating
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

* two conversions of one auto-zero and 11 comparisons, the second one averaged
.param period = 83.33n
vcycle autozeroing 0 pwl(0 1 {period} 1 {period + 0.2n} 0 {12 * period} 0 {12 * period + 0.2n} 1
+ {13 * period} 1 {13 * period + 0.2n} 0)
baz az 0 v = {vdd} * v(autozeroing)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* Alternate the sign of a 10 mV input from one comparison to the next, with the
* common mode during auto-zero.
vsign sign 0 pulse(-1 1 {period - 0.1n} 0.2n 0.2n {period - 0.2n} {2 * period})
binp inp 0 v = {vdd / 2} + 5m * v(sign) * (1 - v(autozeroing))
binn inn 0 v = {vdd / 2} - 5m * v(sign) * (1 - v(autozeroing))

.control
tran 1n 2000n
let start = 12 * 83.33n
let stop = 24 * 83.33n
let half = v(vdd)[0] / 2
meas tran charge integ i(vvdd) from=$&start to=$&stop

* outputs alternating through the averaged conversion, or no figure
meas tran risen when v(outp)=$&half rise=5 from=$&start to=$&stop
meas tran fallen when v(outp)=$&half fall=5 from=$&start to=$&stop
if (risen gt start) and (fallen gt start)
  let current_ua = -1e6 * charge / (stop - start)
  print current_ua
end
.endc
.end
