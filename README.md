# lovprim

lovprim is a Python library of typed layout primitives for SKY130 analog design at 3.3 V, and the blocks built from them. Each primitive is a frozen dataclass whose fields are its electrical description. From that one description it writes a SPICE subcircuit, a GDS cell drawn with `klayout.db`, a LEF abstract and an intent file for the project's own checks. Every transistor is a thick-oxide `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5`, and every capacitor a `sky130_fd_pr__cap_mim_m3_1`, drawn by the library itself.

The primitives built so far are `DiffPair`, a common-centroid matched pair with dummy fingers, `Mirror`, a ratioed current mirror about a common centroid, `Switch`, a MOS switch with half-width dummies, `CapArray`, an array of MIM unit capacitors about a common centroid inside dummy units, `TapRing`, a substrate tap guard ring, and `NwellRing`, an n-well guard ring. The reference manual is `doc/primitives.rst`.

The auto-zeroed comparator for a 10-bit SAR ADC is sized by code from gm/Id tables and mismatch coefficients generated from the kit's models (`studies/`). `python -m lovprim.comparator size` prints its budget terms, and `make` writes its schematic netlists. Its latch, SR latch, equalising pulse and phase driver are cells of their own, drawn and signed off with the primitives, and the comparator's schematic instantiates every cell that its layout places. `python -m lovprim.comparator floorplan` places them in a floorplan mirrored about one axis, and `python -m lovprim.comparator layout` routes that floorplan into the whole layout with the library's grid router and writes its GDS and LEF. `signoff run signoff/comparator.toml` signs off the layout in DRC, LVS, extraction and LEF, and measures on the extracted netlist its offset at the first comparison after auto-zero and at the later ones, its supply current, its input-referred noise with the previous decision's pull, its decision time over the supply range, the preamplifier imbalance that a full-scale decision leaves and the trip point's shift after a decision, and its kickback, at three corners, with 40 mismatch samples for the offset rows, and runs its three planted faults. `doc/sizing.rst` describes the study, the sized schematic and the figures measured on it, and `doc/comparator.rst` the cells, the floorplan, the layout, the mend of its decision memory and the figures after extraction.

## What is built

| Block | Cells | Signed off by |
|---|---|---|
| primitives | `DiffPair`, `Mirror`, `Switch`, `CapArray`, `TapRing` and `NwellRing` over the grid of `tests/cases/primitives.toml` | `signoff run signoff/primitives.toml --release` |
| comparator | its latch, SR latch, equalising pulse and phase driver, and the routed comparator with its LEF | `signoff run signoff/comparator.toml` |
| comparator views | the xschem symbol `xschem/comparator.sym` with its testbench schematic, and the Verilog-A model `veriloga/comparator.va` | the unit tests, and `veriloga/test_model.py` against the comparator's sign-off run |

The comparator's sign-off run at commit f24f131 ended `SIGNOFF PASS` on the extracted layout, without wire resistance, at `tt`, `ss_hot` and `ff_cold`. Its worst figures over the three corners are these.

| Row | Worst | Limit |
|---|---|---|
| offset after auto-zero, sigma of 40 samples | 0.749 mV at `ss_hot` | at most 1 mV |
| offset after auto-zero, mean and three sigma | -2.13 to 2.43 mV | within plus and minus 3 mV |
| first comparison after auto-zero, sigma of 40 samples | 0.752 mV at `ff_cold` | at most 1 mV |
| input-referred noise | 0.390 mV at `ff_cold` | at most 0.6 mV |
| decision time at 1 mV after a full-scale decision, 3.0 to 3.6 V | 2.60 ns at `ss_hot` and 3.0 V | at most 25 ns |
| supply current | 56.4 uA at `ss_hot` | at most 60 uA |
| area | 21892 um2 | at most 30000 um2 |

The supply current is averaged over the second of two conversions of a 10 mV input of alternating sign at 3.3 V, with unloaded outputs. The row holds with each output driving at most one inverter of the phase driver's size and 10 fF. The current is highest at ff and 125 C, outside the sign-off corners, where heavier output loads or inputs mostly under 1 mV of overdrive took it past 60 uA, and it rises with the supply.

The stretch rows of 0.44 mV on the offset sigma and of 2 mV on the kickback are missed, with 0.749 mV and 54.0 mV. The datasheet and the crossings study of release 2 are not built yet and stand in `signoff/pending`. `doc/comparator.rst` gives every figure of the run.

## Use

```python
from lovprim import views
from lovprim.primitives import DiffPair

pair = DiffPair("nfet", w=2, l=1, fingers=4)
canvas = pair.draw()
views.write_gds(canvas, f"{pair.name}.gds")
views.write_spice(pair.spice(), f"{pair.name}.spice")
views.write_lef(canvas, pair.ports, f"{pair.name}.lef", pair.uses)
```

## Building and testing

On a fresh machine with the tools below, run from the repository root:

| Command | Result |
|---|---|
| `make` | builds the GDS, SPICE, LEF and intent file of every cell in `tests/cases/primitives.toml` and of the comparator's own cells, the comparator's netlists, the comparator's routed GDS and LEF, and the model `build/comparator.osdi`, into `build/` |
| `make floorplan` | builds and writes the comparator's floorplan, `build/gds/comparator_floorplan.gds` |
| `make geometry` | builds and runs the geometric check on every cell |
| `make test` | builds, writes the floorplan, runs the geometric check, the unit tests in two processes side by side, the studies' tests and the benches' stand-in decks, runs `signoff run signoff/primitives.toml --release` and `signoff run signoff/comparator.toml`, tests the Verilog-A model against the comparator's run and prints `signoff/pending` |

`.ci/run` makes a virtual environment with the Python packages and calls `make test`.

## Tools the project needs

| Tool | Use |
|---|---|
| Python 3.11 with `klayout` | drawing and the unit tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, the specification rows and the planted faults |
| ngspice | the stand-in decks of the benches in the unit tests |
| xschem | netlisting the comparator's testbench schematic in the unit tests |
| OpenVAF (`openvaf`) | compiling the comparator's Verilog-A model |
| Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT` | run by `signoff` |

Only the last line `SIGNOFF PASS` of `signoff run` is signed off. The primitives and the comparator are signed off. `make test` runs the primitives' sign-off with `--release`, which fails on any open item of theirs, and the comparator's, which fails on any missed row or uncaught fault. `SIGNOFF OPEN` means that every failure stands on the pending list `signoff/pending`, which holds every item that is not met or not built yet.
