nfet switch held-off step into 100 fF, gate falling from a set level
.param vdd=3.3
.include models.spice
.include switch_nfet_w1_l0p5.spice

xheld in hold_held g 0 0 switch_nfet_w1_l0p5
vin in 0 1.2
chold_held hold_held 0 100f
vg g 0 pulse(gate_high 0 10n 0.2n 0.2n 100n 200n)

.control
tran 5p 30n
meas tran held_before find v(hold_held) at=9.9n
meas tran held_after find v(hold_held) at=30n
let held_off_step_mv = 1000*(held_after - held_before)
print held_off_step_mv
.endc
.end
