nfet 1:4 mirror ratio at equal drain voltages, ideal stand-in of gain 4.12
.param vdd=3.3

.subckt mirror_nfet_w2_l1_1to4_u2 dref dout s body
vsense dref sense 0
rref sense s 100k
fout dout s vsense 4.12
.ends

xdut dref dout 0 0 mirror_nfet_w2_l1_1to4_u2
vsupply vdd 0 {vdd}
iref vdd ref 10u
vref ref dref 0

* output drain follows the reference drain
ehold hold 0 dref 0 1
vout hold dout 0

.control
op
let ratio_error_pct = 100*abs(i(vout)/(4*i(vref)) - 1)
print ratio_error_pct
.endc
.end
