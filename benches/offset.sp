comparator residual offset after auto-zero, found by successive-approximation searches
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

.param period = 83.33n
.param autozero = {period}

* Periods 0, 8, 21, 24, 27, 30, 33, 36, 39 and 42 are at full scale, and the
* auto-zero periods follow each of them. The operating point, taken with az high,
* is not the state that auto-zero leaves once the comparator has run, so no
* comparison follows it directly.
vcycle autozeroing 0 pwl(0 0
+ {1 * period} 0 {1 * period + 0.2n} 1 {2 * period} 1 {2 * period + 0.2n} 0
+ {9 * period} 0 {9 * period + 0.2n} 1 {10 * period} 1 {10 * period + 0.2n} 0
+ {22 * period} 0 {22 * period + 0.2n} 1 {23 * period} 1 {23 * period + 0.2n} 0
+ {25 * period} 0 {25 * period + 0.2n} 1 {26 * period} 1 {26 * period + 0.2n} 0
+ {28 * period} 0 {28 * period + 0.2n} 1 {29 * period} 1 {29 * period + 0.2n} 0
+ {31 * period} 0 {31 * period + 0.2n} 1 {32 * period} 1 {32 * period + 0.2n} 0
+ {34 * period} 0 {34 * period + 0.2n} 1 {35 * period} 1 {35 * period + 0.2n} 0
+ {37 * period} 0 {37 * period + 0.2n} 1 {38 * period} 1 {38 * period + 0.2n} 0
+ {40 * period} 0 {40 * period + 0.2n} 1 {41 * period} 1 {41 * period + 0.2n} 0
+ {43 * period} 0 {43 * period + 0.2n} 1 {44 * period} 1 {44 * period + 0.2n} 0)
vaz az 0 pwl(0 {vdd} 0.2n 0
+ {1 * period} 0 {1 * period + 0.2n} {vdd} {1 * period + autozero} {vdd}
+ {1 * period + autozero + 0.2n} 0
+ {9 * period} 0 {9 * period + 0.2n} {vdd} {9 * period + autozero} {vdd}
+ {9 * period + autozero + 0.2n} 0
+ {22 * period} 0 {22 * period + 0.2n} {vdd} {22 * period + autozero} {vdd}
+ {22 * period + autozero + 0.2n} 0
+ {25 * period} 0 {25 * period + 0.2n} {vdd} {25 * period + autozero} {vdd}
+ {25 * period + autozero + 0.2n} 0
+ {28 * period} 0 {28 * period + 0.2n} {vdd} {28 * period + autozero} {vdd}
+ {28 * period + autozero + 0.2n} 0
+ {31 * period} 0 {31 * period + 0.2n} {vdd} {31 * period + autozero} {vdd}
+ {31 * period + autozero + 0.2n} 0
+ {34 * period} 0 {34 * period + 0.2n} {vdd} {34 * period + autozero} {vdd}
+ {34 * period + autozero + 0.2n} 0
+ {37 * period} 0 {37 * period + 0.2n} {vdd} {37 * period + autozero} {vdd}
+ {37 * period + autozero + 0.2n} 0
+ {40 * period} 0 {40 * period + 0.2n} {vdd} {40 * period + autozero} {vdd}
+ {40 * period + autozero + 0.2n} 0
+ {43 * period} 0 {43 * period + 0.2n} {vdd} {43 * period + autozero} {vdd}
+ {43 * period + autozero + 0.2n} 0)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* Drive the inputs from the bench's own register. They stand at the common mode
* during each auto-zero, at 1.5 V in each full-scale period and at a trial input in
* each comparison. Apply each trial 5 ns after az has fallen and remove it 1 ns before
* the period that follows, so that the inputs stand still while az switches.
vfull full 0 pwl(0 0 0.2n 1.5 {1 * period} 1.5 {1 * period + 0.2n} 0
+ {8 * period} 0 {8 * period + 0.2n} 1.5 {9 * period} 1.5 {9 * period + 0.2n} 0
+ {21 * period} 0 {21 * period + 0.2n} 1.5 {22 * period} 1.5 {22 * period + 0.2n} 0
+ {24 * period} 0 {24 * period + 0.2n} 1.5 {25 * period} 1.5 {25 * period + 0.2n} 0
+ {27 * period} 0 {27 * period + 0.2n} 1.5 {28 * period} 1.5 {28 * period + 0.2n} 0
+ {30 * period} 0 {30 * period + 0.2n} 1.5 {31 * period} 1.5 {31 * period + 0.2n} 0
+ {33 * period} 0 {33 * period + 0.2n} 1.5 {34 * period} 1.5 {34 * period + 0.2n} 0
+ {36 * period} 0 {36 * period + 0.2n} 1.5 {37 * period} 1.5 {37 * period + 0.2n} 0
+ {39 * period} 0 {39 * period + 0.2n} 1.5 {40 * period} 1.5 {40 * period + 0.2n} 0
+ {42 * period} 0 {42 * period + 0.2n} 1.5 {43 * period} 1.5 {43 * period + 0.2n} 0)
vsearching searching 0 pwl(0 0 {2 * period + 5n} 0 {2 * period + 5.2n} 1 {8 * period - 1n} 1 {8 * period - 0.8n} 0
+ {10 * period + 5n} 0 {10 * period + 5.2n} 1 {21 * period - 1n} 1 {21 * period - 0.8n} 0
+ {23 * period + 5n} 0 {23 * period + 5.2n} 1 {24 * period - 1n} 1 {24 * period - 0.8n} 0
+ {26 * period + 5n} 0 {26 * period + 5.2n} 1 {27 * period - 1n} 1 {27 * period - 0.8n} 0
+ {29 * period + 5n} 0 {29 * period + 5.2n} 1 {30 * period - 1n} 1 {30 * period - 0.8n} 0
+ {32 * period + 5n} 0 {32 * period + 5.2n} 1 {33 * period - 1n} 1 {33 * period - 0.8n} 0
+ {35 * period + 5n} 0 {35 * period + 5.2n} 1 {36 * period - 1n} 1 {36 * period - 0.8n} 0
+ {38 * period + 5n} 0 {38 * period + 5.2n} 1 {39 * period - 1n} 1 {39 * period - 0.8n} 0
+ {41 * period + 5n} 0 {41 * period + 5.2n} 1 {42 * period - 1n} 1 {42 * period - 0.8n} 0
+ {44 * period + 5n} 0 {44 * period + 5.2n} 1)
vcheck check 0 pwl(0 0 {19 * period - 1n} 0 {19 * period - 0.8n} -1 {20 * period - 1n} -1
+ {20 * period - 0.8n} 1 {21 * period - 1n} 1 {21 * period - 0.8n} 0)
vcheckfirst checkfirst 0 pwl(0 0 {41 * period} 0 {41 * period + 0.2n} -1 {44 * period} -1
+ {44 * period + 0.2n} 1)
bdiff diff 0 v = v(full) + v(searching) * (32m * (1 - 2 * v(b1)) + 16m * (1 - 2 * v(b2))
+ + 8m * (1 - 2 * v(b3)) + 4m * (1 - 2 * v(b4)) + 2m * (1 - 2 * v(b5))
+ + 1.2m * (1 - 2 * v(b6)) + 600u * (1 - 2 * v(b7)) + 300u * (1 - 2 * v(b8))
+ + 150u * (1 - 2 * v(b9)) + 75u * (1 - 2 * v(b10)) + 37.5u * (1 - 2 * v(b11))
+ + 18.75u * (1 - 2 * v(b12)) + 9.375u * (1 - 2 * v(b13)) + 28.125u * v(check)
+ + 320u * (1 - 2 * v(first1)) + 160u * (1 - 2 * v(first2)) + 80u * (1 - 2 * v(first3))
+ + 40u * (1 - 2 * v(first4)) + 20u * (1 - 2 * v(first5)) + 10u * (1 - 2 * v(first6))
+ + 28.75u * v(checkfirst))
binp inp 0 v = {vdd / 2} + v(diff) / 2
binn inn 0 v = {vdd / 2} - v(diff) / 2

