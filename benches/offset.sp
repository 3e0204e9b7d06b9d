comparator residual offset after auto-zero, found by a successive-approximation search
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

.param period = 83.33n
.param autozero = {period}

* one cycle at full scale, auto-zero, 11 comparisons, auto-zero, 11 comparisons
vcycle autozeroing 0 pwl(0 0 {period} 0 {period + 0.2n} 1 {2 * period} 1 {2 * period + 0.2n} 0
+ {13 * period} 0 {13 * period + 0.2n} 1 {14 * period} 1 {14 * period + 0.2n} 0)
vaz az 0 pwl(0 {vdd} 0.2n 0 {period} 0 {period + 0.2n} {vdd} {period + autozero} {vdd}
+ {period + autozero + 0.2n} 0 {13 * period} 0 {13 * period + 0.2n} {vdd}
+ {13 * period + autozero} {vdd} {13 * period + autozero + 0.2n} 0)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* Drive the inputs from the bench's own register, the full-scale difference first,
* then the common mode during each auto-zero and the search's trial input after it.
vfull full 0 pwl(0 0 0.2n 1.5 {period} 1.5 {period + 0.2n} 0)
vsearching searching 0 pwl(0 0 {2 * period} 0 {2 * period + 0.2n} 1 {13 * period} 1
+ {13 * period + 0.2n} 0 {14 * period} 0 {14 * period + 0.2n} 1)
bdiff diff 0 v = v(full) + v(searching) * (32m * (1 - 2 * v(b1)) + 16m * (1 - 2 * v(b2))
+ + 8m * (1 - 2 * v(b3)) + 4m * (1 - 2 * v(b4)) + 2m * (1 - 2 * v(b5))
+ + 1m * (1 - 2 * v(b6)) + 500u * (1 - 2 * v(b7)) + 250u * (1 - 2 * v(b8))
+ + 125u * (1 - 2 * v(b9)) + 62.5u * (1 - 2 * v(b10)) + 31.25u * (1 - 2 * v(b11))
+ + 15.625u * (1 - 2 * v(b12)) + 7.8125u * (1 - 2 * v(b13)))
binp inp 0 v = {vdd / 2} + v(diff) / 2
binn inn 0 v = {vdd / 2} - v(diff) / 2

