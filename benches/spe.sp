Amrift spe bench: static phase error, every N at the window's low, middle and high
* Amrift specification, "How each row is checked": row static_phase_error (spe.spe_ps <= 50 ps).
* On transistors: bias, refrx, lbias, cell 0 (a dcell at the point's band code), the dummy fbmux and the
* fbmux, pfd, reshaper, cp with its MIM. The line after cell 0 is behavioural: taps t5..t8, each a
* behavioural o2 node (benches/behav/tapgen.spice: a wavefront a period, at a phase that the bench sets)
* driving a transistor dcell output stage (the cell's o2 -> o3 -> out inverters, copied from
* cells/dcell.spice, with the cell's own gates on o3), loaded as cells/vcdl.spice loads a tap; so the fbmux
* sees a real tap's edge, slew and load, and the dummy mux sees cell 0's real edge (design review DR-7).
* The tap's o2 rises as cell 0's o2 does at the point's code and level (measured in the point's first
* cycle). wincmp puts only its comparators' input gates on vctrl (written here as those gates); vmid, which
* the pump uses only in rst, is a source. upper, lower, weak and rst are low; blank is used as the switch
* sequence uses it (below).
*
* The line: tap k of the N-stage line at the point rises at ph_k = ph + (k - N) T/N - (k/N) K_dl (vctrl -
* V_p) (mod T), so the line's delay follows vctrl with its gain K_dl at the point's code and level; K_dl =
* N (lg12/n) dtau/dvctrl from cell 0 (a transistor dcell) at code 12 at the window's low, middle and high, the
* cell's law tau = a(V)/n + t_b (n = nfix + the code's leg weights, the cell's leg table) from cell 0 at codes 0 and 12 (Amrift architecture,
* Loop equations). ph (the placement) is moved by the bench until the pump's net charge a cycle is zero.
* With vctrl held (below) the K_dl term is constant, so the figure does not depend on K_dl; a free loop's
* gain only sets how fast it would reach the same zero-charge phase.
*
* The static phase error is c0 + T - t_N, c0 the wavefront's edge at cell 0's output (the edge the taps
* and the dummy mux see) and t_N its selected tap edge (positive: the line is short). The edges are
* followed: ref, then c0 after it; t_N is the first tap-N rise after c0 + T/2 (the behavioural line makes
* one wavefront a period, at a delay between T/2 and 3T/2 by construction: no 2T lock can hide in it); fb
* after t_N, the next c0 after the next ref edge, refd after that c0.
*
* Sequence (one transient, stopped at t_k + 2.2 ns: after the pfd pair near t_k + tau0 and its pump pulse,
* well before the next tap-N edge near t_(k+1) + tau0):
* 0. Calibration, pfd blanked, vctrl held, sel 8: cell 0's delay at code 0 at 0.50 VDD, at code 12 at 0.50,
*    0.39 and 0.61 VDD; the tap stage's own delay (o2 -> out).
* 1. Twelve points: vctrl at 0.50 VDD (N = 8, 7, 6, 5), 0.39 VDD (5, 6, 7, 8), 0.61 VDD (8, 7, 6, 5), each
*    at the code whose N-stage line is nearest T at that level (where the loop locks when the band search
*    stored that code), three to five cycles each:
*    A. sel, code and level set, blank high over the pair (the sel change can give fb an extra edge, and
*       the pair straddles the code change), two more cycles after a change of level (lbias settles); at
*       its end the placement from cell 0's delay and the last point's error;
*    B, C, D (E). blank low, vctrl held by an ideal source: the charge the pump delivers into it over the
*       cycle is integrated, and ph moved by a Newton step (Q/S; S = dQ/dph from the point's last two
*       cycles when they differ by 10 ps and it is within a factor 3 of the last S, else the last S, scaled
*       by I_u at a change of level). From C on, a cycle within 1 ps of zero charge is the figure, else E is.
*    vctrl is held through the figure's cycle: its pair's edges come before its own pump pulse, and the
*    ripple that a free MIM would add to the next wavefront is not in the figure (nor in the 1 ps).
* 2. The last point, the hold released: six cycles of the free loop on the MIM with the line's gain; the
*    mean phase of the last three against the held figure (free_vs_held_ps).
* Figures (ps, ns/V):
*   spe_ps                 worst |c0 + T - t_N| over the twelve points (the row's figure)
*   spe_nN_LEV_ps          each point's signed value (LEV lo, mid, hi)
*   pd_nN_LEV_ps           next refd - fb at the pfd inputs (the pfd, reshaper and pump offset)
*   mux_nN_LEV_ps          (t_N to fb) - (next c0 to refd): the fbmux against the dummy (DR-7)
*                          (spe = pd + mux - the change of cell 0's delay between the two cycles, printed)
*   pump_nN_LEV_ps, pfd_nN_LEV_ps, rs_nN_LEV_ps  pd split (pd = pump + pfd + rs): rupb fall - rdn rise at
*                          the pump's switches (the offset its mismatch needs for zero charge), and minus
*                          the skews of the pfd ((up - refd) - (dn - fb)) and of the reshaper
*                          ((rupb fall - up) - (rdn - dn))
*   settle_ps              worst distance of a figure from zero charge (its cycle's charge over S)
*   kdl_nN_LEV, code_nN_LEV  the line's gain at the point and its code
*   kdl_cell0              8 |dtau/dvctrl| of cell 0 at code 12 over the window (the measured gain)
*   cal_a_mid_ps, cal_tb_ps  a(0.5 VDD) (a stage at n = 1 less t_b) and t_b; cal_tapstage_ps o2 -> out
*   slew_gap_ps            worst |10-90 % rise of c0 - that of t_N| (both dcell output stages, DR-7)
*   free_phase_ps, free_vs_held_ps  the last point's phase on the free loop, and less its held figure
*   pump_slope_fc_per_ps   the last slope S; sim_ns the simulated time
*   spe_cpu_s              CPU seconds of the run (spe_wall_s its wall time)
* Each point also prints its cycles (phase, refd - fb, charge) and its figure's o2 and out rise times.
* Every measure is checked: a missing edge prints a line starting "Error:" and ends ngspice with status 1.
* Step: 40 ps at most; trtol=1 (below) sets the steps through every edge, so the cap rarely binds: at 100 ps
* (50 steps of the 5 ns reference) the run took as long (349 against 343 CPU-s, tt, build/cost-sw/spe_h100_tt
* against spe_base_tt) and is not used. Only the vectors that the measures read are saved (the run's memory).
.include $ROOT/cells/bias.spice
.include $ROOT/cells/refrx.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/pfd.spice
.include $ROOT/cells/reshaper.spice
.include $ROOT/cells/cp.spice
.include $ROOT/benches/behav/tapgen.spice

.param T=5n
* the delay cell's leg table (nfix, lw0..lw3)
.include $ROOT/benches/lib/legs.inc
Vdd vdd 0 {vdd}
Vz zero 0 0
* ideal 200 MHz reference, 60 ps edges, rising through VDD/2 at 1 ns + k T
Vref ref_in 0 PULSE(0 {vdd} {1n-30p} 60p 60p {T/2-60p} {T})
Xbias zero ibl ibc ibw vdd 0 bias
* ibw's receiver: wincmp's bias diode (W 5 L 1)
XMw0 ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Xrx ref_in ref clkl vdd 0 refrx
* refrx's loads: the logic's clock input (20 fF) and, on ref beside cell 0, lockdet, swdet and retime
* (refrx's ~40 fF design load); common to both paths
Cclkl clkl 0 20f
Cref ref 0 30f
Xlb vctrl ibl vn vp icp vdd 0 lbias
* vn and vp also carry the other nine cells' legs (cells 1..8 and load cell 9 of cells/vcdl.spice: each
* cell 22 nfet units W 0.84 L 2.01 on vn, 22 pfet units W 1.2 L 1 on vp), so lbias's vn and vp drivers
* see the whole line's capacitance; their drains at 0.9 V (in saturation, as a running leg)
XMln vxl vn 0 0 sky130_fd_pr__nfet_01v8 L=2.01 W=166.32 nf=198
XMlp vxl vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=237.6 nf=198
Vxl vxl 0 dc 0.9

* ---- controls: DC sources that the control section alters, each through a 20 ps RC ----
Vcs5 cs5 0 dc 0
Vcs6 cs6 0 dc 0
Vcs7 cs7 0 dc 0
Vcs8 cs8 0 dc {vdd}
Rs5 cs5 s5 1k
Cs5 s5 0 20f
Rs6 cs6 s6 1k
Cs6 s6 0 20f
Rs7 cs7 s7 1k
Cs7 s7 0 20f
Rs8 cs8 s8 1k
Cs8 s8 0 20f
* cell 0's band code (b3 MSB)
Vcb0 cb0 0 dc 0
Vcb1 cb1 0 dc 0
Vcb2 cb2 0 dc 0
Vcb3 cb3 0 dc 0
Rb0 cb0 b0 1k
Cb0 b0 0 20f
Rb1 cb1 b1 1k
Cb1 b1 0 20f
Rb2 cb2 b2 1k
Cb2 b2 0 20f
Rb3 cb3 b3 1k
Cb3 b3 0 20f

* ---- cell 0 (transistor) ----
X0 ref c0 vn vp b0 b1 b2 b3 vdd 0 dcell

* ---- the behavioural line: the placement ph of tap N (ns) and the stage d/N (ns), each through a 100 ps RC
* (a change moves the taps smoothly); N (nsel), K_dl/N (kn, ns/V) and V_p (pv) ----
Vphx phx 0 dc 6.6
Rph phx ph 1k
Cph ph 0 100f
Vstx stx 0 dc 0.625
Rst stx stg 1k
Cst stg 0 100f
Vnsel nsel 0 dc 8
Vkn kn 0 dc 0
Vpv pv 0 dc {0.5*vdd}
Vasl asl 0 dc 11.65
Bph5 ph5 0 V = v(ph) + (5 - v(nsel))*v(stg) - 5*v(kn)*(v(vctrl) - v(pv))
Bph6 ph6 0 V = v(ph) + (6 - v(nsel))*v(stg) - 6*v(kn)*(v(vctrl) - v(pv))
Bph7 ph7 0 V = v(ph) + (7 - v(nsel))*v(stg) - 7*v(kn)*(v(vctrl) - v(pv))
Bph8 ph8 0 V = v(ph) + (8 - v(nsel))*v(stg) - 8*v(kn)*(v(vctrl) - v(pv))
Xg5 o25 ph5 asl vdd 0 tapgen
Xg6 o26 ph6 asl vdd 0 tapgen
Xg7 o27 ph7 asl vdd 0 tapgen
Xg8 o28 ph8 asl vdd 0 tapgen
* ---- the taps' transistor output stages: a dcell's o2 -> o3 -> out (cells/dcell.spice: inv2 n 1.5 / p 3.6,
* output n 3 / p 7); on o3 the cell's path switches and NAND/NOR gates (mn2e n 2, mp2e p 4, NAND n 0.42 /
* p 0.42, NOR n 0.42 / p 0.84: n 2.84 / p 5.26), as a gate pair ----
.subckt tapos o2 out vdd vss
XMs2n o3 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMs2p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.6
XMon out o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3
XMop out o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7
XMg3n vss o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.84
XMg3p vdd o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.26
.ends tapos
Xo5 o25 t5 vdd 0 tapos
Xo6 o26 t6 vdd 0 tapos
Xo7 o27 t7 vdd 0 tapos
Xo8 o28 t8 vdd 0 tapos
* feedback mux and its dummy (cell 0's output on all four inputs), equal selects
Xmux t5 t6 t7 t8 s5 s6 s7 s8 fb vdd 0 fbmux
Xdum c0 c0 c0 c0 s5 s6 s7 s8 refd vdd 0 fbmux

* ---- loads as in cells/vcdl.spice (kit gate pairs, source and drain on their own rail), lumped into one
* pair a node: next cell's input (dcell: n 0.42 + 0.42 + 0.42 + 1 + 0.42 = 2.68, p 0.6 + 0.42 + 0.84 + 2 +
* 0.42 = 4.28), combiner input (n 1.26 / p 1.06), one flop clock pin (dff: n 1.68 / p 1.68) and one minimum
* inverter (n 0.42 / p 1), mux data input (n 0.84 / p 1.68 each) ----
.subckt gpair a vdd vss wn=0.42 wp=0.42
XMn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends gpair
* c0: the dummy mux's four inputs are real; next cell, combiner, flop clock, inverter: n 6.04 / p 8.02; 10 fF wire
Xdc0 c0 vdd 0 gpair wn=6.04 wp=8.02
Cwc0 c0 0 10f
* t5..t8: one mux input is real; next cell (load cell 9 on t8), combiner, a flop clock and an inverter (lockdet's
* or dummies) and three mux dummies: n 8.56 / p 13.06; 10 fF wire
Xdt5 t5 vdd 0 gpair wn=8.56 wp=13.06
Cwt5 t5 0 10f
Xdt6 t6 vdd 0 gpair wn=8.56 wp=13.06
Cwt6 t6 0 10f
Xdt7 t7 vdd 0 gpair wn=8.56 wp=13.06
Cwt7 t7 0 10f
Xdt8 t8 vdd 0 gpair wn=8.56 wp=13.06
Cwt8 t8 0 10f
* refd: lockdet's ref input (its inverter n 0.42 / p 1); fb: its copy in amrift; 5 fF wire each
Xlr refd vdd 0 gpair wn=0.42 wp=1
Xlf fb vdd 0 gpair wn=0.42 wp=1
Cwrefd refd 0 5f
Cwfb fb 0 5f

* ---- detector and pump: upper, lower, weak and rst low; blank from the control section ----
Vbk bkx 0 dc {vdd}
Rbk bkx blank 1k
Cbk blank 0 20f
Xpfd refd fb zero zero blank up dn vdd 0 pfd
Xrs up dn rup rupb rdn rdnb vdd 0 reshaper
Xcp rup rupb rdn rdnb zero icp ibc zero vmid s5 s6 s7 s8 vctrl vdd 0 cp
* wincmp on vctrl: its comparators' input gates (lo n W 16 L 1, mid and hi n W 4 L 1); vmid, its ladder's mid
XMv1 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XMv2 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
XMv3 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
Vmid vmid 0 {vdd/2}

* ---- bench: vctrl hold and its current sense ----
* hold level through a 0.2 ns RC (a level step does not ring), an ideal buffer and a switch; Vsen reads the
* current the pump delivers into the held vctrl (positive: up)
Vhl hlset 0 dc {0.5*vdd}
Rhl hlset hlr 1k
Chl hlr 0 0.2p
Ehl hlb 0 hlr 0 1
Vsen hls hlb 0
Vhd hd 0 dc 1
Shold vctrl hls hd 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
* operating point: rshunt (1 pS from every node) gives the pfd's dynamic nodes a DC path (qbu and qbd float
* while refd and fb are low). trtol=1 (default 7): with the default the pfd's pulse widths moved by about
* 5 ps from cycle to cycle at a fixed phase and the pump's charge a cycle scattered by 3 fC (15 ps of
* phase); at 1 the charge follows the phase (build/spe/dbg r3 against r4)
.options rshunt=1e12 trtol=1

.control
set noaskquit
save v(ref) v(c0) v(x0.o2) v(o25) v(o26) v(o27) v(o28) v(t5) v(t6) v(t7) v(t8) v(fb) v(refd)
save i(vsen) v(up) v(dn) v(rupb) v(rdn)
* ---- bookkeeping, all in the const plot before the first analysis ----
let T = 5e-9
let tr0 = 1e-9
let hu = 2.2e-9
let vddv = @vdd[dc]
let vh = vddv/2
set vhalf = "$&vh"
let v10 = 0.1*vddv
let v90 = 0.9*vddv
set v10s = "$&v10"
set v90s = "$&v90"
* points: N and level (0 lo, 1 mid, 2 hi)
let pn = 0*vector(12)
let pl = 0*vector(12)
let pn[0] = 8
let pn[1] = 7
let pn[2] = 6
let pn[3] = 5
let pn[4] = 5
let pn[5] = 6
let pn[6] = 7
let pn[7] = 8
let pn[8] = 8
let pn[9] = 7
let pn[10] = 6
let pn[11] = 5
let pl[0] = 1
let pl[1] = 1
let pl[2] = 1
let pl[3] = 1
let pl[8] = 2
let pl[9] = 2
let pl[10] = 2
let pl[11] = 2
let lev = 0*vector(3)
let lev[0] = 0.39*vddv
let lev[1] = 0.50*vddv
let lev[2] = 0.61*vddv
let lev0 = lev[0]
let lev2 = lev[2]
* cell 0: tau0[0] code 0 at 0.50 VDD; code 12 at 0.50, 0.39, 0.61 VDD; a(V) and dtau12/dV at lo, mid, hi
let tau0 = 0*vector(4)
let av = 0*vector(3)
let dtv = 0*vector(3)
* legs of each code from the leg table (benches/lib/legs.inc): lg0 = code 0's, lg12 = code 12's
let nlegs = 0*vector(16)
let c = 0
while c lt 16
  let nlegs[c] = cs_nfix + cs_lw0*(floor(c/1) - 2*floor(c/2)) + cs_lw1*(floor(c/2) - 2*floor(c/4)) + cs_lw2*(floor(c/4) - 2*floor(c/8)) + cs_lw3*(floor(c/8) - 2*floor(c/16))
  let c = c + 1
end
let lg0 = nlegs[0]
let lg12 = nlegs[12]
* results per point
let rspe = 0*vector(12)
let rpd = 0*vector(12)
let rmux = 0*vector(12)
let rc0 = 0*vector(12)
let rset = 0*vector(12)
let rkdl = 0*vector(12)
let rcode = 0*vector(12)
let rq = 0*vector(12)
let rtau0 = 0*vector(12)
let ro2c = 0*vector(12)
let ro2t = 0*vector(12)
let routc = 0*vector(12)
let routt = 0*vector(12)
let rcyc = 0*vector(12)
let rpfd = 0*vector(12)
let rrs = 0*vector(12)
let rpx = 0*vector(12)
* working scalars (names that are no node of the circuit)
let tbc = 0
let dos = 0
let slope = 2e-13
let j = 0
let k = 0
let c = 0
let nn = 0
let ll = 0
let nl = 0
let pp = 6.6
let pp1 = 0
let q1 = 0
let qq = 0
let dl = 0
let sg = 0
let ee = 0
let tu = 0
let td = 0
let tru = 0
let trn = 0
let tx = 0
let tp = 0
let tc = 0
let tn = 0
let tfb = 0
let tcn = 0
let trd = 0
let t0 = 0
let t1 = 0
let ts = 0
let ta = 0
let done = 0
let fin = 0
let na = 1
let f = 0
let fm = 0
let worst = 0
let wset = 0
let wsl = 0
let ncyc = 4 + 5*12 + 6 + 6
let tend = tr0 + ncyc*T + hu

* ---- 0. calibration, pfd blanked, vctrl held, sel 8; edge 1 at code 0 and 0.50 VDD, then code 12: edge 2
* at 0.50, edge 3 at 0.39, edge 4 at 0.61 VDD ----
let k = 1
let ts = tr0 + k*T + hu
stop when time > $&ts
tran 5p $&tend 0 40p
let c = 0
while c lt 4
  let t0 = tr0 + k*T - 0.3e-9
  let tx = -1
  meas tran tx when v(ref)=$vhalf rise=1 from=$&t0 > /dev/null
  let tp = tx
  let tx = -1
  meas tran tx when v(c0)=$vhalf rise=1 from=$&tp > /dev/null
  if tp lt 0 or tx lt 0
    echo "Error: calibration: no ref or c0 edge after ref edge $&k"
    quit 1
  end
  let const.tau0[c] = tx - tp
  if c = 1
* the tap stage's own delay: tap 8 (selected), o2 -> out
    let ta = ts - T
    let tx = -1
    meas tran tx when v(o28)=$vhalf rise=1 from=$&ta > /dev/null
    let tp = tx
    let tx = -1
    meas tran tx when v(t8)=$vhalf rise=1 from=$&tp > /dev/null
    if tp lt 0 or tx lt 0
      echo "Error: calibration: no o2 or out edge at tap 8"
      quit 1
    end
    let const.dos = tx - tp
  end
  if c = 0
    alter vcb2 dc = $&vddv
    alter vcb3 dc = $&vddv
  end
  if c = 1
    alter vhl dc = $&lev0
  end
  if c = 2
    alter vhl dc = $&lev2
  end
  if c lt 3
    delete all
    let k = k + 1
    let ts = tr0 + k*T + hu
    stop when time > $&ts
    resume
  end
  let c = c + 1
end
* tau(n, V) = a(V)/n + t_b: a(0.5 VDD) and t_b through lg0 and lg12 legs at 0.50 VDD; a(V) = lg12 (tau12(V) - t_b)
let x1 = (tau0[0] - tau0[1])/(1/lg0 - 1/lg12)
let const.tbc = tau0[1] - x1/lg12
if x1 le 0
  echo "Error: calibration: code 12 is not faster than code 0"
  quit 1
end
let const.av[1] = lg12*(tau0[1] - tbc)
let const.av[0] = lg12*(tau0[2] - tbc)
let const.av[2] = lg12*(tau0[3] - tbc)
* dtau12/dV at each level (one-sided at the window's ends)
let const.dtv[0] = (tau0[1] - tau0[2])/(lev[1] - lev[0])
let const.dtv[1] = (tau0[3] - tau0[2])/(lev[2] - lev[0])
let const.dtv[2] = (tau0[3] - tau0[1])/(lev[2] - lev[1])
let x2 = av[1]*1e12
let x3 = tbc*1e12
let x4 = dos*1e12
echo "cal_a_mid_ps = $&x2"
echo "cal_tb_ps = $&x3"
echo "cal_tapstage_ps = $&x4"
let x1 = tau0[0]*1e12
let x2 = tau0[1]*1e12
let x3 = tau0[2]*1e12
let x4 = tau0[3]*1e12
echo "cal: cell 0 delay code 0 mid $&x1 ps; code 12 mid $&x2, lo $&x3, hi $&x4 ps"
let x1 = -8*dtv[1]*1e9
echo "kdl_cell0 = $&x1"

* ---- 1. the points; k: the reference edge whose t_k + hu the run stands at ----
let j = 0
while j lt 12
  let nn = pn[j]
  let ll = pl[j]
  let vl = lev[ll]
* the code whose N-stage line is nearest T at the level: its legs nearest a(V)/(T/N - t_b) (the most legs
* where no count reaches it)
  let x1 = T/nn - tbc
  let x4 = 1e9
  if x1 gt 0
    let x4 = av[ll]/x1
  end
  let x3 = 0
  let c = 1
  while c lt 16
    if abs(nlegs[c] - x4) lt abs(nlegs[x3] - x4)
      let x3 = c
    end
    let c = c + 1
  end
  let nl = nlegs[x3]
  let const.rcode[j] = x3
* the line's gain there: K_dl = N (lg12/n) |dtau12/dV|; the bench's line takes K_dl/N a stage
  let const.rkdl[j] = -nn*lg12/nl*dtv[ll]*1e9
  let x2 = rkdl[j]/nn
  alter vkn dc = $&x2
  alter vpv dc = $&vl
  alter vnsel dc = $&nn
  foreach bit 3 2 1 0
    let bw = 2^$bit
    let bv = 0
    if x3 ge bw
      let bv = vddv
      let x3 = x3 - bw
    end
    alter vcb$bit dc = $&bv
  end
  foreach sn 5 6 7 8
    let sv = 0
    if nn = $sn
      let sv = vddv
    end
    alter vcs$sn dc = $&sv
  end
  set tnode = "t$&nn"
  set onode = "o2$&nn"
* A: sel, code, level set, blank high; after a change of level two more cycles, so that lbias and the pump's
* bias settle (vn came within 4 mV of its new level in 3 ns, within 0.2 mV in 8 ns, build/spe/dbg/r3)
  alter vhl dc = $&vl
  alter vhd dc = 1
  alter vbk dc = $&vddv
  let na = 1
  if j = 0
    let na = 3
  else
    if ll ne pl[j - 1]
      let na = 3
* the pump's current follows I_u (cp: I_cp = 7 k_N k I_u), I_u ~ 1/a(V): the slope goes with it
      let const.slope = slope*av[pl[j - 1]]/av[ll]
    end
  end
  let c = 0
  while c lt na
    delete all
    let k = k + 1
    let ts = tr0 + k*T + hu
    stop when time > $&ts
    resume
    let c = c + 1
  end
* cell 0 at the new code and level (the wavefront of ref edge k): its delay places the taps, its o2 rise
* sets the taps' o2 rise
  let t0 = tr0 + k*T - 0.3e-9
  let tx = -1
  meas tran tx when v(ref)=$vhalf rise=1 from=$&t0 > /dev/null
  let tp = tx
  let tx = -1
  meas tran tx when v(c0)=$vhalf rise=1 from=$&tp > /dev/null
  if tp lt 0 or tx lt 0
    echo "Error: point $&j: no ref or c0 edge after ref edge $&k"
    quit 1
  end
  let const.rtau0[j] = tx - tp
  let tc = tx
  let ta = tx - 0.5e-9
  let tx = -1
  meas tran tx trig v(x0.o2) val=$v10s rise=1 td=$&ta targ v(x0.o2) val=$v90s rise=1 td=$&ta > /dev/null
  if tx le 0
    echo "Error: point $&j: no o2 rise in cell 0"
    quit 1
  end
  let x1 = 1.748e-9/tx
  alter vasl dc = $&x1
* placement: tap N at this wavefront's c0 + T less the last point's error, less the tap stage (ns), taken to
* the period nearest the present placement; the stage d/N
  let x4 = tc + T - dos
  if j gt 0
    let x4 = x4 - rspe[j - 1]
  end
  let x4 = x4*1e9
  let const.pp = x4 + 5*floor((pp - x4)/5 + 0.5)
  alter vphx dc = $&pp
  let x2 = T/nn*1e9
  alter vstx dc = $&x2
* B, C, D (E): blank low, a Newton step on ph after each until a cycle from C on is within 1 ps of zero charge
  alter vbk dc = 0
  let c = 0
  let done = 0
  while done = 0
    delete all
    let k = k + 1
    let ts = tr0 + k*T + hu
    stop when time > $&ts
    resume
* the cycle just run: its pair is the wavefront of ref edge k - 1
    let t0 = tr0 + (k - 1)*T - 0.3e-9
    let tx = -1
    meas tran tx when v(ref)=$vhalf rise=1 from=$&t0 > /dev/null
    let tp = tx
    let tx = -1
    meas tran tx when v(c0)=$vhalf rise=1 from=$&tp > /dev/null
    if tp lt 0 or tx lt 0
      echo "Error: point $&j (N $&nn, level $&ll): no ref or c0 edge after ref edge $&k - 1"
      quit 1
    end
    let tc = tx
    let ta = tc + T/2
    let tx = -1
    meas tran tx when v($tnode)=$vhalf rise=1 from=$&ta > /dev/null
    if tx lt 0
      echo "Error: point $&j (N $&nn, level $&ll): no tap edge after c0 + T/2"
      quit 1
    end
    let tn = tx
    let ee = tc + T - tn
* at the pfd: this wavefront's fb against the next refd (after the next ref edge and its c0)
    let tx = -1
    meas tran tx when v(fb)=$vhalf rise=1 from=$&tn > /dev/null
    if tx lt 0
      echo "Error: point $&j: no fb edge after t_N"
      quit 1
    end
    let tfb = tx
    let t1 = t0 + T
    let tx = -1
    meas tran tx when v(ref)=$vhalf rise=1 from=$&t1 > /dev/null
    let tp = tx
    let tx = -1
    meas tran tx when v(c0)=$vhalf rise=1 from=$&tp > /dev/null
    if tp lt 0 or tx lt 0
      echo "Error: point $&j: no next ref or c0 edge"
      quit 1
    end
    let tcn = tx
    let tx = -1
    meas tran tx when v(refd)=$vhalf rise=1 from=$&tcn > /dev/null
    if tx lt 0
      echo "Error: point $&j: no refd edge after the next c0"
      quit 1
    end
    let trd = tx
* the pump's charge into the held vctrl over the cycle
    let ta = ts - T
    let tx = -1e-9
    meas tran tx integ i(vsen) from=$&ta to=$&ts > /dev/null
    if tx le -1e-9
      echo "Error: point $&j: no charge"
      quit 1
    end
    let qq = tx
    if c gt 0
      if abs(pp - pp1) gt 0.010
        let sg = (qq - q1)/(pp - pp1)
        if sg gt slope/3 and sg lt 3*slope
          let const.slope = sg
        end
      end
    end
    let dl = -qq/slope
    let x1 = ee*1e12
    let x2 = (trd - tfb)*1e12
    let x3 = qq*1e15
    let x4 = dl*1e3
    echo "point $&j cycle $&c: N $&nn, phase $&x1 ps, refd - fb $&x2 ps, charge $&x3 fC, $&x4 ps to zero charge"
    let fin = 0
    if c ge 3
      let fin = 1
    end
    if c gt 0
      if abs(dl) lt 0.001
        let fin = 1
      end
    end
    if fin = 1
* the figure: this wavefront
      let done = 1
      let const.rcyc[j] = c
      let const.rspe[j] = ee
      let const.rpd[j] = trd - tfb
      let const.rmux[j] = (tfb - tn) - (trd - tcn)
      let const.rc0[j] = tcn - tc - T
      let const.rset[j] = dl*1e-9
      let const.rq[j] = qq
* 10-90 % rises of this wavefront: o2 in cell 0 and at tap N, out of cell 0 (c0) and of tap N
      let ta = tc - 0.5e-9
      let tx = -1
      meas tran tx trig v(x0.o2) val=$v10s rise=1 td=$&ta targ v(x0.o2) val=$v90s rise=1 td=$&ta > /dev/null
      let const.ro2c[j] = tx
      let ta = tn - 0.5e-9
      let tx = -1
      meas tran tx trig v($onode) val=$v10s rise=1 td=$&ta targ v($onode) val=$v90s rise=1 td=$&ta > /dev/null
      let const.ro2t[j] = tx
      let ta = tc - 0.3e-9
      let tx = -1
      meas tran tx trig v(c0) val=$v10s rise=1 td=$&ta targ v(c0) val=$v90s rise=1 td=$&ta > /dev/null
      let const.routc[j] = tx
      let ta = tn - 0.3e-9
      let tx = -1
      meas tran tx trig v($tnode) val=$v10s rise=1 td=$&ta targ v($tnode) val=$v90s rise=1 td=$&ta > /dev/null
      let const.routt[j] = tx
      if ro2c[j] le 0 or ro2t[j] le 0 or routc[j] le 0 or routt[j] le 0
        echo "Error: point $&j: a rise time was not found"
        quit 1
      end
* the split of pd: the pfd's outputs up (set by refd) and dn (set by fb), and the edges that turn the pump's
* currents to vctrl (cp: rupb falling, rdn rising), each the first after its cause; x = rupb - rdn is the
* offset at which the pump delivers no net charge (its mismatch with the pulses' overlap), and
* pd = x - (pfd skew) - (reshaper skew)
      let ta = trd
      if tfb lt trd
        let ta = tfb
      end
      let ta = ta - 0.05e-9
      let tx = -1
      meas tran tx when v(up)=$vhalf rise=1 from=$&ta > /dev/null
      let tu = tx
      let tx = -1
      meas tran tx when v(dn)=$vhalf rise=1 from=$&ta > /dev/null
      let td = tx
      let tx = -1
      meas tran tx when v(rupb)=$vhalf fall=1 from=$&tu > /dev/null
      let tru = tx
      let tx = -1
      meas tran tx when v(rdn)=$vhalf rise=1 from=$&td > /dev/null
      let trn = tx
      if tu lt 0 or td lt 0 or tru lt 0 or trn lt 0
        echo "Error: point $&j: no up, dn, rupb or rdn edge at the pair"
        quit 1
      end
      let const.rpfd[j] = (tu - trd) - (td - tfb)
      let const.rrs[j] = (tru - tu) - (trn - td)
      let const.rpx[j] = tru - trn
    else
      let q1 = qq
      let pp1 = pp
      if dl gt 0.3
        let dl = 0.3
      end
      if dl lt -0.3
        let dl = -0.3
      end
      let const.pp = pp + dl
      alter vphx dc = $&pp
    end
    let c = c + 1
  end
  let j = j + 1
end

* ---- 2. the last point on the free loop: the hold released, six cycles on the MIM with the line's gain; the
* mean phase of the last three against the held figure ----
alter vhd dc = 0
let f = 0
let fm = 0
while f lt 6
  delete all
  let k = k + 1
  let ts = tr0 + k*T + hu
  stop when time > $&ts
  resume
  let t0 = tr0 + (k - 1)*T - 0.3e-9
  let tx = -1
  meas tran tx when v(ref)=$vhalf rise=1 from=$&t0 > /dev/null
  let tp = tx
  let tx = -1
  meas tran tx when v(c0)=$vhalf rise=1 from=$&tp > /dev/null
  if tp lt 0 or tx lt 0
    echo "Error: free loop: no ref or c0 edge after ref edge $&k - 1"
    quit 1
  end
  let tc = tx
  let ta = tc + T/2
  let tx = -1
  meas tran tx when v($tnode)=$vhalf rise=1 from=$&ta > /dev/null
  if tx lt 0
    echo "Error: free loop: no tap edge after c0 + T/2"
    quit 1
  end
  let ee = tc + T - tx
  let x1 = ee*1e12
  echo "free loop cycle $&f: phase $&x1 ps"
  if f ge 3
    let fm = fm + ee/3
  end
  let f = f + 1
end
let x1 = fm*1e12
let x2 = (fm - rspe[11])*1e12
echo "free_phase_ps = $&x1"
echo "free_vs_held_ps = $&x2"

* ---- figures ----
set u = "_"
set sfx = "_ps"
let j = 0
while j lt 12
  let nn = pn[j]
  let ll = pl[j]
  set lname = lo
  if ll = 1
    set lname = mid
  end
  if ll = 2
    set lname = hi
  end
  let v1 = rspe[j]*1e12
  let v2 = rpd[j]*1e12
  let v3 = rmux[j]*1e12
  let v4 = rc0[j]*1e12
  let v6 = rset[j]*1e12
  let v8 = rkdl[j]
  let v9 = rcode[j]
  let v10 = rq[j]*1e15
  let v11 = rtau0[j]*1e12
  let v12 = rcyc[j]
  echo "spe_n$&nn$u$lname$sfx = $&v1"
  echo "pd_n$&nn$u$lname$sfx = $&v2"
  echo "mux_n$&nn$u$lname$sfx = $&v3"
  echo "kdl_n$&nn$u$lname = $&v8"
  echo "code_n$&nn$u$lname = $&v9"
  let w1 = ro2c[j]*1e12
  let w2 = ro2t[j]*1e12
  let w3 = routc[j]*1e12
  let w4 = routt[j]*1e12
  echo "point $&j: N $&nn level $lname: rise 10-90 o2 cell 0 $&w1 ps, tap $&w2 ps; out c0 $&w3 ps, tap $&w4 ps"
  echo "point $&j: N $&nn level $lname: code $&v9, cell 0 $&v11 ps (change over the cycle $&v4 ps)"
  echo "point $&j: N $&nn level $lname: figure cycle $&v12, charge $&v10 fC, $&v6 ps from zero charge"
  let w5 = rpx[j]*1e12
  let w6 = -rpfd[j]*1e12
  let w7 = -rrs[j]*1e12
  echo "pump_n$&nn$u$lname$sfx = $&w5"
  echo "pfd_n$&nn$u$lname$sfx = $&w6"
  echo "rs_n$&nn$u$lname$sfx = $&w7"
  if abs(w3 - w4) gt wsl
    let wsl = abs(w3 - w4)
  end
  if abs(v1) gt worst
    let worst = abs(v1)
  end
  if abs(v6) gt wset
    let wset = abs(v6)
  end
  let j = j + 1
end
let sl = slope*1e12
echo "pump_slope_fc_per_ps = $&sl"
echo "spe_ps = $&worst"
echo "settle_ps = $&wset"
echo "slew_gap_ps = $&wsl"
let sn = ts*1e9
echo "sim_ns = $&sn"
shell sh $ROOT/benches/lib/cputime.sh spe
.endc
.end
