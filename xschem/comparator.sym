v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include comparator.spice"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in sim_pinnumber=3}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in sim_pinnumber=4}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=in sim_pinnumber=5}
B 5 -122.5 27.5 -117.5 32.5 {name=az dir=in sim_pinnumber=6}
B 5 -122.5 57.5 -117.5 62.5 {name=clk dir=in sim_pinnumber=7}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out sim_pinnumber=8}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out sim_pinnumber=9}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {inp} -95 -66 0 0 0.2 0.2 {}
T {inn} -95 -36 0 0 0.2 0.2 {}
T {ibias} -95 -6 0 0 0.2 0.2 {}
T {az} -95 24 0 0 0.2 0.2 {}
T {clk} -95 54 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 100 -98 0 1 0.2 0.2 {}
