* the comparator's Verilog-A model, with build/comparator.osdi copied beside the deck
.control
pre_osdi comparator.osdi
.endc

.subckt comparator vdd vss inp inn ibias az clk outp outn offset=0
nnoise inp noisy comparator_noise_model
nmodel vdd vss noisy inn ibias az clk outp outn comparator_model offset={offset}
.ends

.model comparator_noise_model comparator_noise noise_density=27.25e-9
.model comparator_model comparator t0=1.322e-9 tau=55.5e-12 supply_current=55.0e-6
