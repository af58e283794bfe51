* refrx stand-in: ideal copies of the input
.subckt refrx in ref clkl vdd vss
E1 ref vss in vss 1
E2 clkl vss in vss 1
.ends refrx
