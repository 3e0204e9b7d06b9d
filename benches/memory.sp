comparator trip point after a decision of each sign, for three sizes of the input step before it
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

* conversions of one auto-zero cycle and 11 comparisons, clk low in the first half
.param period = 83.33n
vcycle autozeroing 0 pulse(1 0 {period} 0.2n 0.2n {11 * period - 0.2n} {12 * period})
baz az 0 v = {vdd} * v(autozeroing)
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* Take the comparisons in pairs of a setup a step above or below a level, decided
* 1 above and 0 below, and a trial at the level itself. Comparisons 1 to 10 of each
* conversion hold five pairs and comparison 11 rests at the common mode.
.param open = 65n
bcomparison comparison 0 v = floor(time / {period})
bconversion conversion 0 v = floor(v(comparison) / 12)
bposition position 0 v = v(comparison) - 12 * v(conversion)
binside inside 0 v = (v(position) > 0.5) * (v(position) < 10.5)
bslot slot 0 v = floor((v(position) - 1) / 2)
bsetup setup 0 v = v(inside) * (v(position) - 2 * v(slot) < 1.5)

* Search for the trip point over the first conversion's pairs, each setup 1 LSB
* above or below in turn, moving every level against each trial's decision by a
* step that halves from 2 mV, so that the windows below start from a trip point
* up to 3.9 mV away. At ss_hot a search over single comparisons with steps down
* to 16 uV ended 0.69 mV below the trip point that follows a step.
bsearching searching 0 v = v(inside) * (v(conversion) < 0.5)
bturn turn 0 v = 1 - 2 * (v(slot) - 2 * floor(v(slot) / 2))

* Then the six searches take the pairs in turn, full, middle and small, each after
* a 1 and then after a 0. The steps are full scale, the SAR's step of 32 LSB before
* its fifth comparison and its step of 1 LSB before its tenth.
.param full = 1.5
.param middle = 93.75m
.param small = 2.9297m
bactive active 0 v = v(inside) * (v(conversion) > 0.5)
bpair pair 0 v = 5 * (v(conversion) - 1) + v(slot)
bsearch search 0 v = v(pair) - 6 * floor(v(pair) / 6)
bs0 s0 0 v = v(active) * (abs(v(search)) < 0.5)
bs1 s1 0 v = v(active) * (abs(v(search) - 1) < 0.5)
bs2 s2 0 v = v(active) * (abs(v(search) - 2) < 0.5)
bs3 s3 0 v = v(active) * (abs(v(search) - 3) < 0.5)
bs4 s4 0 v = v(active) * (abs(v(search) - 4) < 0.5)
bs5 s5 0 v = v(active) * (abs(v(search) - 5) < 0.5)

* Move each search's level against its trial's decision, late in clk high, by a
* step that halves in each round from half the window, so that four rounds within
* plus and minus 1 mV of the first search's end leave an interval of 125 uV.
.param window = 1m
vread read 0 pulse(0 1 {open} 0.5n 0.5n 10n {period})
bstep stepsize 0 v = (1 - v(setup)) * (v(searching) * 2m / pow(2, v(slot))
+ + v(active) * {window} / pow(2, floor(v(pair) / 6) + 1))
bmove move 0 v = 1p * v(stepsize) / 10.5n * v(read) * (1 - 2 * v(outp) / {vdd})
bl0 0 l0 i = v(move) * (v(searching) + v(s0))
bl1 0 l1 i = v(move) * (v(searching) + v(s1))
bl2 0 l2 i = v(move) * (v(searching) + v(s2))
bl3 0 l3 i = v(move) * (v(searching) + v(s3))
bl4 0 l4 i = v(move) * (v(searching) + v(s4))
bl5 0 l5 i = v(move) * (v(searching) + v(s5))
cl0 l0 0 1p
cl1 l1 0 1p
cl2 l2 0 1p
cl3 l3 0 1p
cl4 l4 0 1p
cl5 l5 0 1p
rl0 l0 0 1e15
rl1 l1 0 1e15
rl2 l2 0 1e15
rl3 l3 0 1e15
rl4 l4 0 1e15
rl5 l5 0 1e15

