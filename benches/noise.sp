comparator input-referred noise, sampled and comparison parts, and the transient noise agreement
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u

* Hold each gate at its own drain for the operating point of the static cases, as
* auto-zero leaves it, through a noiseless 1 GOhm resistor whose loop ends below
* 20 kHz. With the switches open and nothing else on them, the gates float up to
* the supply in the operating point. The conversions run without it.
bholda holda 0 v = v(xdut.da)
bholdb holdb 0 v = v(xdut.db)
rholda xdut.ga holda 1e9 noisy=0
rholdb xdut.gb holdb 1e9 noisy=0

* static phases while mode is 1, conversions of one auto-zero and 11 comparisons while 0
.param period = 83.33n
vmode mode 0 dc 1
vstatic static 0 dc {vdd}
vcycle autozeroing 0 pulse(1 0 {period} 0.2n 0.2n {11 * period - 0.2n} {12 * period})
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.1n} 0.2n 0.2n {period / 2 - 0.2n} {period})
baz az 0 v = v(mode) * v(static) + (1 - v(mode)) * {vdd} * v(autozeroing)
bclk clk 0 v = (1 - v(mode)) * v(clock) * (1 - v(autozeroing))

* Feed the input-referred density to the input as white noise, whose one-sided
* density is sqrt(2 NT) times its rms for samples NT apart, muted during
* auto-zero so that the conversions hold the comparison part alone. Take samples
* 0.9999 ns apart rather than 1 ns: a sample on a source edge, as at 2.5 us with
* 1 ns, stops the transient on a timestep too small. Hold the samples in a
* B-source's table, which sets no breakpoint at each sample as a PWL or trnoise
* source does, and so takes half the time points.
.include benches/noise_samples.spice
vscale scale 0 dc 0
bnoisy noisy 0 v = v(unit) * v(scale) * (v(mode) + (1 - v(mode)) * (1 - v(autozeroing)))

* Take the comparisons in pairs of a setup a SAR step above or below a level and a
* trial near the level. The setup decides as a SAR's comparison before the trial
* does, 1 above and 0 below. Comparisons 1 to 10 of each conversion hold five pairs
* and comparison 11 rests at the common mode.
.param open = 65n
bcomparison comparison 0 v = floor(time / {period})
bconversion conversion 0 v = floor(v(comparison) / 12)
bposition position 0 v = v(comparison) - 12 * v(conversion)
binside inside 0 v = (v(position) > 0.5) * (v(position) < 10.5)
bslot slot 0 v = floor((v(position) - 1) / 2)
bsetup setup 0 v = v(inside) * (v(position) - 2 * v(slot) < 1.5)

* Search for the trip point over the first conversion's pairs, each setup 1 LSB
* above or below in turn, moving the level against each trial's decision late in
* clk high by a step that halves from 8 mV, so that the trials reach a trip point
* up to 15.5 mV away. Trials that reached 2 mV were decided all alike on a layout
* with a larger offset. In the memory bench at ss_hot, a search over single
* comparisons with steps down to 16 uV ended 0.69 mV below the trip point that
* follows a step.
bsearching searching 0 v = v(inside) * (v(conversion) < 0.5)
bturn turn 0 v = 1 - 2 * (v(slot) - 2 * floor(v(slot) / 2))

* Then the pairs' setups lie above or below, in turn, each side's level, and their
* trials at the level offset by 20, 50 or 100 uV of alternating sign, so that the
* trials of each side follow previous decisions of one sign and the two sides hold
* 17 trials each.
* Keep the offsets small for the 17 trials of a side. In 400 Gaussian draws of a
* comparison noise of 0.075 mV, offsets of 30, 80 and 150 uV left the decisions
* of both sides apart, with no fit, in 3.75% of the draws, and these in 0.5%.
bpaired paired 0 v = v(inside) * (v(conversion) > 0.5)
bpair pair 0 v = 5 * (v(conversion) - 1) + v(slot)
bside side 0 v = v(pair) - 2 * floor(v(pair) / 2)
border order 0 v = floor(v(pair) / 2)
boffset offset 0 v = (1 - 2 * (v(order) - 2 * floor(v(order) / 2)))
+ * (20u + 30u * (v(order) - 3 * floor(v(order) / 3)) + 20u * (v(order) - 3 * floor(v(order) / 3) > 1.5))

