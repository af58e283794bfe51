Amrift model deck: the line's bias against vctrl (DC)
* Amrift architecture, Loop equations: I_u(V). lbias on the corner's transistors, fed by the bias
* block, its icp into the pump's diode through a meter (icp = k*I_u, the pump's current and the
* line's current in one ratio). DC sweep of vctrl from 0 to VDD in 20 mV steps: icp, vn, vp. The
* line's gates load vn and vp with no DC current, so the line itself is left out here. The bias
* block's ibc current (into a diode as the pump's, through a meter) is written too: the pump deck
* takes it, and icp at its vctrl, as ideal sinks.
.include $HEADER
.include $NETLIST
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd ibl ibc ibw vdd 0 bias
Vmc vdd vdc 0
XMdc ibc ibc vdc vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Vc vctrl 0 0.9
Xlb vctrl ibl vn vp icp vdd 0 lbias
* the pump's diode on icp (cp.spice: W 12 L 1, four fingers, behind its supply switch), through a meter
Vim vdd vdp 0
XMpsd pdd 0 vdp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=4
XMpd icp icp pdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd)
set vt = "$&vtop"
dc Vc 0 $vt 0.02
wrdata bias_dc.txt i(Vim) v(vn) v(vp) i(Vmc)
.endc
.end
