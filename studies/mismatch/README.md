# Mismatch coefficients

This study derives the matching coefficients of the three devices that lovprim draws, `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__cap_mim_m3_1`, by a Monte Carlo on the kit's own mismatch models. `generate.py` runs the simulations and writes `coefficients.toml`; the file is never edited by hand.

## Mismatch terms of the kit

The models are those that `signoff` loads for a mismatch sample at tt: the section `tt_mm` of `sky130.lib.spice` under `$PDK_ROOT/sky130A/libs.tech/combined`, that is the five switch parameters (`MC_MM_SWITCH=1`, `MC_PR_SWITCH=0`, `corner_factor`, `process_mc_factor` and `mismatch_factor` at 1) followed by the thirteen files that the section includes. In those models each device carries exactly one mismatch term, which every instance draws for itself with `AGAUSS(0, 1.0, 1)`, a normal variable of unit sigma.

| Device | Mismatch term | Kit parameter | Value |
|---|---|---|---|
| `sky130_fd_pr__nfet_g5v0d10v5` | added to `delvto`: `sw_mm_vth0_... * AGAUSS / sqrt(l w mult)` | `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5` | 8.2e-3 V um |
| `sky130_fd_pr__pfet_g5v0d10v5` | added to `delvto`: `sw_mm_vth0_... * AGAUSS / sqrt(l w mult)` | `sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5` | 12.0e-3 V um |
| `sky130_fd_pr__cap_mim_m3_1` | factor on `carea`: `1 + AGAUSS * sw_mm_cmim / sqrt(wc lc mult)`, with `wc = w + 0.15`, `lc = l + 0.15` | `sw_mm_cmim` | 4.7e-3 um |

The transistors have no current-factor term: the line that would vary the oxide thickness with `sw_mm_tox_hv` is commented out in both subcircuits. `models_global.spice` gives its constants for one device and notes that the mismatch between two devices is the constant times `sqrt(2 / dimension)`, so the kit's coefficient for a pair is `sqrt(2)` times the parameter. The kit's comments mark the nfet value as data ("11.6/sqrt(2)") and the pfet value as an estimate. The generator reads these terms from the model text and stops if a subcircuit no longer has exactly this one term.

## Method

Every coefficient is defined for a pair of devices: `sigma(delta Vgs) = Avt / sqrt(W L)`, `sigma(delta beta / beta) = Abeta / sqrt(W L)` and `sigma(delta C / C) = Ac / sqrt(W L)`, with the drawn W and L in um. From N single devices, `Avt = sqrt(2) * sigma(Vgs) * sqrt(W L)`, and likewise for the others.

Each instance in a deck draws its own mismatch, so one ngspice run gives all the samples of a device. A transistor deck holds 400 instances of w 8 l 1 at 10 uA and 400 of w 2 l 0.5 at 5 uA, the current scaled by W/L. Each instance has its own current source into its drain and a voltage-controlled source that drives its gate from the drain's error against 1.65 V with a gain of 1e4, so one operating point gives the Vgs of every instance in saturation at |Vds| = 1.65 V, with source and body tied. A second operating point at ten times the current gives the current factor: at each current `delta Vgs = delta Vt - (I / gm) * delta beta / beta`, so the change of Vgs between the two currents, less its mean, divided by the change of the mean `I / gm`, gives each instance's `delta beta / beta`. The decks also print the `delvto` that each instance drew, which shows the spread the kit drew in these samples (`kit_draw`, `threshold_shift_sigma_mv`) and the slope of Vgs on that shift (`vgs_per_threshold_shift`).

A capacitor deck holds 400 instances of w 4 l 4 and 400 of w 8 l 8. A common 1 V AC source at 1 MHz drives all bottom plates, and each top plate returns to ground through its own 0 V source, so `C = imag(I) / (2 pi f)`. The kit scales the capacitor's mismatch with the widened area `wc lc`, so its value for a drawn size is `sqrt(2) * sw_mm_cmim * sqrt(W L / (wc lc))`; `ac_kit_area` states the derived coefficient on the kit's area instead, for a direct comparison with `sqrt(2) * sw_mm_cmim`.

The standard error of a sigma from N samples is `sigma / sqrt(2 (N - 1))`, 3.5 % for one size and 2.5 % for the two sizes pooled. The pooled coefficients take the deviations of both sizes, each scaled by its `sqrt(W L)`, as one sample.