* Take the step before a trial as 1, 2, 4 or 8 LSB of 2.93 mV in the proportions
* in which a SAR's comparisons near its trip point follow them. Half follow its
* last step and a quarter the one before, since each step halves the range in
* which the next comparison lands.
bcount count 0 v = v(order) + 1
bruler ruler 0 v = (v(count) - 2 * floor(v(count) / 2) < 0.5) + (v(count) - 4 * floor(v(count) / 4) < 0.5)
+ + (v(count) - 8 * floor(v(count) / 8) < 0.5)
bsarstep sarstep 0 v = 2.9297m * pow(2, v(ruler))

* Move each side's level against its trials' decisions by a step that halves from
* 0.5 mV and stays at 25 uV from the fifth trial, so that a side reaches 0.94 mV
* from the search's end in four trials. A pull of 0.6 mV alone exceeds the row.
vread read 0 pulse(0 1 {open} 0.5n 0.5n 10n {period})
bstep stepsize 0 v = (1 - v(setup)) * (v(searching) * 8m / pow(2, v(slot))
+ + v(paired) * max(25u, 0.5m / pow(2, v(order))))
bmove move 0 v = 1p * v(stepsize) / 10.5n * v(read) * (1 - v(mode)) * (1 - 2 * v(outp) / {vdd})
bone 0 one i = v(move) * (v(searching) + v(paired) * (v(side) < 0.5))
bzero 0 zero i = v(move) * (v(searching) + v(paired) * (v(side) > 0.5))
cone one 0 1p
czero zero 0 1p
rone one 0 1e15
rzero zero 0 1e15

* Load the input 5 ns after each fall of clk, the input timing rule of the sizing
* manual, and hold it through the comparison.
.param settle = 5n
vload load 0 pulse(0 1 {settle - 0.5n} 0.2n 0.2n 0.6n {period})
btarget target 0 v = v(searching) * (v(one) + v(setup) * v(turn) * 2.9297m)
+ + v(paired) * (v(side) < 0.5) * (v(one)
+ + v(setup) * v(sarstep) + (1 - v(setup)) * v(offset)) + v(paired) * (v(side) > 0.5) * (v(zero)
+ - v(setup) * v(sarstep) + (1 - v(setup)) * v(offset))
bload 0 loaded i = 1p / 0.05n * v(load) * (v(target) - v(loaded))
cloaded loaded 0 1p
rloaded loaded 0 1e15
bsweep sweep 0 v = v(loaded) * (1 - v(autozeroing)) * (1 - v(mode))

* input about the common mode, at the common mode during auto-zero, with the
* source that .noise refers its input to
bdifference difference 0 v = v(sweep) + v(noisy)
binp drivep 0 v = {vdd / 2} + v(difference) / 2
binn inn 0 v = {vdd / 2} - v(difference) / 2
vinput inp drivep dc 0 ac 1
iinject xdut.gb xdut.ga dc 0 ac 0

bkelvin kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1k

* Tighten reltol and loosen trtol as in the offset bench. trtol at 14 left the
* figures of the bench at tt within 0.02% of those at 7, in 30% less time.
.option reltol=1e-4 trtol=14

.control
* Carry each result to the later analyses in a string variable, since a vector
* stays behind in the plot of the analysis that made it.

* sampled part, the gates' difference in the static auto-zero case
noise v(xdut.ga, xdut.gb) vinput dec 10 1meg 100g
set sampled_gates = "$&onoise_total"
op
set kelvin = "$&v(kelvin)"

