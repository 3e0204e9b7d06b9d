v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {comparator.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 400 -100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 400 100 0 0 {name=l2 lab=0}
C {lab_pin.sym} 280 -60 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 280 -30 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=az}
C {lab_pin.sym} 280 60 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 520 -20 0 1 {name=l8 lab=outp}
C {lab_pin.sym} 520 20 0 1 {name=l9 lab=outn}
C {vsource.sym} -500 -200 0 0 {name=vvdd value=3.3}
C {lab_pin.sym} -500 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -500 -170 0 0 {name=l11 lab=0}
C {isource.sym} -400 -200 0 0 {name=ibias value=5u}
C {lab_pin.sym} -400 -230 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -400 -170 0 0 {name=l13 lab=ibias}
C {vsource.sym} -300 -200 0 0 {name=vaz value="pwl(0 3.3 83.33n 3.3 83.53n 0)"}
C {lab_pin.sym} -300 -230 0 0 {name=l14 lab=az}
C {lab_pin.sym} -300 -170 0 0 {name=l15 lab=0}
C {vsource.sym} -200 -200 0 0 {name=vclk value="pulse(0 3.3 124.9n 0.2n 0.2n 41.47n 83.33n)"}
C {lab_pin.sym} -200 -230 0 0 {name=l16 lab=clk}
C {lab_pin.sym} -200 -170 0 0 {name=l17 lab=0}
C {vsource.sym} -100 -200 0 0 {name=vinp value="pwl(0 1.65 88.33n 1.65 88.53n 1.6525 171.66n 1.6525 171.86n 1.6475)"}
C {lab_pin.sym} -100 -230 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -100 -170 0 0 {name=l19 lab=0}
C {vsource.sym} 0 -200 0 0 {name=vinn value="pwl(0 1.65 88.33n 1.65 88.53n 1.6475 171.66n 1.6475 171.86n 1.6525)"}
C {lab_pin.sym} 0 -230 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 0 -170 0 0 {name=l21 lab=0}
C {code_shown.sym} -500 100 0 0 {name=control only_toplevel=false value="
.include models.spice
.option reltol=1e-4
.control
tran 0.1n 250n
meas tran plus_outp find v(outp) at=160n
meas tran plus_outn find v(outn) at=160n
meas tran minus_outp find v(outp) at=243n
meas tran minus_outn find v(outn) at=243n
.endc
"}
