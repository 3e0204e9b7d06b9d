# gm/Id tables of the thick-oxide transistors

The CSV files in this folder hold gm/Id tables of `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` for sizing the auto-zeroed comparator. `generate.py` writes them from ngspice runs with the kit's models, so they are never edited by hand.

## Regenerating

From the repository root, with ngspice on `PATH` and `PDK_ROOT` set, run:

```
python3 studies/gmid/generate.py
```

The script writes its decks and ngspice logs to `build/gmid/`, or to the folder given with `--work`. It runs one ngspice process at a time with one thread, and takes a few seconds in all. It stops with a non-zero exit and a message when `PDK_ROOT` is unset, a model file or ngspice is missing, a run fails or a printed value cannot be read, and it writes no table unless every run has succeeded.

## Tables

Each file is named `{nfet|pfet}_l{0p5|1|2|4}_{corner}.csv` and covers one device, one drawn length and one corner at a width of 10 um. The drain sits 1.65 V from the source, and |Vgs| runs from 0.3 V to 3.3 V in steps of 25 mV. The nfet has its source and body at 0 V; the pfet has them at 3.3 V, with its gate and drain mirrored below that. The comment lines at the top of each file repeat these settings.

The model files are the ones that the sign-off command includes for the same corner, taken from `$PDK_ROOT/sky130A/libs.tech/combined/`.

| Corner | Transistor models | Resistor and capacitor models | Temperature |
|---|---|---|---|
| `tt` | tt | nominal | 27 C |
| `ss_hot` | ss | high | 125 C |
| `ff_cold` | ff | low | -40 C |

## Columns

| Column | Unit | Meaning |
|---|---|---|
| `vgs` | V | gate-source voltage, a magnitude for the pfet |
| `vov` | V | `vgs` less `vth` |
| `id_per_um` | A/um | drain current per um of width, read by a 0 V source in the drain |
| `gm_id` | 1/V | gm over the drain current |
| `gm_per_um` | S/um | the model's gm per um of width |
| `gds_per_um` | S/um | the model's gds per um of width |
| `cgg_per_um` | F/um | the model's cgg per um of width |
| `vth` | V | the model's threshold voltage at the bias point, a magnitude for the pfet |
| `vdsat` | V | the model's saturation voltage, a magnitude for the pfet |
| `gamma` | 1 | thermal-noise factor Sid / (4 k T gm), at every 100 mV of `vgs` only and empty between |
| `saturated` | 0 or 1 | 1 where `vdsat` is below the 1.65 V of \|Vds\| |

## How the values are read

All values but `gamma` come from one DC sweep per table and are the operating-point values of the BSIM4 instance inside the kit's subcircuit, `m.x1.msky130_fd_pr__nfet_g5v0d10v5` or `m.x1.msky130_fd_pr__pfet_g5v0d10v5`. The model's `gm` is the intrinsic one, and `cgg` is the intrinsic gate capacitance: it leaves out the overlap capacitances `cgso` and `cgdo`, which together add about 0.6 fF per um of width on the nfet and 0.4 fF per um on the pfet.

`gamma` takes one `.noise` analysis per point. The drain current passes through a 0 V source, and a current-controlled voltage source of gain 1 turns it into the output, so the output noise in V²/Hz is Sid in A²/Hz. The generator subtracts the model's flicker term from that output rather than looking for a frequency where flicker is negligible: at a length of 0.5 um in strong inversion the flicker corner comes near 1 GHz, and at such frequencies the model's drain, source and body resistances already add noise through the junction capacitances, most of all in weak inversion. It reads Sid at 1 kHz and 10 kHz and takes the 10 kHz value where the two differ by more than 2 %. Sid therefore holds the thermal noise of those resistances besides that of the channel.

The noise is printed as a power, so a negative thermal noise from the model shows as a negative `gamma` instead of disappearing into a square root.

## Limits

- Below a drain current of a few pA per um of width neither device is described well. The pfet's current meets a leakage floor of about 0.17 pA per um, so its `gm_id` falls toward zero. For both devices the model's channel noise falls faster than its gm there, so `gamma` drops far below its weak-inversion value of about 0.35 on the pfet and 0.7 on the nfet. The six points whose Sid differs between 1 kHz and 10 kHz all lie in this region.
- At high |Vgs| the nfet's gm levels off while the model's channel noise keeps rising, so its `gamma` at 3.3 V reaches 1.8 to 4.6 at lengths of 2 um and 4 um, and 2.6 to 19 at 0.5 um and 1 um, highest at `ff_cold`. The pfet's `gamma` stays below 0.9.
- `saturated` is 0 only above about 2.9 V of |Vgs|, at lengths of 2 um and 4 um.