* gates' share of the input and their capacitance, static comparison case at 1 MHz
alter vstatic dc = 0
ac lin 1 1meg 1meg
let share = mag(v(xdut.ga, xdut.gb))
set share = "$&share"
alter vinput acmag = 0
alter iinject acmag = 1
ac lin 1 1meg 1meg
let capacitance = 2 / (2 * pi * 1meg * mag(v(xdut.ga, xdut.gb)))
set capacitance = "$&capacitance"
alter iinject acmag = 0
alter vinput acmag = 1

* Take the white input density that gives the comparison case's output noise
* from 250 kHz, the band of a 4 us record, to 500 MHz, the band of samples 1 ns
* apart, so that the flicker noise in that band counts. Above it the input
* reaches the outputs through the gate-drain overlap with a gain of about 0.3,
* which would dilute the density by about 3% if it were counted.
noise v(xdut.da, xdut.db) vinput dec 20 250k 500meg
set output_noise = "$&onoise_total"
setplot previous
let count = length(frequency)
let width = frequency[1,count-1] - frequency[0,count-2]
let output_power = onoise_spectrum^2
let gain_power = (onoise_spectrum / inoise_spectrum)^2
let output_area = mean(width * (output_power[1,count-1] + output_power[0,count-2])) * (count - 1) / 2
let gain_area = mean(width * (gain_power[1,count-1] + gain_power[0,count-2])) * (count - 1) / 2
let density = sqrt(output_area / gain_area)
set density = "$&density"

* Fit the comparison part and the pull to the trials of the pairs, each with its
* setup's decision as the previous one.
let amplitude = $density / sqrt(2 * 0.9999n)
alter vscale dc = $&amplitude
alter vmode dc = 0
alter rholda = 1e20
alter rholdb = 1e20
tran 1n 7750.5n
let half = v(vdd)[0] / 2
let index = 0
while index lt 34
  let first = 12 * floor(index / 5) + 2 * (index - 5 * floor(index / 5)) + 13
  let setup_read = first * 83.33n + 83.33n / 2 + 30.1n
  let decided = (first + 1) * 83.33n + 83.33n / 2 + 0.1n
  let decided_read = decided + 30n
  meas tran setup_output find v(outp) at=$&setup_read
  meas tran decided_level find v(sweep) at=$&decided
  meas tran decided_output find v(outp) at=$&decided_read
  let previous = setup_output gt half
  let decision = decided_output gt half
  echo "trial $&decided_level $&decision $&previous"
  let index = index + 1
end

* agreement, the static comparison case with the noise source alone
alter vmode dc = 1
alter rholda = 1e9
alter rholdb = 1e9
tran 1n 4.5005u
let outputs = v(xdut.da) - v(xdut.db)
meas tran outputs_mean avg outputs from=0.5u to=4.5u
let deviation = outputs - outputs_mean
meas tran outputs_rms rms deviation from=0.5u to=4.5u

* A .noise result that is not a finite positive number gives no figure.
let sampled_gates = $sampled_gates
let share = $share
let capacitance = $capacitance
let density = $density
let output_noise = $output_noise
let found = (sampled_gates gt 0) * (sampled_gates lt 1) * (density gt 0) * (density lt 1)
+ * (output_noise gt 0) * (output_noise lt 10) * (share gt 0) * (share le 1)
+ * (capacitance gt 0) * (capacitance lt 1e-9)
if found eq 1
  let agreement = outputs_rms / output_noise

  * sampled part, the greater of .noise and 1.5 kT / (Cs + Cp) on each gate
  let sampled_noise_mv = 1000 * sampled_gates / share
  let sampled_hand_mv = 1000 * sqrt(2 * 1.5 * boltz * $kelvin / capacitance) / share
  let sampled_mv = sampled_noise_mv
  if sampled_hand_mv gt sampled_noise_mv
    let sampled_mv = sampled_hand_mv
  end
  let density_nv = density * 1e9
  let capacitance_ff = capacitance * 1e15
  print sampled_noise_mv sampled_hand_mv sampled_mv density_nv share capacitance_ff agreement
end
.endc
.end
