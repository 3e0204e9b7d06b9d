caparray 1:1:2:4 ratio with ideal capacitors, group 1 one percent large
.subckt caparray_w10_h10_1to1to2to4 top1 bot1 top2 bot2 top3 bot3 top4 bot4 dummy sub
c1 top1 bot1 101f
c2 top2 bot2 100f
c3 top3 bot3 200f
c4 top4 bot4 400f
cdummy dummy sub 500f
cstray1 top1 sub 20f
cstray4 bot4 dummy 30f
.ends

* one instance for each group, its bottom plate driven and every other port at AC ground
xdut1 top1 drive 0 0 0 0 0 0 0 0 caparray_w10_h10_1to1to2to4
xdut2 0 0 top2 drive 0 0 0 0 0 0 caparray_w10_h10_1to1to2to4
xdut3 0 0 0 0 top3 drive 0 0 0 0 caparray_w10_h10_1to1to2to4
xdut4 0 0 0 0 0 0 top4 drive 0 0 caparray_w10_h10_1to1to2to4
vdrive drive 0 0 ac 1
vtop1 top1 0 0
vtop2 top2 0 0
vtop3 top3 0 0
vtop4 top4 0 0

* the largest of four errors by max(a, b) = (a + b + |a - b|) / 2
.control
ac lin 1 1meg 1meg
let q1 = imag(i(vtop1)) / (2 * pi * real(frequency))
let q2 = imag(i(vtop2)) / (2 * pi * real(frequency))
let q3 = imag(i(vtop3)) / (2 * pi * real(frequency))
let q4 = imag(i(vtop4)) / (2 * pi * real(frequency))
let total = q1 + q2 + q3 + q4
let e1 = abs(q1 / total - 1 / 8) * 8
let e2 = abs(q2 / total - 1 / 8) * 8
let e3 = abs(q3 / total - 2 / 8) * 4
let e4 = abs(q4 / total - 4 / 8) * 2
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let ratio_error_pct = 50 * (e12 + e34 + abs(e12 - e34))
let c1_ff = q1 * 1e15
let c2_ff = q2 * 1e15
let c3_ff = q3 * 1e15
let c4_ff = q4 * 1e15
print c1_ff c2_ff c3_ff c4_ff ratio_error_pct
.endc
.end
