Amrift jitter model: noise of the line's bias gate vn from bias and lbias at the lock point
* bias (the beta multiplier, powered up) feeds ibl to the line (cells/vcdl.spice: lbias, cells 0..9, both
* muxes); vctrl is an ideal source at the lock value, so this deck holds the noise of bias and lbias alone
* (the pump's is the pump deck's). The line is idle (ref low): its cells are the gate load of vn and vp, as
* between edges. .noise gives vn's noise with each device's part; a line cell turns vn's noise into timing
* through its legs' transconductance into its nodes and their impulse sensitivities (model/jitter.py). The
* rising edges, which the combiner and the PFD use, are timed by the nfet legs alone (the pfet legs time the
* falling edges), so vn is the output; the noise that vp shares with vn is in vn's. The operating point also
* gives vn and vp for the cell fixtures. ibc and ibw sink into pfet diodes as in the pump and the window
* comparator. KLU breaks .noise: the sparse solver is used here.
.include setup.inc
.include params.inc
.options sparse
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Xbias pd iblb ibc ibw vdd vss bias
* meter of the 10 uA that bias sinks from lbias (the operating point must have bias started)
Vim ibl iblb 0
XMdc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Vc vctrl 0 {vctrl} ac 1
Vb0 b0 0 {vb0}
Vb1 b1 0 {vb1}
Vb2 b2 0 {vb2}
Vb3 b3 0 {vb3}
Vin in 0 0
Xline in vctrl ibl b0 b1 b2 b3 vss vss vss vdd t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
XMpd icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
.control
op
echo "op_vn = $&v(xline.vn)"
echo "op_vp = $&v(xline.vp)"
let ibl_ua = 1e6*i(vim)
echo "op_ibl_ua = $&ibl_ua"
set wr_vecnames
set wr_singlescale
noise v(xline.vn) Vc dec 10 1e3 2e10 1
setplot noise1
wrdata bias_vn.txt all
.endc
.end
