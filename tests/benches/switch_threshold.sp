nfet switch threshold and gate charge with the switch closed on 1.2 V
.param vdd=3.3
.include models.spice

xm in g in 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vin in 0 1.2
vg g 0 {vdd}

.control
op
let vth = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
print vth
.endc
.end
