# Offset bench check

This study checks the two trip points of the offset bench, `offset_mv` and `offset_first_mv`, by a second method on the extracted comparator at `tt` with mismatch samples 1 to 5. `generate.py` finds each trip point by bisection with one ngspice transient per trial and writes `offset.csv`; the file is never edited by hand.

## Method

The generator first runs `signoff sim signoff/comparator.toml offset --corner tt --samples 5`, which extracts the layout and runs the bench once for each sample. Each trial deck starts with its sample's `run.sp` up to the line `.include cells.spice`, so that the models, seed, temperature and mismatch switch are those of sign-off, and includes the sample's `cells.spice`. It runs with the `.spiceinit` that `signoff sim` wrote, at `reltol` 1e-4 and a time step of 2 ns as the bench does. The operating point is taken with `az` high and the inputs at the common mode, and every trial holds the comparator's node voltages there to those that the bench printed within 0.1 mV, so a trial that drew other mismatch fails.

| Period | Phase | Input of a later trial | Input of a first trial |
|---|---|---|---|
| 0 and 4 | full scale, `az` falls at 0.2 ns | 1.5 V | 1.5 V |
| 1 and 5 | auto-zero, `az` high and `clk` low | common mode | common mode |
| 2, 3 and 6 | comparisons | common mode | common mode |
| 7 to 16 | comparisons 2 to 11 after period 5 | trial from 5 ns into period 7, decision of period 16 read | common mode |
| 17 to 31 | five cycles of full scale, auto-zero and one comparison | | trial in period 31 only, from 5 ns, decision read |

The phases are those of the bench, so that each trial follows as many auto-zero periods as the bench's figure. The gates' common mode settles over several auto-zero periods after the operating point. In the study's first form each trial followed a single full-scale period and a single auto-zero period, and on the layout with the widened regenerative nfets of the latch that form missed the bench by 29 to 41 uV in three of the five samples for `offset_mv` or `offset_first_mv`.

In every period but the auto-zero `clk` is high in its second half, at 12 MHz. A decision is read 76 ns into its period, in the middle of the window late in `clk` high where the bench reads its own. It is a one when `outp` lies above 90% of the supply and `outn` below 10%, a zero the other way round, and any other state is an error. Each bisection starts over the bench's figure plus and minus 2 mV and halves its bracket 10 times, to 3.9 uV, and its result is the middle of the last bracket. A bisection whose trials are all decided alike ends at an edge of its window and is an error. Two bisections run side by side, each one ngspice process at a time with one thread.

The generator exits non-zero with a message, and leaves `offset.csv` as it was, when `signoff` or `ngspice` is missing, a run fails, a log reports an ngspice error, or a figure is missing or printed twice.

## Regenerating

With `signoff` and `ngspice` on `PATH`, run from the repository root:

```sh
python3 studies/offset_check/generate.py [WORK]
```

`WORK` is the folder for the runs, `build/offset_check` by default. The seeds are those of sign-off's samples 1 to 5, so a rerun writes the same file. The tests of the bisection and the log parsing need no ngspice and run with `python -m pytest studies/offset_check -q`.

The run of `offset.csv` took 1093 s of wall time on a machine shared with other work: 68.9 s for `signoff sim` and 1024 s for the 100 trials. A later trial of 1750 ns took 13.7 s and a first trial of 3750 ns took 24.9 s on average.

## Results

From `offset.csv`, in uV. It was generated on the working tree of commit 435059d with the changes that widened the latch's regenerative nfets and gave the bench 45 periods, before they were committed, which its first line records as local changes. The generator then replayed the phases of that bench: full scale in periods 0 and 8, auto-zero in periods 1 and 9, a later trial from period 11 to period 20, and a first trial in period 44 after eight cycles of full scale, auto-zero and one comparison. The table of phases above is that of the present bench of 32 periods, which the study has not yet been run on.

| Sample | `offset_mv` | Bisection | Difference | `offset_first_mv` | Bisection | Difference |
|---|---|---|---|---|---|---|
| 1 | -584.37 | -574.61 | 9.77 | -574.37 | -572.42 | 1.95 |
| 2 | -1128.12 | -1130.08 | -1.95 | -1098.12 | -1100.08 | -1.95 |
| 3 | 284.38 | 294.14 | 9.77 | 314.38 | 316.33 | 1.95 |
| 4 | -228.12 | -218.36 | 9.77 | -238.12 | -232.27 | 5.86 |
| 5 | -378.12 | -372.27 | 5.86 | -408.12 | -406.17 | 1.95 |

The bench's brackets are 18.75 uV for `offset_mv` and 20 uV for `offset_first_mv`, so their middles and the bisection's can differ by about 12 uV from the resolutions alone. All ten trip points agree with the bench within 20 uV, the largest difference being 9.77 uV.

## The two disagreements at commit e38d567

At commit e38d567 the bench's later trip points agreed with their bisections in all five samples, by 9.77 uV at most, and the first ones of samples 2 and 3 did not, by -158.20 uV and 52.73 uV.

The bench's first comparisons then followed auto-zero periods that started from a comparison at a small input, periods 19 to 29 of that bench, while a first trial followed the auto-zero period that started from the full scale, as the bench's later comparisons did. Runs outside the generator, of the same decks for samples 1 to 3 with period 0 at -1.5 V, or at 0.5 mV above or below the bisection's later trip point, in place of 1.5 V, found these trip points in uV. The column for 1.5 V is the generator's.

| Sample | Trip point | 1.5 V | -1.5 V | 0.5 mV above | 0.5 mV below |
|---|---|---|---|---|---|
| 1 | first | -40.23 | -40.23 | -44.14 | -40.23 |
| 2 | first | 8.67 | 12.58 | 172.73 | 176.64 |
| 2 | later | 98.83 | | 180.86 | 176.95 |
| 3 | first | -397.89 | -401.80 | -468.20 | -468.20 |
| 3 | later | -342.58 | | -467.58 | -467.58 |

After a small input the first trip points of samples 2 and 3 lie within 10 uV and 18 uV of `offset_first_mv`, and the later ones within 8.2 uV of the first. After the full scale the first trip point lies 46 uV to 90 uV below the later one in all five samples. The full scale before the auto-zero thus moves the trip points after it, in samples 2 and 3 by 78 uV to 125 uV for the later comparisons and by 66 uV to 168 uV for the first. In sample 2 the gates' common mode 1 ns before `az` fell stood at 2.229 V after the full scale and at 2.128 V after the small input, against 2.105 V at the operating point.

`offset_mv` was therefore found after the full scale and `offset_first_mv` after small inputs, and the difference of the two figures in that bench held both effects. Its search for `offset_first_mv` reached 140 uV from the centre that `offset_mv` set, and in sample 3 its figure lay 110 uV from that centre. Since commit 12e9339 every auto-zero period of the bench starts from the full scale.
