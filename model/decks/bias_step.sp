Amrift model deck: the bias lines' step response (design review RL-5)
* The whole line (vcdl: lbias, cells 0 to 9, both multiplexers, dummy loads, estimated wires) on the
* corner's transistors, fed by the bias block, band code 8, sel = 8, its input held low: the bias
* lines carry the same gate load whether the line runs or not (the legs stay in saturation). vctrl
* steps by +{dv} from {v0} at 5 ns (10 ps edge) and holds to 26 ns; vn and vp are written, and the
* model script normalises each to its change at 20 ns after the step (RL-5 wants 90 % within 1.5 ns): the step response that the model applies
* between vctrl and the line's delay (a rising edge's stage delay is set by the nfet legs, vn).
.include $HEADER
.include $NETLIST
.include $ROOT/cells/vcdl.spice
.param v0=0.9 dv=0.03
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd ibl ibc ibw vdd 0 bias
XMdc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Vc vctrl 0 pwl(0 {v0} 5n {v0} 5.01n {v0 + dv})
XMpsd pdd 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=4
XMpd icp icp pdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
Vin in 0 0
X1 in vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd 0 vcdl
.options method=trap klu
.tran 50p 26n 0 100p
.control
set wr_singlescale
set wr_vecnames
run
wrdata bias_step.txt v(vctrl) v(x1.vn) v(x1.vp)
.endc
.end
