Amrift model deck: the window comparator's thresholds, rising and falling
* Amrift architecture, Logic (the window comparator feeds the lock monitor and the band search). The
* comparator on the corner's transistors, fed by the bias block. vctrl ramps slowly (0.1 mV/ns, a
* 10 ns response is 1 mV) through 50 mV around each nominal threshold, lo (0.39 VDD), mid (0.50) and
* hi (0.61), upwards and then downwards, and moves fast (5 ns) between those windows: the script takes
* vctrl where each output crosses VDD/2, rising and falling.
.include $HEADER
.include $NETLIST
.param w=0.025 tr=500n tj=5n
.param a1={0.39*vdd - w} a2={0.39*vdd + w} b1={0.50*vdd - w} b2={0.50*vdd + w} c1={0.61*vdd - w} c2={0.61*vdd + w}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd ibl ibc ibw vdd 0 bias
XMdc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMdl ibl ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Vc vctrl 0 pwl(0 {a1} {tj} {a1} {tj + tr} {a2} {2*tj + tr} {b1} {2*tj + 2*tr} {b2} {3*tj + 2*tr} {c1}
+ {3*tj + 3*tr} {c2} {4*tj + 3*tr} {c2} {4*tj + 4*tr} {c1} {5*tj + 4*tr} {b2} {5*tj + 5*tr} {b1}
+ {6*tj + 5*tr} {a2} {6*tj + 6*tr} {a1})
Xwin vctrl ibw hi mid lo vmid vdd 0 wincmp
* each output drives a synchroniser flop's input and its wire (about 5 fF)
Cl lo 0 5f
Cm mid 0 5f
Ch hi 0 5f
.options method=trap klu
.tran 1n {6*tj + 6*tr + 5n} 0 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata win.txt v(vctrl) v(lo) v(mid) v(hi) v(vmid)
.endc
.end
