comparator residual offset after auto-zero, found by successive-approximation searches
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

.param period = 83.33n
.param autozero = {period}

* Periods 0, 4, 17, 20, 23, 26 and 29 are at full scale, and the auto-zero
* periods follow each of them. The operating point, taken with az high, is not the
* state that auto-zero leaves once the comparator has run, so no comparison follows
* it directly.
vcycle autozeroing 0 pwl(0 0
+ {1 * period} 0 {1 * period + 0.2n} 1 {2 * period} 1 {2 * period + 0.2n} 0
+ {5 * period} 0 {5 * period + 0.2n} 1 {6 * period} 1 {6 * period + 0.2n} 0
+ {18 * period} 0 {18 * period + 0.2n} 1 {19 * period} 1 {19 * period + 0.2n} 0
+ {21 * period} 0 {21 * period + 0.2n} 1 {22 * period} 1 {22 * period + 0.2n} 0
+ {24 * period} 0 {24 * period + 0.2n} 1 {25 * period} 1 {25 * period + 0.2n} 0
+ {27 * period} 0 {27 * period + 0.2n} 1 {28 * period} 1 {28 * period + 0.2n} 0
+ {30 * period} 0 {30 * period + 0.2n} 1 {31 * period} 1 {31 * period + 0.2n} 0)
vaz az 0 pwl(0 {vdd} 0.2n 0
+ {1 * period} 0 {1 * period + 0.2n} {vdd} {1 * period + autozero} {vdd}
+ {1 * period + autozero + 0.2n} 0
+ {5 * period} 0 {5 * period + 0.2n} {vdd} {5 * period + autozero} {vdd}
+ {5 * period + autozero + 0.2n} 0
+ {18 * period} 0 {18 * period + 0.2n} {vdd} {18 * period + autozero} {vdd}
+ {18 * period + autozero + 0.2n} 0
+ {21 * period} 0 {21 * period + 0.2n} {vdd} {21 * period + autozero} {vdd}
+ {21 * period + autozero + 0.2n} 0
+ {24 * period} 0 {24 * period + 0.2n} {vdd} {24 * period + autozero} {vdd}
+ {24 * period + autozero + 0.2n} 0
+ {27 * period} 0 {27 * period + 0.2n} {vdd} {27 * period + autozero} {vdd}
+ {27 * period + autozero + 0.2n} 0
+ {30 * period} 0 {30 * period + 0.2n} {vdd} {30 * period + autozero} {vdd}
+ {30 * period + autozero + 0.2n} 0)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* Drive the inputs from the bench's own register. They stand at the common mode
* during each auto-zero, at 1.5 V in each full-scale period and at a trial input in
* each comparison. Apply each trial 5 ns after az has fallen and remove it 1 ns before
* the period that follows, so that the inputs stand still while az switches.
vfull full 0 pwl(0 0 0.2n 1.5 {1 * period} 1.5 {1 * period + 0.2n} 0
+ {4 * period} 0 {4 * period + 0.2n} 1.5 {5 * period} 1.5 {5 * period + 0.2n} 0
+ {17 * period} 0 {17 * period + 0.2n} 1.5 {18 * period} 1.5 {18 * period + 0.2n} 0
+ {20 * period} 0 {20 * period + 0.2n} 1.5 {21 * period} 1.5 {21 * period + 0.2n} 0
+ {23 * period} 0 {23 * period + 0.2n} 1.5 {24 * period} 1.5 {24 * period + 0.2n} 0
+ {26 * period} 0 {26 * period + 0.2n} 1.5 {27 * period} 1.5 {27 * period + 0.2n} 0
+ {29 * period} 0 {29 * period + 0.2n} 1.5 {30 * period} 1.5 {30 * period + 0.2n} 0)
vsearching searching 0 pwl(0 0 {2 * period + 5n} 0 {2 * period + 5.2n} 1 {4 * period - 1n} 1 {4 * period - 0.8n} 0
+ {6 * period + 5n} 0 {6 * period + 5.2n} 1 {17 * period - 1n} 1 {17 * period - 0.8n} 0
+ {19 * period + 5n} 0 {19 * period + 5.2n} 1 {20 * period - 1n} 1 {20 * period - 0.8n} 0
+ {22 * period + 5n} 0 {22 * period + 5.2n} 1 {23 * period - 1n} 1 {23 * period - 0.8n} 0
+ {25 * period + 5n} 0 {25 * period + 5.2n} 1 {26 * period - 1n} 1 {26 * period - 0.8n} 0
+ {28 * period + 5n} 0 {28 * period + 5.2n} 1 {29 * period - 1n} 1 {29 * period - 0.8n} 0
+ {31 * period + 5n} 0 {31 * period + 5.2n} 1)
vcheck check 0 pwl(0 0 {15 * period - 1n} 0 {15 * period - 0.8n} -1 {16 * period - 1n} -1
+ {16 * period - 0.8n} 1 {17 * period - 1n} 1 {17 * period - 0.8n} 0)
vcheckfirst checkfirst 0 pwl(0 0 {28 * period} 0 {28 * period + 0.2n} -1 {31 * period} -1
+ {31 * period + 0.2n} 1)
bdiff diff 0 v = v(full) + v(searching) * (8m * (1 - 2 * v(b1)) + 4m * (1 - 2 * v(b2))
+ + 2m * (1 - 2 * v(b3)) + 1.2m * (1 - 2 * v(b4)) + 600u * (1 - 2 * v(b5))
+ + 300u * (1 - 2 * v(b6)) + 150u * (1 - 2 * v(b7)) + 75u * (1 - 2 * v(b8))
+ + 37.5u * (1 - 2 * v(b9)) + 18.75u * (1 - 2 * v(b10)) + 9.375u * (1 - 2 * v(b11))
+ + 28.125u * v(check) + 160u * (1 - 2 * v(first1)) + 80u * (1 - 2 * v(first2))
+ + 40u * (1 - 2 * v(first3)) + 58.75u * v(checkfirst))
binp inp 0 v = {vdd / 2} + v(diff) / 2
binn inn 0 v = {vdd / 2} - v(diff) / 2