* Each bit tracks outp over vdd in a window late in its comparison's clk high and
* holds it after; it rests at 0.5, which adds nothing to the trial input, until
* then. Steps 1 to 11 take the first conversion's comparisons and steps 12 and 13
* the second conversion's last two, the furthest from its auto-zero.
vhalf half 0 0.5
.param open = 70n
vw1 w1 0 pulse(0 1 {2 * period + open} 0.5n 0.5n 11n 1)
vw2 w2 0 pulse(0 1 {3 * period + open} 0.5n 0.5n 11n 1)
vw3 w3 0 pulse(0 1 {4 * period + open} 0.5n 0.5n 11n 1)
vw4 w4 0 pulse(0 1 {5 * period + open} 0.5n 0.5n 11n 1)
vw5 w5 0 pulse(0 1 {6 * period + open} 0.5n 0.5n 11n 1)
vw6 w6 0 pulse(0 1 {7 * period + open} 0.5n 0.5n 11n 1)
vw7 w7 0 pulse(0 1 {8 * period + open} 0.5n 0.5n 11n 1)
vw8 w8 0 pulse(0 1 {9 * period + open} 0.5n 0.5n 11n 1)
vw9 w9 0 pulse(0 1 {10 * period + open} 0.5n 0.5n 11n 1)
vw10 w10 0 pulse(0 1 {11 * period + open} 0.5n 0.5n 11n 1)
vw11 w11 0 pulse(0 1 {12 * period + open} 0.5n 0.5n 11n 1)
vw12 w12 0 pulse(0 1 {23 * period + open} 0.5n 0.5n 11n 1)
vw13 w13 0 pulse(0 1 {24 * period + open} 0.5n 0.5n 11n 1)
.param track = 1m
bb1 0 b1 i = {track} * v(w1) * (v(outp) / {vdd} - v(b1))
bb2 0 b2 i = {track} * v(w2) * (v(outp) / {vdd} - v(b2))
bb3 0 b3 i = {track} * v(w3) * (v(outp) / {vdd} - v(b3))
bb4 0 b4 i = {track} * v(w4) * (v(outp) / {vdd} - v(b4))
bb5 0 b5 i = {track} * v(w5) * (v(outp) / {vdd} - v(b5))
bb6 0 b6 i = {track} * v(w6) * (v(outp) / {vdd} - v(b6))
bb7 0 b7 i = {track} * v(w7) * (v(outp) / {vdd} - v(b7))
bb8 0 b8 i = {track} * v(w8) * (v(outp) / {vdd} - v(b8))
bb9 0 b9 i = {track} * v(w9) * (v(outp) / {vdd} - v(b9))
bb10 0 b10 i = {track} * v(w10) * (v(outp) / {vdd} - v(b10))
bb11 0 b11 i = {track} * v(w11) * (v(outp) / {vdd} - v(b11))
bb12 0 b12 i = {track} * v(w12) * (v(outp) / {vdd} - v(b12))
bb13 0 b13 i = {track} * v(w13) * (v(outp) / {vdd} - v(b13))
cb1 b1 half 1p
cb2 b2 half 1p
cb3 b3 half 1p
cb4 b4 half 1p
cb5 b5 half 1p
cb6 b6 half 1p
cb7 b7 half 1p
cb8 b8 half 1p
cb9 b9 half 1p
cb10 b10 half 1p
cb11 b11 half 1p
cb12 b12 half 1p
cb13 b13 half 1p
rb1 b1 half 1e15
rb2 b2 half 1e15
rb3 b3 half 1e15
rb4 b4 half 1e15
rb5 b5 half 1e15
rb6 b6 half 1e15
rb7 b7 half 1e15
rb8 b8 half 1e15
rb9 b9 half 1e15
rb10 b10 half 1e15
rb11 b11 half 1e15
rb12 b12 half 1e15
rb13 b13 half 1e15

* Tighten reltol: at 1e-3 and at 3e-4 one decision of a search went the wrong way
* and moved the result by about 60 uV, while at 1e-4 steps of 2 ns agreed with
* steps of 0.1 ns within 2.2 uV.
.option reltol=1e-4

.control
save v(diff) v(xdut.ga) v(xdut.gb) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
+ v(b10) v(b11) v(b12) v(b13)
tran 2n 2080n
let period = 83.33n
let last = length(time) - 1
let cycles = vector(13) + 2
let cycles[11] = 23
let cycles[12] = 24

* trial input at each search edge, bounded by the decisions that followed
let below = -1
let above = 1
let undecided = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13
  let at = cycles[$step - 1] * period + period / 2 + 2n
  meas tran trial find v(diff) at=$&at
  let bit = v(b$step)[last]
  let undecided = undecided + (bit gt 0.1) * (bit lt 0.9)
  if bit gt 0.5
    let above = min(above, trial)
  else
    let below = max(below, trial)
  end
end

* overshoot of the gates' difference past its final value during the first auto-zero
let gates = v(xdut.ga) - v(xdut.gb)
let settled = 2 * period
meas tran start find gates at=$&period
meas tran final find gates at=$&settled
meas tran highest max gates from=$&period to=$&settled
meas tran lowest min gates from=$&period to=$&settled
let rising = final gt start
let overshoot_pct = 100 * (rising * (highest - final) + (1 - rising) * (final - lowest))
+ / abs(final - start)
print overshoot_pct

* A search that never turned, or a decision not taken, gives no figure.
if (undecided eq 0) and (below gt -1) and (above lt 1) and (below lt above)
  let offset_mv = 1000 * (below + above) / 2
  let resolution_mv = 1000 * (above - below)
  print offset_mv resolution_mv
end
.endc
.end
