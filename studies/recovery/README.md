# Preamplifier recovery after extraction

This study finds which of Magic's extracted coupling capacitors left the preamplifier outputs unbalanced after a full-scale decision, in the layout of commit 9069887, the last one signed off before the mend of commit 2468b32. `generate.py` reruns the recovery bench on copies of the extracted netlist, each without one group of coupling capacitors, and writes `groups.csv`; the file is never edited by hand.

## Method

The recovery bench of commit 9069887 gives the first comparison after auto-zero a full-scale input of 1.5 V and removes the input when `clk` falls. It prints `imbalance_mv`, the magnitude of the output difference `v(xdut.da) - v(xdut.db)` at 207.8 ns, just before the next rise of `clk`, and `swing_v`, its magnitude at 166 ns. It also prints `equalise_ns`, the time from the fall of `clk` to the opening of the equaliser. The imbalance is taken against zero, so a static offset at the outputs counts in it.

The generator runs `signoff sim signoff/comparator.toml recovery --corner ss_hot --at vdd=3.3` in a checkout of commit 9069887, after `make all`, and takes the deck `run.sp` and the extracted netlist `cells.spice` of that run. For each group it writes a copy of `cells.spice` without the `Cw` capacitors of the group and reruns `ngspice -b run.sp` in a folder of its own, with one thread and the `.spiceinit` of the sign-off run. The copy of the deck adds measurements of the output difference at 190, 195, 200 and 205 ns. The equaliser opens at about 186 ns.

A group is a list of regular expressions on net names, each matched against the whole name. A single expression removes every capacitor touching a matching net, and a pair `a~b` removes the capacitors between the two nets, in either order. The rerun with no capacitor removed printed the same figures, digit for digit, as the sign-off run. The supply is named because the recovery row of later commits runs at three supplies. At commit 9069887 the generator with the supply named wrote the same `groups.csv`, digit for digit, as it did without it.

## Regenerating

With `signoff` and `ngspice` on `PATH`, and `ROOT` a checkout of commit 9069887 after `make all`, run from the repository root:

```sh
python3 studies/recovery/generate.py ss_hot --root ROOT [--out CSV]
```

`ROOT` is the current folder by default, and `CSV` is `groups.csv` beside the generator by default. The reruns go to `ROOT/build/recovery/CORNER`. The generator exits non-zero with a message, and leaves the file as it was, when `signoff` or `ngspice` is missing, a run fails, a run log reports an ngspice error, or a figure is missing or printed twice. The sign-off run and the eleven reruns took 37 s here. The tests of the group filter run with `python3 -m pytest studies/recovery -q`.

## Results

At `ss_hot`, from `groups.csv`. The first four groups are cumulative. Each of the last seven adds one group to the four equaliser pairs.

| Capacitors removed | Removed (fF) | Imbalance (mV) | Swing (V) | Equaliser (ns) | At 190 ns (mV) | At 195 ns (mV) | At 200 ns (mV) | At 205 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| none | 0 | 7.99 | 2.240 | 19.44 | 24.1 | 17.9 | 13.2 | 9.60 |
| `equalise~db` | 2.87 | 3.65 | 2.240 | 19.42 | -5.40 | -4.57 | -4.09 | -3.78 |
| `equalise~d[ab]`, `equaliseb~d[ab]` | 4.30 | 1.74 | 2.240 | 19.42 | -0.36 | -0.76 | -1.19 | -1.57 |
| all of `equalise`, `equaliseb`, `xpulse_.*` | 64.03 | 1.76 | 2.240 | 14.81 | 0.19 | -0.41 | -1.02 | -1.52 |
| pairs and `d[ab]~tail`, `g[ab]~tail` | 14.07 | 2.02 | 2.241 | 19.42 | -0.54 | -1.08 | -1.51 | -1.86 |
| pairs and `d[ab]~pbias` | 30.66 | 1.75 | 2.229 | 19.42 | -0.34 | -0.73 | -1.18 | -1.57 |
| pairs and `d[ab]~vdd`, `d[ab]~vss` | 79.14 | 1.42 | 2.245 | 19.42 | -0.51 | -0.77 | -1.08 | -1.32 |
| pairs and `d[ab]~g[ab]` | 12.05 | 2.06 | 2.241 | 19.42 | -0.44 | -0.92 | -1.43 | -1.86 |
| pairs and `d[ab]~az`, `d[ab]~azb`, `g[ab]~az`, `g[ab]~azb` | 10.44 | 0.53 | 2.241 | 19.42 | 0.30 | 0.52 | 0.55 | 0.54 |
| pairs and `d[ab]~clk`, `d[ab]~xlatch_.*` | 13.99 | 1.80 | 2.237 | 19.42 | -0.41 | -0.83 | -1.26 | -1.63 |
| pairs and all of `xlatch_.*`, `oa`, `ob` | 112.00 | 0.52 | 2.236 | 19.42 | -0.08 | -0.15 | -0.31 | -0.45 |

Most of the imbalance comes from the equaliser's phases. The equaliser is a pfet switch on `equaliseb` with dummies on `equalise`, which falls as the equaliser opens. The extracted netlist couples `equalise` to `db` with 2.87 fF and to `da` with 0.32 fF, so its fall pulls `db` down further than `da`. With all capacitors in place the outputs start 24 mV apart at 190 ns and are still 8.0 mV apart at the edge of `clk`. Removing `equalise~db` alone cuts the imbalance to 3.65 mV and turns the sign of the difference. Removing the four capacitors between the two phases and the outputs, 4.30 fF in all, leaves 1.74 mV. Removing every capacitor of the equalising pulse's nets leaves the same 1.76 mV, although the equaliser then opens 4.6 ns earlier.

The 1.74 mV that is left changes little when the couplings of the outputs to the supplies, the pfet bias, the tail, the gates, or the clock and the latch's inner nodes are removed as well, which leave between 1.42 mV and 2.06 mV. Two groups take it to about 0.5 mV. One is the coupling of the outputs and gates to the auto-zero phases `az` and `azb`, and the other is every capacitor of the latch's inner nodes and of `oa` and `ob`. With the auto-zero phases removed the difference stays between 0.30 mV and 0.55 mV from 190 ns on, while with the other groups its magnitude grows through the comparison.

## Mended layout

The current recovery bench takes the imbalance at the edge of `clk` after a full-scale decision of either sign against the comparison before it, refers it to the input through the gain of a 1 mV step, and prints `gain`, `imbalance_mv`, `residual_uv` and `equalise_ns`. At commit 8295ac0, `signoff sim -j 2 signoff/comparator.toml recovery --at vdd=3.0,3.3,3.6` after `make all` ran it on the extracted layout at `tt`, `ss_hot` and `ff_cold`. Over the nine runs the imbalance was 3.6 uV to 25.5 uV and the residual 0.47 uV to 3.21 uV at the input, the largest at `ff_cold` and 3.3 V, against the row's limit of 100 uV. The gain was 4.87 to 8.16 and the equaliser opened 9.8 ns to 24.2 ns after the fall of `clk`.

## Not run

The groups ran only at `ss_hot` and only on the layout of commit 9069887. They were not run on the current bench, whose comparisons fall at other times than the generator's four measurement times, nor on the schematic. The auto-zero phase group and the latch group were not removed together.
