* cp stand-in: I_cp = g_r*7*k_N*I_icp (175 uA at tt, mid window), +50 % once a pulse has lasted
* 0.05*T, I_cp/4 without boost while weak; 3 pF cap_mim_m3_1; rst pulls vctrl to vmid.
.subckt cp rup rupb rdn rdnb weak icp ibc rst vmid s5 s6 s7 s8 vctrl vdd vss
Vsense vdd icp 0
Ribc ibc vdd 10k
Ain [rup rdn] [du dd] bh_adc
Adlu du dud bh_dly
Adld dd ddd bh_dly
.model bh_dly d_buffer(rise_delay=250e-12 fall_delay=1e-12)
Aout [dud ddd] [bu bd] bh_dac
.param gr=1.15
Bcp vss vctrl I = {gr}*7*i(Vsense)*(v(s8)/v(vdd) + 0.96*v(s7)/v(vdd) + 0.93*v(s6)/v(vdd) + 0.89*v(s5)/v(vdd))
+ *(v(weak) > v(vdd)/2 ? 0.25*(v(rup) - v(rdn))/v(vdd) : (v(rup)*(1 + 0.5*v(bu)/v(vdd)) - v(rdn)*(1 + 0.5*v(bd)/v(vdd)))/v(vdd))
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1
Srst vctrl vmid rst vss bh_sw
.model bh_sw sw vt={vdd/2} vh=0 ron=100 roff=1e12
.ends cp
