nfet switch charge injection into 100 fF
* two copies of the switch open at once, one with its dummies clocked by the
* inverted phase and one with its dummies held off
xclocked in hold_clocked g gd 0 switch_nfet_w1_l0p5
xheld in hold_held g 0 0 switch_nfet_w1_l0p5
vsupply vdd 0 {vdd}
vin in 0 1.2
chold_clocked hold_clocked 0 100f
chold_held hold_held 0 100f

* the switch opens at 10 ns
vg g 0 pulse({vdd} 0 10n 0.2n 0.2n 100n 200n)
vgd gd 0 pulse(0 {vdd} 10n 0.2n 0.2n 100n 200n)

.control
tran 5p 30n
meas tran clocked_before find v(hold_clocked) at=9.9n
meas tran clocked_after find v(hold_clocked) at=30n
meas tran held_before find v(hold_held) at=9.9n
meas tran held_after find v(hold_held) at=30n
let clocked_step_mv = 1000*(clocked_after - clocked_before)
let held_off_step_mv = 1000*(held_after - held_before)
let injection_ratio = abs(clocked_step_mv)/abs(held_off_step_mv)
print clocked_step_mv held_off_step_mv injection_ratio
.endc
.end