* Each bit tracks outp over vdd in a window late in its comparison's clk high and
* holds it after; it rests at 0.5, which adds nothing to the trial input, until then.
* Bits 1 and 2 take periods 2 and 3, bit 3 period 6 and bits 4 to 11 periods 7 to
* 14. Bits 12 and 13 take periods 15 and 16, the last two of the conversion after
* the second full-scale period, where vcheck puts the trial 18.75 uV outside either
* edge of the bracket that bits 4 to 11 leave. Bits first1 to first3 take the first
* comparison after the auto-zero periods 18 to 24, about that bracket's midpoint,
* and first4 and first5 the checks after periods 27 and 30, 18.75 uV outside the
* bracket that first1 to first3 leave.
* Every auto-zero starts from the full scale, since an auto-zero period leaves the
* gates' common mode, and with it the trip point, up to about 0.1 mV apart after a
* full scale and after a small input.
*
* Bits 1 to 3 only centre the steps of bits 4 to 11, whose trials reach 0.39 mV
* past the bracket that bits 1 to 3 leave, because the gates' common mode, and with
* it the trip point, settles over several auto-zero periods after the operating
* point. That reach also covers bits 1 and 3, which are first comparisons after an
* auto-zero and trip within 0.13 mV of the later ones on the extracted layout.
vhalf half 0 0.5
.param open = 70n
vw1 w1 0 pulse(0 1 {2 * period + open} 0.5n 0.5n 11n 1)
vw2 w2 0 pulse(0 1 {3 * period + open} 0.5n 0.5n 11n 1)
vw3 w3 0 pulse(0 1 {6 * period + open} 0.5n 0.5n 11n 1)
vw4 w4 0 pulse(0 1 {7 * period + open} 0.5n 0.5n 11n 1)
vw5 w5 0 pulse(0 1 {8 * period + open} 0.5n 0.5n 11n 1)
vw6 w6 0 pulse(0 1 {9 * period + open} 0.5n 0.5n 11n 1)
vw7 w7 0 pulse(0 1 {10 * period + open} 0.5n 0.5n 11n 1)
vw8 w8 0 pulse(0 1 {11 * period + open} 0.5n 0.5n 11n 1)
vw9 w9 0 pulse(0 1 {12 * period + open} 0.5n 0.5n 11n 1)
vw10 w10 0 pulse(0 1 {13 * period + open} 0.5n 0.5n 11n 1)
vw11 w11 0 pulse(0 1 {14 * period + open} 0.5n 0.5n 11n 1)
vw12 w12 0 pulse(0 1 {15 * period + open} 0.5n 0.5n 11n 1)
vw13 w13 0 pulse(0 1 {16 * period + open} 0.5n 0.5n 11n 1)
vwfirst1 wfirst1 0 pulse(0 1 {19 * period + open} 0.5n 0.5n 11n 1)
vwfirst2 wfirst2 0 pulse(0 1 {22 * period + open} 0.5n 0.5n 11n 1)
vwfirst3 wfirst3 0 pulse(0 1 {25 * period + open} 0.5n 0.5n 11n 1)
vwfirst4 wfirst4 0 pulse(0 1 {28 * period + open} 0.5n 0.5n 11n 1)
vwfirst5 wfirst5 0 pulse(0 1 {31 * period + open} 0.5n 0.5n 11n 1)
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
bfirst1 0 first1 i = {track} * v(wfirst1) * (v(outp) / {vdd} - v(first1))
bfirst2 0 first2 i = {track} * v(wfirst2) * (v(outp) / {vdd} - v(first2))
bfirst3 0 first3 i = {track} * v(wfirst3) * (v(outp) / {vdd} - v(first3))
bfirst4 0 first4 i = {track} * v(wfirst4) * (v(outp) / {vdd} - v(first4))
bfirst5 0 first5 i = {track} * v(wfirst5) * (v(outp) / {vdd} - v(first5))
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
cfirst1 first1 half 1p
cfirst2 first2 half 1p
cfirst3 first3 half 1p
cfirst4 first4 half 1p
cfirst5 first5 half 1p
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
rfirst1 first1 half 1e15
rfirst2 first2 half 1e15
rfirst3 first3 half 1e15
rfirst4 first4 half 1e15
rfirst5 first5 half 1e15