* Load the input 5 ns after each fall of clk, the input timing rule of the sizing
* manual, and hold it through the comparison.
.param settle = 5n
vload load 0 pulse(0 1 {settle - 0.5n} 0.2n 0.2n 0.6n {period})
btarget target 0 v = v(searching) * (v(l0) + v(setup) * v(turn) * {small})
+ + v(s0) * (v(l0) + v(setup) * {full}) + v(s1) * (v(l1) - v(setup) * {full})
+ + v(s2) * (v(l2) + v(setup) * {middle}) + v(s3) * (v(l3) - v(setup) * {middle})
+ + v(s4) * (v(l4) + v(setup) * {small}) + v(s5) * (v(l5) - v(setup) * {small})
bdiff 0 diff i = 1p / 0.05n * v(load) * (v(target) - v(diff))
cdiff diff 0 1p
rdiff diff 0 1e15
binp inp 0 v = {vdd / 2} + v(diff) / 2
binn inn 0 v = {vdd / 2} - v(diff) / 2

.option reltol=1e-4

.control
save v(vdd) v(diff) v(outp) v(l0)
tran 2n 5750n
let period = 83.33n
let rounds = 4
let window = 1m
let half = v(vdd)[0] / 2

* trial input of each search, bounded by the decisions that followed
let below = vector(6) * 0 - 1
let above = vector(6) * 0 + 1
let wrong = 0
let index = 0
while index lt 6 * rounds
  let which = index - 6 * floor(index / 6)
  let first = 12 * floor(index / 5) + 2 * (index - 5 * floor(index / 5)) + 13
  let setup_read = first * period + period / 2 + 30.1n
  let trial_at = (first + 1) * period + period / 2 + 0.1n
  let trial_read = trial_at + 30n
  meas tran setup_output find v(outp) at=$&setup_read
  meas tran trial_level find v(diff) at=$&trial_at
  meas tran trial_output find v(outp) at=$&trial_read
  let setup_decision = setup_output / v(vdd)[0]
  let trial_decision = trial_output / v(vdd)[0]
  let expected = 1 - which + 2 * floor(which / 2)
  let wrong = wrong + (abs(setup_decision - expected) gt 0.1)
  let wrong = wrong + (trial_decision gt 0.1) * (trial_decision lt 0.9)
  if trial_decision gt 0.5
    let above[which] = min(above[which], trial_level)
  else
    let below[which] = max(below[which], trial_level)
  end
  let index = index + 1
end

* A search that never turned, a setup decided the wrong way or a decision not
* taken gives no figure. The pull is half the trip point after a 0 less the trip
* point after a 1, positive toward the previous decision.
let found = (below gt -1) * (above lt 1) * (below lt above)
let trips = 1e6 * (below + above) / 2
if wrong eq 0
  let resolution_uv = 1e6 * window / 2^(rounds - 1)
  meas tran centre find v(l0) at=1000n
  let centre_uv = 1e6 * centre
  print resolution_uv centre_uv
  if found[0] * found[1] eq 1
    let trip_full_one_uv = trips[0]
    let trip_full_zero_uv = trips[1]
    let pull_full_uv = (trips[1] - trips[0]) / 2
    print trip_full_one_uv trip_full_zero_uv pull_full_uv
  end
  if found[2] * found[3] eq 1
    let trip_step_one_uv = trips[2]
    let trip_step_zero_uv = trips[3]
    let pull_step_uv = (trips[3] - trips[2]) / 2
    print trip_step_one_uv trip_step_zero_uv pull_step_uv
  end
  if found[4] * found[5] eq 1
    let trip_small_one_uv = trips[4]
    let trip_small_zero_uv = trips[5]
    let pull_small_uv = (trips[5] - trips[4]) / 2
    print trip_small_one_uv trip_small_zero_uv pull_small_uv
  end
end
.endc
.end
