Amrift jitter model: noise current of the charge pump into vctrl while both its halves are on
* At lock the pump drives vctrl only during the PFD's reset pulse, with up and dn both on; at other times
* every finger is steered to vrep. This is that state held: bias (powered up) and lbias (icp = 12 I_u at the
* lock's vctrl) feed the pump (cells/cp.spice, sel = 8, weak and rst low); rup and rdn high, rupb and rdnb
* low; the boost timing's delayed copies are held off (xcp.rupd low, xcp.rdnbd high), as during a pulse
* shorter than the boost delay. vctrl is held at the lock value through a 0 V meter read by a CCVS (1 V per
* A): .noise gives the net noise current into vctrl, up and dn together (the part they share from icp
* cancels), with each device's part. The operating point prints the net DC current (the halves' mismatch). KLU
* breaks .noise: the sparse solver is used here.
.include setup.inc
.include params.inc
.options sparse
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd ibl ibc ibw vdd 0 bias
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Xlb vctrl ibl vn vp icp vdd 0 lbias
Vrup rup 0 {vdd}
Vrupb rupb 0 0
Vrdn rdn 0 {vdd}
Vrdnb rdnb 0 0
Vvmid vmid 0 {vdd/2}
Xcp rup rupb rdn rdnb 0 icp ibc 0 vmid 0 0 0 vdd vctrl vdd 0 cp
Vhu xcp.rupd 0 0
Vhd xcp.rdnbd 0 {vdd}
Vhc hc 0 {vctrl} ac 1
Vmc hc vctrl 0
Hc sc 0 Vmc 1
.control
op
let inet = 1e6*i(vmc)
echo "pump_net_ua = $&inet"
set wr_vecnames
set wr_singlescale
noise v(sc) vhc dec 10 1e3 2e10 1
setplot noise1
wrdata pump_noise.txt all
.endc
.end