## Regenerating

With `PDK_ROOT` set, run from the repository root:

```sh
python3 studies/mismatch/generate.py [WORK]
```

`WORK` is the folder for the decks, their logs and the `.spiceinit` that sets the sign-off's ngspice options (`ngbehavior=hsa`, `ng_nomodcheck`, one thread); it defaults to `build/mismatch`. The generator needs Python 3.11, ngspice and the kit module of the package under `src`, which names the model files. It runs the three decks one after the other, one ngspice process at a time with `OMP_NUM_THREADS=1`, and takes about 30 s on one core. The seeds are fixed (1 for the nfet, 2 for the pfet, 3 for the capacitor), so a rerun writes the same file byte for byte. It exits non-zero with a message, and leaves `coefficients.toml` as it was, when `PDK_ROOT` is unset, a model file is missing, the kit's mismatch terms have changed, ngspice is missing or reports an error, or a value cannot be read.

## Results

At tt and 27 C, pooled over the two sizes of each device:

| Device | Coefficient | Derived | Standard error | Kit | Derived less kit |
|---|---|---|---|---|---|
| nfet | Avt (mV um) | 11.92 | 0.30 | 11.60 | +2.8 %, 1.1 standard errors |
| pfet | Avt (mV um) | 18.44 | 0.46 | 16.97 | +8.7 %, 3.2 standard errors |
| nfet | Abeta (% um) | 0.099 | 0.002 | no term | see below |
| pfet | Abeta (% um) | 0.398 | 0.010 | no term | see below |
| MIM capacitor | Ac on the drawn area (% um) | 0.628 | 0.016 | 0.647 | -2.9 %, 1.2 standard errors |
| MIM capacitor | Ac on the kit's area (% um) | 0.646 | 0.016 | 0.665 | -2.9 %, 1.2 standard errors |

Each size on its own:

| Device | W x L (um) | Current (uA) | Mean Vgs (V) | Sigma (mV or %) | Coefficient | Kit |
|---|---|---|---|---|---|---|
| nfet | 8 x 1 | 10 | 0.925 | 3.03 | Avt 12.11 ± 0.43 mV um | 11.60 |
| nfet | 2 x 0.5 | 5 | 0.873 | 8.29 | Avt 11.73 ± 0.42 mV um | 11.60 |
| pfet | 8 x 1 | 10 | -1.220 | 4.52 | Avt 18.10 ± 0.64 mV um | 16.97 |
| pfet | 2 x 0.5 | 5 | -1.089 | 13.28 | Avt 18.78 ± 0.66 mV um | 16.97 |
| MIM capacitor | 4 x 4 | | | 0.114 % | Ac 0.644 ± 0.023 % um | 0.641 |
| MIM capacitor | 8 x 8 | | | 0.054 % | Ac 0.611 ± 0.022 % um | 0.652 |

The two sizes give the same coefficient within the sampling error: they differ by 0.6 standard errors of the difference for the nfet, 0.7 for the pfet and 1.0 for the capacitor.

The nfet and the capacitor agree with the kit within their sampling error. The mean capacitances, 34.45 fF and 132.84 fF, equal the kit's `sw_cap_mim_ca * wc * lc`.

The pfet lies 8.7 % above the kit, which has two causes. First, the threshold shifts that seed 2 drew are 5.0 % wider than the kit's sigma (`kit_draw` 17.83 mV um, 1.9 standard errors), a deviation of this sample and not of the model. Second, Vgs moves 1.03 to 1.04 times the drawn threshold shift, against 1.005 to 1.008 for the nfet, because the model's current factor falls as the threshold rises. The Avt seen at the gate at this bias is therefore about 3 % above the kit's threshold term for the pfet.

The derived Abeta is not an independent mismatch: its correlation with the drawn threshold shift is -1.00 for both devices. It is the threshold term seen through the model's dependence of mobility on the threshold, and the kit has no current-factor mismatch of its own. The models therefore give no current-factor mismatch to size against; the part that they do give is already inside the derived Avt.

`doc/primitives.rst` calls the single-device constant of 8.2 mV um "Avt" and puts the `sqrt(2)` into its estimate of a pair's offset. The pair coefficient of 11.6 mV um used here gives the same 4.10 mV for 8 um2 a side.