* Tighten reltol: at 1e-3 and at 3e-4 one decision of a search went the wrong way
* and moved the result by about 60 uV, while at 1e-4 steps of 2 ns agreed with
* steps of 0.1 ns within 2.2 uV. Loosen trtol to 14, which takes about a fifth
* fewer time points and left both figures of eight samples at the three corners
* unchanged, where 17 and 20 moved some searches by a step.
.option reltol=1e-4 trtol=14

.control
save v(diff) v(xdut.ga) v(xdut.gb) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
+ v(b10) v(b11) v(b12) v(b13) v(first1) v(first2) v(first3) v(first4) v(first5)
tran 2n 2667n
let period = 83.33n
let last = length(time) - 1

* overshoot of the gates' difference past its final value during the first auto-zero
let gates = v(xdut.ga) - v(xdut.gb)
let begun = 1 * period
let settled = 2 * period
meas tran start find gates at=$&begun
meas tran final find gates at=$&settled
meas tran highest max gates from=$&begun to=$&settled
meas tran lowest min gates from=$&begun to=$&settled
let rising = final gt start
let overshoot_pct = 100 * (rising * (highest - final) + (1 - rising) * (final - lowest))
+ / abs(final - start)
print overshoot_pct

* A search's trip point lies above every trial decided below it and below every
* trial decided above it. Its two checks sit just outside the bracket that its steps
* leave, so one wrong decision anywhere sets two decisions against each other,
* leaves the steps unturned or leaves the midpoint within 20 uV of the trip point.
* A search that never turned, a decision not taken or two decisions set against
* each other give no figure.

* offset_mv: steps 1 to 11, then the checks below and above, the bracket taken from
* step 4 on and held inside plus and minus 16 mV
compose cycles values 2 3 6 7 8 9 10 11 12 13 14 15 16
let below = -1
let above = 1
let undecided = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13
  let at = cycles[$step - 1] * period + period / 2 + 2n
  meas tran trial find v(diff) at=$&at
  let bit = v(b$step)[last]
  let undecided = undecided + (bit gt 0.1) * (bit lt 0.9)
  if $step gt 3
    if bit gt 0.5
      let above = min(above, trial)
    else
      let below = max(below, trial)
    end
  end
  if $step eq 11
    let turned = (below gt -1) and (above lt 1)
  end
end
let inside = (below gt -16m) and (above lt 16m)
if (undecided eq 0) and turned and inside and (below lt above)
  let offset_mv = 1000 * (below + above) / 2
  let resolution_mv = 1000 * (above - below)
  print offset_mv resolution_mv
end

* offset_first_mv: steps 1 to 3 about offset_mv's midpoint, then the checks below
* and above
compose cycles values 19 22 25 28 31
let below = -1
let above = 1
let undecided = 0
foreach step 1 2 3 4 5
  let at = cycles[$step - 1] * period + period / 2 + 2n
  meas tran trial find v(diff) at=$&at
  let bit = v(first$step)[last]
  let undecided = undecided + (bit gt 0.1) * (bit lt 0.9)
  if bit gt 0.5
    let above = min(above, trial)
  else
    let below = max(below, trial)
  end
  if $step eq 3
    let turned = (below gt -1) and (above lt 1)
  end
end
if (undecided eq 0) and turned and (below lt above)
  let offset_first_mv = 1000 * (below + above) / 2
  let resolution_first_mv = 1000 * (above - below)
  print offset_first_mv resolution_first_mv
end
.endc
.end
