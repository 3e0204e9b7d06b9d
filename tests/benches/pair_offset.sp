nfet differential pair input offset, tt schematic with 5 mV in series with gate a
.param vdd=3.3
.include models.spice
.include diffpair_nfet_w2_l1_f4.spice

xdut da db ga gb s 0 diffpair_nfet_w2_l1_f4
vsupply vdd 0 {vdd}
vda vdd da 0
vdb vdd db 0
itail s 0 20u

* inputs about a 1.5 V common mode
* Sweep vdiff in millivolts, as the balancing input against a source in
* series with gate a, so that the measure prints the offset with its sign.
* A balance outside the sweep fails the measure, and ngspice's error voids the run.
vcm cm 0 1.5
vdiff diff 0 0
ea ina cm diff 0 -0.5m
eb gb cm diff 0 0.5m
voffset ga ina 5m

.control
dc vdiff -30 30 0.5
let imbalance = i(vda) - i(vdb)
meas dc offset_mv when imbalance=0
.endc
.end
