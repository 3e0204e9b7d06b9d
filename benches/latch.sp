strongarm latch input offset, found by a successive-approximation search
xdut ia ib clk oa ob vdd 0 strongarm_w8_l1_f4_t8_n8_p2_r1_l0p5
vvdd vdd 0 {vdd}

* one inverter on each output, the comparator's first buffer
xbuffera1n oa1 oa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbuffera1p oa1 oa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xbufferb1n ob1 ob 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xbufferb1p ob1 ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* 13 comparisons, reset in the first half of each period and regeneration in the
* second. A period of 40 ns moved the offset of sample 1 by 0.06 mV at ss_hot and,
* with reltol 1e-5, by 0.03 mV at ff_cold.
.param period = 10n
vclk clk 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})

* Search within 128 mV of zero, room for a systematic offset beside a sigma of a
* few millivolts. The cell's first drawing, with more dummies on oa and xa than on
* ob and xb, had a mean of 27 mV on the schematic and 37 mV extracted over five
* samples at tt.
bdiff diff 0 v = 64m * (1 - 2 * v(b1)) + 32m * (1 - 2 * v(b2)) + 16m * (1 - 2 * v(b3))
+ + 8m * (1 - 2 * v(b4)) + 4m * (1 - 2 * v(b5)) + 2m * (1 - 2 * v(b6))
+ + 1m * (1 - 2 * v(b7)) + 500u * (1 - 2 * v(b8)) + 250u * (1 - 2 * v(b9))
+ + 125u * (1 - 2 * v(b10)) + 62.5u * (1 - 2 * v(b11)) + 31.25u * (1 - 2 * v(b12))

* Hold the inputs about 2.1 V, the level of the latch pair's gates in the sizing
* manual and the low end of the preamplifier's outputs.
bia ia 0 v = 2.1 + v(diff) / 2
bib ib 0 v = 2.1 - v(diff) / 2

* Each bit tracks the buffered decision, 1 when oa fell and 0 when ob fell, over
* the last 2 ns of its comparison's regeneration and holds it after. It rests at
* 0.5, which adds nothing to the trial input, until then, and stays there when
* neither output fell. Regeneration took at most 2.1 ns in samples 1 and 2 at
* ss_hot, and each window opens 3 ns after the rise of clk.
vhalf half 0 0.5
.param open = {period - 2n}
vw1 w1 0 pulse(0 1 {open} 0.2n 0.2n 1.5n 1)
vw2 w2 0 pulse(0 1 {period + open} 0.2n 0.2n 1.5n 1)
vw3 w3 0 pulse(0 1 {2 * period + open} 0.2n 0.2n 1.5n 1)
vw4 w4 0 pulse(0 1 {3 * period + open} 0.2n 0.2n 1.5n 1)
vw5 w5 0 pulse(0 1 {4 * period + open} 0.2n 0.2n 1.5n 1)
vw6 w6 0 pulse(0 1 {5 * period + open} 0.2n 0.2n 1.5n 1)
vw7 w7 0 pulse(0 1 {6 * period + open} 0.2n 0.2n 1.5n 1)
vw8 w8 0 pulse(0 1 {7 * period + open} 0.2n 0.2n 1.5n 1)
vw9 w9 0 pulse(0 1 {8 * period + open} 0.2n 0.2n 1.5n 1)
vw10 w10 0 pulse(0 1 {9 * period + open} 0.2n 0.2n 1.5n 1)
vw11 w11 0 pulse(0 1 {10 * period + open} 0.2n 0.2n 1.5n 1)
vw12 w12 0 pulse(0 1 {11 * period + open} 0.2n 0.2n 1.5n 1)
vw13 w13 0 pulse(0 1 {12 * period + open} 0.2n 0.2n 1.5n 1)

.param track = 10m
bb1 0 b1 i = {track} * v(w1) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b1))
bb2 0 b2 i = {track} * v(w2) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b2))
bb3 0 b3 i = {track} * v(w3) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b3))
bb4 0 b4 i = {track} * v(w4) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b4))
bb5 0 b5 i = {track} * v(w5) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b5))
bb6 0 b6 i = {track} * v(w6) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b6))
bb7 0 b7 i = {track} * v(w7) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b7))
bb8 0 b8 i = {track} * v(w8) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b8))
bb9 0 b9 i = {track} * v(w9) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b9))
bb10 0 b10 i = {track} * v(w10) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b10))
bb11 0 b11 i = {track} * v(w11) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b11))
bb12 0 b12 i = {track} * v(w12) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b12))
bb13 0 b13 i = {track} * v(w13) * (0.5 * (1 + (v(oa1) - v(ob1)) / {vdd}) - v(b13))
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

* Keep reltol at 1e-4. In samples 1 to 5 at tt on the extracted cell, 1e-5 found
* offsets 0.5 to 1.2 mV lower and a sigma 4% lower, and took 11 s a run against 6 s.
.option reltol=1e-4

.control
save v(diff) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13)
tran 0.5n 130n
let period = 10n
let last = length(time) - 1

* trial input at each rise of clk, which must lie inside the bounds that the
* earlier decisions left
let below = -1
let above = 1
let undecided = 0
let disorder = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13
  let at = ($step - 0.5) * period + 1n
  meas tran trial find v(diff) at=$&at
  let bit = v(b$step)[last]
  let undecided = undecided + (bit gt 0.1) * (bit lt 0.9)
  let disorder = disorder + (trial le below) + (trial ge above)
  if bit gt 0.5
    let above = trial
  else
    let below = trial
  end
end

* A search that never turned, a decision not taken or a trial outside its
* bounds gives no figure.
if (undecided eq 0) and (disorder eq 0) and (below gt -1) and (above lt 1)
  let offset_mv = 1000 * (below + above) / 2
  let resolution_mv = 1000 * (above - below)
  print offset_mv resolution_mv
end
.endc
.end