* Each bit tracks outp over vdd in a window late in its comparison's clk high and
* holds it after; it rests at 0.5, which adds nothing to the trial input, until then.
* Bits 1 to 5 take periods 3 to 7 and bits 6 to 13 periods 11 to 18. Bits 14 and 15
* take periods 19 and 20, the last two of the conversion after the second
* full-scale period, where vcheck puts the trial 18.75 uV outside either edge of
* the bracket that bits 6 to 13 leave. Bits first1 to first6 take the first
* comparison after the auto-zero periods 22 to 37, about that bracket's midpoint,
* and first7 and first8 the checks after periods 40 and 43, 18.75 uV outside the
* bracket that first1 to first6 leave. The first comparisons of periods 2 and 10
* feed no bit.
* Every auto-zero starts from the full scale, since an auto-zero period leaves the
* gates' common mode, and with it the trip point, up to about 0.1 mV apart after a
* full scale and after a small input.
*
* Bits 1 to 5 only centre the steps of bits 6 to 13, whose trials reach 0.39 mV
* past the bracket that bits 1 to 5 leave, because the gates' common mode, and with
* it the trip point, settles over several auto-zero periods after the operating
* point.
vhalf half 0 0.5
.param open = 70n
vw1 w1 0 pulse(0 1 {3 * period + open} 0.5n 0.5n 11n 1)
vw2 w2 0 pulse(0 1 {4 * period + open} 0.5n 0.5n 11n 1)
vw3 w3 0 pulse(0 1 {5 * period + open} 0.5n 0.5n 11n 1)
vw4 w4 0 pulse(0 1 {6 * period + open} 0.5n 0.5n 11n 1)
vw5 w5 0 pulse(0 1 {7 * period + open} 0.5n 0.5n 11n 1)
vw6 w6 0 pulse(0 1 {11 * period + open} 0.5n 0.5n 11n 1)
vw7 w7 0 pulse(0 1 {12 * period + open} 0.5n 0.5n 11n 1)
vw8 w8 0 pulse(0 1 {13 * period + open} 0.5n 0.5n 11n 1)
vw9 w9 0 pulse(0 1 {14 * period + open} 0.5n 0.5n 11n 1)
vw10 w10 0 pulse(0 1 {15 * period + open} 0.5n 0.5n 11n 1)
vw11 w11 0 pulse(0 1 {16 * period + open} 0.5n 0.5n 11n 1)
vw12 w12 0 pulse(0 1 {17 * period + open} 0.5n 0.5n 11n 1)
vw13 w13 0 pulse(0 1 {18 * period + open} 0.5n 0.5n 11n 1)
vw14 w14 0 pulse(0 1 {19 * period + open} 0.5n 0.5n 11n 1)
vw15 w15 0 pulse(0 1 {20 * period + open} 0.5n 0.5n 11n 1)
vwfirst1 wfirst1 0 pulse(0 1 {23 * period + open} 0.5n 0.5n 11n 1)
vwfirst2 wfirst2 0 pulse(0 1 {26 * period + open} 0.5n 0.5n 11n 1)
vwfirst3 wfirst3 0 pulse(0 1 {29 * period + open} 0.5n 0.5n 11n 1)
vwfirst4 wfirst4 0 pulse(0 1 {32 * period + open} 0.5n 0.5n 11n 1)
vwfirst5 wfirst5 0 pulse(0 1 {35 * period + open} 0.5n 0.5n 11n 1)
vwfirst6 wfirst6 0 pulse(0 1 {38 * period + open} 0.5n 0.5n 11n 1)
vwfirst7 wfirst7 0 pulse(0 1 {41 * period + open} 0.5n 0.5n 11n 1)
vwfirst8 wfirst8 0 pulse(0 1 {44 * period + open} 0.5n 0.5n 11n 1)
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
bb14 0 b14 i = {track} * v(w14) * (v(outp) / {vdd} - v(b14))
bb15 0 b15 i = {track} * v(w15) * (v(outp) / {vdd} - v(b15))
bfirst1 0 first1 i = {track} * v(wfirst1) * (v(outp) / {vdd} - v(first1))
bfirst2 0 first2 i = {track} * v(wfirst2) * (v(outp) / {vdd} - v(first2))
bfirst3 0 first3 i = {track} * v(wfirst3) * (v(outp) / {vdd} - v(first3))
bfirst4 0 first4 i = {track} * v(wfirst4) * (v(outp) / {vdd} - v(first4))
bfirst5 0 first5 i = {track} * v(wfirst5) * (v(outp) / {vdd} - v(first5))
bfirst6 0 first6 i = {track} * v(wfirst6) * (v(outp) / {vdd} - v(first6))
bfirst7 0 first7 i = {track} * v(wfirst7) * (v(outp) / {vdd} - v(first7))
bfirst8 0 first8 i = {track} * v(wfirst8) * (v(outp) / {vdd} - v(first8))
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
cb14 b14 half 1p
cb15 b15 half 1p
cfirst1 first1 half 1p
cfirst2 first2 half 1p
cfirst3 first3 half 1p
cfirst4 first4 half 1p
cfirst5 first5 half 1p
cfirst6 first6 half 1p
cfirst7 first7 half 1p
cfirst8 first8 half 1p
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
rb14 b14 half 1e15
rb15 b15 half 1e15
rfirst1 first1 half 1e15
rfirst2 first2 half 1e15
rfirst3 first3 half 1e15
rfirst4 first4 half 1e15
rfirst5 first5 half 1e15
rfirst6 first6 half 1e15
rfirst7 first7 half 1e15
rfirst8 first8 half 1e15

