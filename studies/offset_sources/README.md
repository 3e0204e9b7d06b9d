# Sources of the offset after auto-zero

This study splits the extracted comparator's offset after auto-zero among its groups of transistors. `generate.py` reruns the offset bench on copies of the extracted netlist in which only one group keeps its mismatch, and writes `groups.csv`; the file is never edited by hand.

## Method

The generator runs `signoff sim signoff/comparator.toml offset --corner CORNER --samples N`, which extracts the layout and runs the bench for mismatch samples 1 to N. It then reruns each sample's `run.sp` with a copy of its `cells.spice`, each in a folder of its own with one thread and the `.spiceinit` of the sign-off run. In each copy every transistor outside the kept group gets `mult=1e6`. The kit's device subcircuit divides only its mismatch terms by the square root of `mult` and its transistor line takes no multiplier, so such a transistor keeps its size and loses its mismatch, while every other transistor keeps the draw it had. The copy that keeps every group must print the same figures as the sign-off run, or the generator fails, and the offsets of the single groups add up to that of the whole within about 0.1 mV in each sample.

Each transistor falls in one group by the nets on its drain, gate and source.

| Group | Transistors |
|---|---|
| `latch_cross_nfet` | the latch's regenerative nfets, gates on `oa` or `ob` |
| `latch_cross_pfet` | the latch's regenerative pfets |
| `latch_input` | the latch's input pair, gates on `da` or `db` |
| `latch_clocked` | the latch's tail and resets, gates on `clk` |
| `preamplifier_loads` | the load sources and diodes, gates on `pbias`, `da` or `db` and a drain or source on `da` or `db` |
| `preamplifier_pair` | the preamplifier pair, gates on `ga` or `gb` |
| `autozero_switches` | the auto-zero switches and their dummies on `ga` and `gb` |
| `neutralisers` | the neutralisers, gates on `da` or `db` and every strip on `clk` |
| `equaliser_clamps` | the equaliser, the clamps and their dummies |
| `rest` | the bias mirror, the logic cells and every other dummy |

`groups.csv` gives, for each kept group, the number of transistors, the number of samples without a figure and the root mean square of `offset_mv` and `offset_first_mv` over the samples, taken about zero, so that the offset without mismatch counts in it. The row `none` keeps no mismatch and gives that offset alone. The last column lists `offset_mv` of each sample.

## Regenerating

With `signoff` and `ngspice` on `PATH`, and `ROOT` a checkout after `make all`, run from the repository root:

```sh
python3 studies/offset_sources/generate.py tt --root ROOT [--samples N] [-j JOBS] [--out CSV]
```

`ROOT` is the current folder by default, `N` is 12, `JOBS` is 2 and `CSV` is `groups.csv` beside the generator. The reruns go to `ROOT/build/offset_sources/CORNER`. The generator exits non-zero with a message, and leaves the file as it was, when `signoff` or `ngspice` is missing, `signoff sim` ends otherwise than with its closing line and status 0 or 1 (1 when a row is missed), a run fails, a run log reports an ngspice error, a figure is printed twice, a transistor line cannot be read or already has a `mult`. The tests of the grouping run with `python3 -m pytest studies/offset_sources -q`.

## Results

Both files come from the generator at `tt` with twelve samples. `groups_435059d.csv` was generated with `--root` a checkout of commit 435059d, whose layout is that of commit 12e9339, with the regenerative nfets of the latch 2 um wide and the offset bench of that commit. `groups.csv` was generated at the commit that widened those nfets to 8 um. Its copy with every mismatch repeated the figures of the generator's own `signoff sim` run, as the generator checks. The generator of the earlier file had no such check, but its row `all` holds the same twelve figures as the sign-off run at commit 12e9339. The root mean square of `offset_mv`, in mV:

| Mismatch kept | 2 um nfets | 8 um nfets |
|---|---|---|
| every transistor | 1.015 | 0.724 |
| `latch_cross_nfet` | 0.682 | 0.348 |
| `preamplifier_loads` | 0.440 | 0.448 |
| `latch_input` | 0.315 | 0.425 |
| `latch_cross_pfet` | 0.190 | 0.286 |
| `preamplifier_pair` | 0.186 | 0.259 |
| `autozero_switches` | 0.082 | 0.297 |
| `neutralisers` | 0.061 | 0.279 |
| `equaliser_clamps` | 0.055 | 0.266 |
| `latch_clocked` | 0.050 | 0.263 |
| `rest` | 0.058 | 0.260 |
| none | 0.052 | 0.263 |

Each figure holds the offset without mismatch, the row `none`, which was -0.04 to -0.06 mV with the 2 um nfets and is about 0.26 mV with the 8 um ones, since the stubs that trim the latch outputs were chosen for the narrower nfets. Taken out in quadrature, the groups with the 8 um nfets give about 0.36 mV for the loads, 0.33 mV for the latch's input pair, 0.23 mV for its regenerative nfets and 0.14 mV for the auto-zero switches. The regenerative nfets gave 0.68 mV before, and one sample of that group gave no figure.
