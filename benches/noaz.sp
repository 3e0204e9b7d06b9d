comparator offset with auto-zero disabled, found by the offset bench's search
xdut vdd 0 ga gb ibias clk outp outn comparator_core
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

* one cycle to hold the gates, then 10 comparisons
.param period = 83.33n
vclk clk 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})

* Hold both gates at the common mode of the drains, the auto-zero operating point,
* sampled during the first cycle with the pair's own offset left at the drains.
vholding holding 0 pwl(0 1 30n 1 31n 0)
bcommon 0 common i = 1m * v(holding) * ((v(xdut.da) + v(xdut.db)) / 2 - v(common))
ccommon common 0 1p
rcommon common 0 1e15

* search input about the held common mode
vsearching searching 0 pwl(0 0 {period} 0 {period + 0.2n} 1)
bdiff diff 0 v = v(searching) * (32m * (1 - 2 * v(b1)) + 16m * (1 - 2 * v(b2))
+ + 8m * (1 - 2 * v(b3)) + 4m * (1 - 2 * v(b4)) + 2m * (1 - 2 * v(b5))
+ + 1m * (1 - 2 * v(b6)) + 500u * (1 - 2 * v(b7)) + 250u * (1 - 2 * v(b8))
+ + 125u * (1 - 2 * v(b9)) + 62.5u * (1 - 2 * v(b10)))
bga ga 0 v = v(common) + v(diff) / 2
bgb gb 0 v = v(common) - v(diff) / 2

* Each bit tracks outp over vdd in a window late in its comparison's clk high and
* holds it after; it rests at 0.5, which adds nothing to the trial input, until
* then.
vhalf half 0 0.5
.param open = 70n
vw1 w1 0 pulse(0 1 {1 * period + open} 0.5n 0.5n 11n 1)
vw2 w2 0 pulse(0 1 {2 * period + open} 0.5n 0.5n 11n 1)
vw3 w3 0 pulse(0 1 {3 * period + open} 0.5n 0.5n 11n 1)
vw4 w4 0 pulse(0 1 {4 * period + open} 0.5n 0.5n 11n 1)
vw5 w5 0 pulse(0 1 {5 * period + open} 0.5n 0.5n 11n 1)
vw6 w6 0 pulse(0 1 {6 * period + open} 0.5n 0.5n 11n 1)
vw7 w7 0 pulse(0 1 {7 * period + open} 0.5n 0.5n 11n 1)
vw8 w8 0 pulse(0 1 {8 * period + open} 0.5n 0.5n 11n 1)
vw9 w9 0 pulse(0 1 {9 * period + open} 0.5n 0.5n 11n 1)
vw10 w10 0 pulse(0 1 {10 * period + open} 0.5n 0.5n 11n 1)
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

* Tighten reltol and loosen trtol as in the offset bench. Stop the search at
* steps of 62.5 uV, whose bracket of 125 uV adds 36 uV rms to a sigma of about
* 3.4 mV.
.option reltol=1e-4 trtol=14

.control
save v(diff) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10)
tran 2n 915n
let period = 83.33n
let last = length(time) - 1

* trial input at each search edge, bounded by the decisions that followed
let below = -1
let above = 1
let undecided = 0
foreach step 1 2 3 4 5 6 7 8 9 10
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

* A search that never turned, or a decision not taken, gives no figure.
if (undecided eq 0) and (below gt -1) and (above lt 1) and (below lt above)
  let offset_mv = 1000 * (below + above) / 2
  let resolution_mv = 1000 * (above - below)
  print offset_mv resolution_mv
end
.endc
.end
