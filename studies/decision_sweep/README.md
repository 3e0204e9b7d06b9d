# Decision time against overdrive

This study measures the extracted comparator's decision time over overdrives from 0.1 mV to 100 mV at `tt`, and fits the delay law of the Verilog-A model to it. `generate.py` reruns the `decision` bench with its two 1 mV steps set to each overdrive and writes `decision.csv`; the file is never edited by hand.

## Method

The generator runs `signoff sim signoff/comparator.toml decision --corner tt --at vdd=3.3`, which extracts the layout and runs the bench once. It then reruns that run's `run.sp`, with its `cells.spice` and the `.spiceinit` of the sign-off run, at 0.1, 0.3, 1, 3, 10, 30 and 100 mV, each in a folder of its own with one thread. The bench searches the trip point to 31 uV and then decides the overdrive above it after a full-scale decision of the other sign, and below it after one of the first sign, and `delay_ns` is the later of the two decisions. The run at 1 mV must print the same figures as the bench's own run. The generator then fits `delay = t0 + tau ln(1 V / overdrive)` by least squares and writes `t0` and `tau` in the file's second line.

## Regenerating

With `signoff` and `ngspice` on `PATH`, after `make all`, run from the repository root:

```sh
python3 studies/decision_sweep/generate.py
```

The tests of the deck change, the log parsing and the fit need no ngspice and run with `python -m pytest studies/decision_sweep -q`.

## Results

From `decision.csv`, generated on the working tree of commit 3426dbf, whose comparator and decision bench are those of its sign-off run.

| Overdrive (mV) | Positive (ns) | Negative (ns) | `delay_ns` |
|---|---|---|---|
| 0.1 | 1.834 | 1.812 | 1.834 |
| 0.3 | 1.776 | 1.742 | 1.776 |
| 1 | 1.706 | 1.668 | 1.706 |
| 3 | 1.639 | 1.600 | 1.639 |
| 10 | 1.568 | 1.529 | 1.568 |
| 30 | 1.520 | 1.481 | 1.520 |
| 100 | 1.454 | 1.415 | 1.454 |

The fit gives `t0` 1.322 ns and `tau` 55.5 ps, and lies within 0.01 ns of every point. The delay falls by only 0.38 ns over three decades of overdrive, so most of it does not depend on the overdrive, and `t0` holds that part.
