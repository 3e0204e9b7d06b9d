# Wire resistance

The comparator is signed off on its layout extracted with capacitance only. This study runs three of its benches once on the layout extracted with wire resistance as well, `parasitics = "rc"`, and records why the sign-off keeps the extraction without it. `comparator_rc.toml` holds the comparator as `signoff/comparator.toml` does, with `parasitics = "rc"`, the offset, decision and noise benches, the locked rows and the two rows of the first comparison after auto-zero.

## Method

With `signoff` and `ngspice` on `PATH`, after `make all`, run from the repository root:

```sh
signoff sim studies/wire_resistance/comparator_rc.toml offset --corner ss_hot --samples 40
signoff sim studies/wire_resistance/comparator_rc.toml noise --corner tt
signoff sim studies/wire_resistance/comparator_rc.toml decision --corner tt
```

Each command extracts the routed layout with Magic's resistance extraction, which gives the comparator 11972 resistors and 870 capacitors against 242 capacitors and no resistor, and runs the bench on that netlist. `signoff sim` is not a sign-off and gates nothing. The runs below took the working tree between commits cbb1294 and f24f131. Their decision and noise benches are those of commit f24f131. Their offset bench had 35 periods, with the same later search as the bench of 32 periods of f24f131 and a first search of four steps with a bracket of 40 uV.

## Results

| Row | With resistance | Capacitance only, commit f24f131 | Limit |
|---|---|---|---|
| `offset_sigma` at `ss_hot`, 40 samples | 0.736 mV | 0.749 mV | at most 1 mV |
| `offset_3sigma` at `ss_hot`, 40 samples | -1.98 to 2.44 mV | -2.13 to 2.37 mV | within plus and minus 3 mV |
| `offset_first_sigma` at `ss_hot`, 40 samples | 0.732 mV | 0.745 mV | at most 1 mV |
| `offset_first_3sigma` at `ss_hot`, 40 samples | -1.97 to 2.43 mV | -2.11 to 2.36 mV | within plus and minus 3 mV |
| `decision_time` at `tt` | 1.806 ns | 1.706 ns | at most 25 ns |
| `noise` at `tt` | 1.490 mV, missed | 0.386 mV | at most 0.6 mV |
| `noise_agreement` at `tt` | 1.102 | 1.105 | 0.8 to 1.25 |

Wire resistance moves every sample's `offset_mv` at `ss_hot` up, by 57 to 152 uV and 114 uV on average, and leaves the sigma within 0.02 mV. The first comparison after auto-zero tripped within 0.10 mV of the later ones in every sample. The overshoot of the gates' difference during the first auto-zero period came to 56% to 61%.

The noise row is missed on the netlist with resistance, and only through the bench's sampled part. That part is the `.noise` of the gates' difference in the static auto-zero case, integrated from 1 MHz to 100 GHz at the nodes `ga` and `gb` and referred to the input. With resistance, `ga` and `gb` are one piece each of nets that the extraction splits into resistor pieces, one of them of 9.9 kOhm. In runs of the same `.noise` outside `signoff sim`, the gates' difference came to 0.176 mV up to 1 GHz, 0.271 mV up to 10 GHz and 0.664 mV up to 100 GHz, against 0.162 mV, 0.163 mV and 0.163 mV on the netlist without resistance. The noise that resistance adds thus lies above 1 GHz, between pieces of one net. The charge that the opened switches leave on a gate net spreads over all its pieces, so that noise is unlikely to stay on the gates, but the bench cannot tell, and no run here has shown it. The comparison part of the fit, 0.096 mV, and the hand value of the sampled part, 0.332 mV, are close to those without resistance. The noise bench is therefore not valid on a netlist with wire resistance until its sampled part is taken in a band or at a node that the held charge decides.

## Run time

One decision run took 145 s with resistance against about 6 s without it. The 40 offset runs took 278 s to 404 s each, three at a time on a loaded machine, where runs without resistance took 12 s to 22 s. With resistance the comparator's 120 offset runs alone would take about 10 hours of one core, far beyond its share of 20 minutes of two cores, so the sign-off keeps the extraction without resistance.