* Tighten reltol: at 1e-3 and at 3e-4 one decision of a search went the wrong way
* and moved the result by about 60 uV, while at 1e-4 steps of 2 ns agreed with
* steps of 0.1 ns within 2.2 uV.
.option reltol=1e-4

.control
save v(diff) v(xdut.ga) v(xdut.gb) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
+ v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(first1) v(first2) v(first3) v(first4)
+ v(first5) v(first6) v(first7) v(first8)
tran 2n 3750n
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

* offset_mv: steps 1 to 13, then the checks below and above, the bracket taken from
* step 6 on and held inside plus and minus 64 mV
compose cycles values 3 4 5 6 7 11 12 13 14 15 16 17 18 19 20
let below = -1
let above = 1
let undecided = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let at = cycles[$step - 1] * period + period / 2 + 2n
  meas tran trial find v(diff) at=$&at
  let bit = v(b$step)[last]
  let undecided = undecided + (bit gt 0.1) * (bit lt 0.9)
  if $step gt 5
    if bit gt 0.5
      let above = min(above, trial)
    else
      let below = max(below, trial)
    end
  end
  if $step eq 13
    let turned = (below gt -1) and (above lt 1)
  end
end
let inside = (below gt -64m) and (above lt 64m)
if (undecided eq 0) and turned and inside and (below lt above)
  let offset_mv = 1000 * (below + above) / 2
  let resolution_mv = 1000 * (above - below)
  print offset_mv resolution_mv
end

* offset_first_mv: steps 1 to 6 about offset_mv's midpoint, then the checks below
* and above
compose cycles values 23 26 29 32 35 38 41 44
let below = -1
let above = 1
let undecided = 0
foreach step 1 2 3 4 5 6 7 8
  let at = cycles[$step - 1] * period + period / 2 + 2n
  meas tran trial find v(diff) at=$&at
  let bit = v(first$step)[last]
  let undecided = undecided + (bit gt 0.1) * (bit lt 0.9)
  if bit gt 0.5
    let above = min(above, trial)
  else
    let below = max(below, trial)
  end
  if $step eq 6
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
