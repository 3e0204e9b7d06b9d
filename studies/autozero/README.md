# Auto-zero width

This study finds the length of the auto-zero pulse at which the comparator's gates no longer settle, for the `short_autozero` fault. `generate.py` runs the offset bench at `ss_hot` with the first 8 mismatch samples for each pulse width, and writes `offset.csv`; the file is never edited by hand.

## Method

The offset bench reads the pulse width from its parameter `autozero`, which is the whole auto-zero cycle of 83.33 ns by default. The generator sets it with `signoff sim signoff/comparator.toml offset --schematic --corner ss_hot --samples 8 --at autozero=W` for each width W, and reads each sample's `offset_mv` from its run log. For each width the file gives the number of samples, the number whose search ended inside its window of plus and minus 64 mV, and the mean, sigma, least and greatest offset of those. The az input falls after W and the rest of the auto-zero cycle keeps the inputs at the common mode and `clk` low.

## Regenerating

With `signoff` on `PATH`, run from the repository root:

```sh
python3 studies/autozero/generate.py [WORK]
```

`WORK` is the folder for the runs, `build/autozero` by default. The seeds are those of sign-off's samples 1 to 8, so a rerun writes the same file. The generator exits non-zero with a message, and leaves `offset.csv` as it was, when `signoff` is missing, a run fails, a run log is missing or reports an ngspice error, or a figure is printed twice.

## Results

At `ss_hot`, from `offset.csv`:

| Pulse (ns) | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| 83.33 | 8 of 8 | 0.23 | 0.52 | -0.82 | 0.62 |
| 30 | 8 of 8 | 0.17 | 0.52 | -0.79 | 0.62 |
| 20 | 8 of 8 | 1.25 | 1.06 | -0.87 | 2.70 |
| 15 | 8 of 8 | 10.45 | 3.11 | 4.45 | 15.26 |
| 12 | 8 of 8 | 19.19 | 2.88 | 14.13 | 23.45 |
| 10 | 8 of 8 | 29.16 | 2.77 | 25.13 | 32.88 |
| 8 | 8 of 8 | 44.88 | 2.83 | 41.38 | 49.32 |

Down to 30 ns the gates settle and the offsets are those of the whole cycle. Below 20 ns every sample moves the same way, by the fraction of the full-scale disturbance that is left on the gates, so the mean grows much faster than the sigma. The `short_autozero` fault cuts the pulse to 15 ns, where the mean of 10.4 mV lies inside the 5 mV to 30 mV that the fault asks for, with room on both sides. At 10 ns the mean is 29.2 mV, at the upper end of that range.
