comparator decision time at 1 mV past its trip point, each sign after a full-scale decision of the other
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

.param period = 83.33n
* Settle the input 5 ns after each fall of clk, the input timing rule of the
* sizing manual. At ff_cold that leaves the preamplifier 2.3 ns to recover before
* the equaliser opens.
.param settle = 5n

* one conversion of an auto-zero cycle and 11 comparisons, clk low in the first half
vaz az 0 pwl(0 {vdd} {period} {vdd} {period + 0.2n} 0)
vcycle autozeroing 0 pwl(0 1 {period} 1 {period + 0.2n} 0)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* Step the input at the settling time and never while az falls. A full-scale step
* taken while the auto-zero switches were still opening left about 8 mV on the
* gates.
* comparisons 1 to 7 search for the trip point, then full scale negative, 1 mV
* above the trip point, full scale positive and 1 mV below it
vdrive drive 0 pwl(0 0 {8 * period + settle - 0.1n} 0 {8 * period + settle + 0.1n} -1.5
+ {9 * period + settle - 0.1n} -1.5 {9 * period + settle + 0.1n} 1m
+ {10 * period + settle - 0.1n} 1m {10 * period + settle + 0.1n} 1.5
+ {11 * period + settle - 0.1n} 1.5 {11 * period + settle + 0.1n} -1m)
bdiff diff 0 v = v(drive) + 2m * v(e1) * (1 - 2 * v(b1)) + 1m * v(e2) * (1 - 2 * v(b2))
+ + 500u * v(e3) * (1 - 2 * v(b3)) + 250u * v(e4) * (1 - 2 * v(b4))
+ + 125u * v(e5) * (1 - 2 * v(b5)) + 62.5u * v(e6) * (1 - 2 * v(b6))
+ + 31.25u * v(e7) * (1 - 2 * v(b7))
binp inp 0 v = {vdd / 2} + v(diff) / 2
binn inn 0 v = {vdd / 2} - v(diff) / 2

* Each bit tracks outp over vdd in a window late in its comparison's clk high and
* holds it after. Its enable brings it into the input at the settling time of the
* next comparison, and after the seventh the bits hold the middle of the last
* interval, the trip point.
vhalf half 0 0.5
.param open = 70n
vw1 w1 0 pulse(0 1 {1 * period + open} 0.5n 0.5n 11n 1)
vw2 w2 0 pulse(0 1 {2 * period + open} 0.5n 0.5n 11n 1)
vw3 w3 0 pulse(0 1 {3 * period + open} 0.5n 0.5n 11n 1)
vw4 w4 0 pulse(0 1 {4 * period + open} 0.5n 0.5n 11n 1)
vw5 w5 0 pulse(0 1 {5 * period + open} 0.5n 0.5n 11n 1)
vw6 w6 0 pulse(0 1 {6 * period + open} 0.5n 0.5n 11n 1)
vw7 w7 0 pulse(0 1 {7 * period + open} 0.5n 0.5n 11n 1)
ve1 e1 0 pwl(0 0 {2 * period + settle - 0.1n} 0 {2 * period + settle + 0.1n} 1)
ve2 e2 0 pwl(0 0 {3 * period + settle - 0.1n} 0 {3 * period + settle + 0.1n} 1)
ve3 e3 0 pwl(0 0 {4 * period + settle - 0.1n} 0 {4 * period + settle + 0.1n} 1)
ve4 e4 0 pwl(0 0 {5 * period + settle - 0.1n} 0 {5 * period + settle + 0.1n} 1)
ve5 e5 0 pwl(0 0 {6 * period + settle - 0.1n} 0 {6 * period + settle + 0.1n} 1)
ve6 e6 0 pwl(0 0 {7 * period + settle - 0.1n} 0 {7 * period + settle + 0.1n} 1)
ve7 e7 0 pwl(0 0 {8 * period + settle - 0.1n} 0 {8 * period + settle + 0.1n} 1)
.param track = 1m
bb1 0 b1 i = {track} * v(w1) * (v(outp) / {vdd} - v(b1))
bb2 0 b2 i = {track} * v(w2) * (v(outp) / {vdd} - v(b2))
bb3 0 b3 i = {track} * v(w3) * (v(outp) / {vdd} - v(b3))
bb4 0 b4 i = {track} * v(w4) * (v(outp) / {vdd} - v(b4))
bb5 0 b5 i = {track} * v(w5) * (v(outp) / {vdd} - v(b5))
bb6 0 b6 i = {track} * v(w6) * (v(outp) / {vdd} - v(b6))
bb7 0 b7 i = {track} * v(w7) * (v(outp) / {vdd} - v(b7))
cb1 b1 half 1p
cb2 b2 half 1p
cb3 b3 half 1p
cb4 b4 half 1p
cb5 b5 half 1p
cb6 b6 half 1p
cb7 b7 half 1p
rb1 b1 half 1e15
rb2 b2 half 1e15
rb3 b3 half 1e15
rb4 b4 half 1e15
rb5 b5 half 1e15
rb6 b6 half 1e15
rb7 b7 half 1e15

.option reltol=1e-4

.control
save v(vdd) v(clk) v(diff) v(outp) v(outn) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
tran 2n 1000n
let period = 83.33n
let last = length(time) - 1
let half = v(vdd)[0] / 2

* trial input at each search edge, bounded by the decisions that followed
let below = -1
let above = 1
let undecided = 0
foreach step 1 2 3 4 5 6 7
  let at = $step * period + period / 2 + 2n
  meas tran trial find v(diff) at=$&at
  let bit = v(b$step)[last]
  let undecided = undecided + (bit gt 0.1) * (bit lt 0.9)
  if bit gt 0.5
    let above = min(above, trial)
  else
    let below = max(below, trial)
  end
end

* outp rises in comparison 9 and outn in comparison 11, the later output of each
let positive = 9.5 * period
let negative = 11.5 * period
let positive_before = positive - 0.5n
let negative_before = negative - 0.5n
let positive_end = 10 * period - 0.5n
let negative_end = 12 * period - 0.5n
meas tran outp_before find v(outp) at=$&positive_before
meas tran outp_after find v(outp) at=$&positive_end
meas tran outn_before find v(outn) at=$&negative_before
meas tran outn_after find v(outn) at=$&negative_end
let searched = (undecided eq 0) and (below gt -1) and (above lt 1) and (below lt above)
let positive_decided = (outp_before lt half) and (outp_after gt half)
let negative_decided = (outn_before lt half) and (outn_after gt half)

* A search that never turned, or a decision not taken, gives no figure.
if searched and positive_decided and negative_decided
  meas tran positive_crossing when v(outp)=$&half rise=1 from=$&positive_before to=$&positive_end
  meas tran negative_crossing when v(outn)=$&half rise=1 from=$&negative_before to=$&negative_end
  let trip_mv = 1000 * (below + above) / 2
  let positive_ns = 1e9 * (positive_crossing - positive)
  let negative_ns = 1e9 * (negative_crossing - negative)
  let delay_ns = (positive_ns + negative_ns + abs(positive_ns - negative_ns)) / 2
  print trip_mv positive_ns negative_ns delay_ns
end
.endc
.end
