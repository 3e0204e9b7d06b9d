comparator headroom and preamplifier gain at the auto-zero and comparison points
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {vdd}
ibias vdd ibias 5u
vaz az 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vclk clk 0 0
vinp inp 0 pwl(0 {vdd / 2} 450n {vdd / 2} 451n {vdd / 2 + 1m})
vinn inn 0 pwl(0 {vdd / 2} 450n {vdd / 2} 451n {vdd / 2 - 1m})

* Run this bench on the schematic, with signoff sim signoff/comparator.toml headroom
* --schematic. Its probes name the schematic's devices, which the extraction
* renumbers, so it holds no row of the sign-off.

* margins of the devices that must stay saturated, one finger of each, as pfet
* values come out as magnitudes
.control
save v(xdut.da) v(xdut.db) v(xdut.ga) v(xdut.gb)
save @m.xdut.xpair.xa1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xpair.xa1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xpair.xb1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xpair.xb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xbias.xref_1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias.xref_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xbias.xout1_1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias.xout1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xbias.xout2_1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias.xout2_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xsources.xref_1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsources.xref_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xsources.xout1_1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsources.xout1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xsources.xout2_1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsources.xout2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xdiodes.xa1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdiodes.xa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xdiodes.xb1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdiodes.xb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 0.5n 600n
let margin1 = @m.xdut.xpair.xa1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xpair.xa1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin2 = @m.xdut.xpair.xb1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xpair.xb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin3 = @m.xdut.xbias.xref_1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xbias.xref_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin4 = @m.xdut.xbias.xout1_1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xbias.xout1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin5 = @m.xdut.xbias.xout2_1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xbias.xout2_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin6 = @m.xdut.xsources.xref_1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xsources.xref_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin7 = @m.xdut.xsources.xout1_1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xsources.xout1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin8 = @m.xdut.xsources.xout2_1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xsources.xout2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin9 = @m.xdut.xdiodes.xa1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xdiodes.xa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin10 = @m.xdut.xdiodes.xb1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xdiodes.xb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let least = margin1
let least = (least + margin2 - abs(least - margin2)) / 2
let least = (least + margin3 - abs(least - margin3)) / 2
let least = (least + margin4 - abs(least - margin4)) / 2
let least = (least + margin5 - abs(least - margin5)) / 2
let least = (least + margin6 - abs(least - margin6)) / 2
let least = (least + margin7 - abs(least - margin7)) / 2
let least = (least + margin8 - abs(least - margin8)) / 2
let least = (least + margin9 - abs(least - margin9)) / 2
let least = (least + margin10 - abs(least - margin10)) / 2
meas tran headroom_autozero_v find least at=290n
meas tran headroom_compare_v find least at=440n

* differential gain from the gates to the outputs for a 2 mV input step
let outputs = v(xdut.da) - v(xdut.db)
let gates = v(xdut.ga) - v(xdut.gb)
meas tran outputs_before find outputs at=440n
meas tran outputs_after find outputs at=590n
meas tran gates_before find gates at=440n
meas tran gates_after find gates at=590n
let gain = abs((outputs_after - outputs_before) / (gates_after - gates_before))
print gain
.endc
.end
