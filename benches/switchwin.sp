Amrift switch-window deck (DR-2, DR-3): transistor retime + combiner + outbuf into 100 fF through a factor switch, apply instant swept
* What it checks. A factor change 4 -> 2.5 (N 8 -> 5), and 4 -> 3.5 (N 8 -> 7), applied on the reference edge t0.
* The retime's bank A (band, sel, en1..en4) moves at t0 + t_a; the line's band legs act from then on, so the
* edge launched at t0 runs its first t_a at the old stage delay tau_old = T/8 and the rest at tau_new = T/N.
* DR-2: with N falling, the tap-1 toggle that straddles the band change would end the half-period begun by the
* old tap 8 at t0 after t_a + (1 - t_a/tau_old)*tau_new (730 ps = 36.5 % at t_a = 450 ps); the retime holds en1
* low until bank B, so that half-period runs to tap 2. DR-3: the old tap-8 edge fires at t0; its detector pulse
* would be cut if en8 fell at t_a (bank A); bank B moves en5..en8 on the first t4 rise after t0.
*
* Stimulus.
* - Taps t1..t8: ideal PWL sources with the line's piecewise timing. An edge launched at reference edge
*   t_L = t0 + j*T (j = -2 .. 2: two periods before t0, three from t0) enters cell 1 at t_L + d0 and passes
*   stage k at t_L + d0 + k*tau_old while that is before t0 + t_a; after t0 + t_a the rest of its stages run at
*   tau_new (function tp). Each tap is high for T/2 after each rising edge, 60 ps edges (50 % points at the
*   computed times). d0 is cell 0's delay: 0 by default, as in the design review's arithmetic (taps timed from
*   the reference edge); a run may set it (benches/unit.sh DECK CORNER DIR d0=80p).
* - Retime (transistors, its ref, t4, req, rn and d0..d15 ideal): its ref edges sit at t0 + j*T + sh with
*   sh = t_a - D_rt, so that its bank-A outputs move at t0 + t_a while the taps keep t0. t_a is taken on the
*   band bits, whose move the taps model: b1 (q1) rises in both changes. D_rt (ref rising to a band bit
*   rising, 50 % to 50 %) is measured first, in a short run with sh = 0 up to the old-state load, which raises
*   b2 (q2, the same driver and load as q1); each swept run measures its own apply instant again (*_apply_ps)
*   and prints the sel (s8 = q7 falling) and en1 (q8 falling) moves beside it. t4 is the ideal tap 4.
*   rn releases at 0.2 ns; ref is high from the start and falls at 0.6 ns, so its request flop (sampling req on
*   a ref fall) sees the first request (req high from 0.3 ns to t0 - 2T + 3 ns), which loads the old state
*   (band 12, sel 8, en1..8) on ref rise j = -2. The new state (N = 5: band 3, sel 5, en1..5; N = 7: band 10,
*   sel 7, en1..7) is set at t0 - 2T + 3.5 ns, after that load's bank B (the logic sets it a tick before the
*   request; the retime reads d only on a capture), and req rises at t0 - T + 1.5 ns, after ref rise j = -1 and
*   before its fall, so t0 applies it; req stays high for a tick (20 ns).
* - Loads: the combiner's enables are the retime's q8..q15 (through 1 ohm, see nofix); band, sel and blank carry
*   the estimates of the retime's own unit bench (40 fF a band bit: the cells' band legs; 15 fF a sel bit: both
*   multiplexers, swdet, lockdet, pump; blank 3 fF).
* - nofix=1 (benches/unit.sh DECK CORNER DIR nofix=1) connects the combiner's enables instead to ideal sources
*   with the plan before DR-2 and DR-3: en1 stays high, and the enables that the new pattern drops fall at
*   t0 + t_a (60 ps edge, as bank A would move them). Figures then carry the prefix nofix_. The sign-off runs
*   nofix=0.
*
* Figures (output = outbuf into 100 fF; half-periods between consecutive 50 % crossings after t0, in % of the new
* period 2T/N; detector pulses at the combiner's toggle-flop clock node p, 50 % to 50 %, rising after t0):
*   d_rt_ps, d0_ps                 retime ref to band-bit delay (calibration run); cell 0's delay used
*   min_half_pct, min_tpl_pulse_ps       4 -> 2.5, worst over t_a
*   min_half_pct_35, min_tpl_pulse_ps_35 4 -> 3.5, worst over t_a
*   (t_a: 100, 250, 300, 333, 450, 500 ps for 4 -> 2.5; 100, 250, 500 ps for 4 -> 3.5: both ends of the
*   design review's 100 to 500 ps, DR-2's bound 333 and case 450, and every t_a where a figure was worst in
*   the eight-point sweep (100, 200, 250, 300, 333, 400, 450, 500; 4 -> 3.5 at 100, 250, 400, 500) of the
*   clean-clone sign-off run of commit 3cb28c1 at all three corners. That sweep showed each figure flat or
*   straight in t_a: half_pct within 0.03 % of the new period, pulse_ps and tap8_pulse_ps within 1 ps,
*   first_half_pct, apply_ps, sel_ps, en1_fall_ps and bankb_ps straight lines in t_a)
*   edges_err_max                  worst |output edges after t0 - expected| over both changes and every t_a;
*                                  expected 3N up to the end, t0 + 3T + 0.8 ns: tap 8 at t0, taps 2..N of the
*                                  edge launched at t0, N for each of the next two (nofix: 3N + 1, tap 1 too)
*   apply_err_ps                   worst |measured apply instant - t_a|
*   en1_margin_ps                  least time from en1 (q8) falling to tap 1's rise after t0 (DR-2's skip
*                                  needs it positive; with nofix=1 the retime's en1 drives nothing)
*   per t_a, prefix swNN_taXXX_ (NN = 25, 35): apply_ps, sel_ps, en1_fall_ps, bankb_ps (en8 = q15 falling),
*   first_half_pct (the half-period begun by the old tap 8), tap8_pulse_ps (the first pulse after t0, old
*   tap 8's), half_pct, pulse_ps (shortest), edges_err
* A failed measure prints a line starting "Error:" and the deck quits with code 1.
* Step: 25 ps at most (hmax), 50 steps of the shortest output cycle in the run (1.25 ns, factor 4 before the
* switch); the taps' and the retime inputs' PWL corners are breakpoints. Against the 10 ps step of the sign-off
* run of commit 3cb28c1 the figures moved by a quarter of a step or less: half-periods by 0 to -0.3 % of the
* new period (up to 6 ps), detector pulses by -1 to +6 ps (longer at the 25 ps step: ff's shortest, 117.3 ps,
* read 119.1 ps), apply instants by up to 3.3 ps (apply_err_ps 5.1 ps at ff against 1.9), d_rt_ps by up to
* 2.5 ps (build/cost-sw/sw_new_tt and sw_new_ff against the sign-off run's logs).
* Run time: one short calibration run and 9 transients of 27 ns, 7 to 9 CPU-minutes a corner on one core
* (tt 444 s, ff 533 s; 970 and 1066 s with the 12 transients at a 10 ps step before).

.include $ROOT/cells/dff.spice
.include $ROOT/cells/retime.spice
.include $ROOT/cells/combiner.spice
.include $ROOT/cells/outbuf.spice

* nn: new stage count (5 or 7) and ta: apply instant, both set by the control section; sh: retime ref shift;
* hmax: the largest time step (see the header; a hand run may set it)
.param T=5n tr=60p t0=11.5n d0=0 nn=5 ta=300p sh=0 nofix=0 hmax=25p
.param tauo={T/8} taun={T/nn} tabs={t0+ta}
* time at which an edge entering cell 1 at s passes stage k: old speed before tabs, the rest at taun
.func tp(s,k) {(s + k*tauo <= tabs) ? s + k*tauo : max(s,tabs) + (k - max(tabs-s,0)/tauo)*taun}
* tap k of the edge launched at reference edge j (t0 + j*T)
.func rk(j,k) {tp(t0 + j*T + d0, k)}
* new band code (N = 5: 3, N = 7: 10) and its bit i; data change time
.param nb={nn==5 ? 3 : 10}
.func nbit(i) {floor(nb/pow(2,i)) - 2*floor(nb/pow(2,i+1))}
.param tdat={t0-2*T+3.5n}
* retime ref rise j (j = -2 .. 3)
.func rr(j) {t0 + j*T + sh}

Vdd vdd 0 {vdd}
* the run's parameters as node voltages (ns or flags), read by the control section
Vpt0 pt0 0 {t0/1n}
Vpt pT 0 {T/1n}
Vpd0 pd0 0 {d0/1n}
Vpnf pnf 0 {nofix}
Vphm phm 0 {hmax/1p}

* ---- taps: five launches, two before t0 and three from t0 on ----
Vt1 t1 0 PWL(0 0
+ {rk(-2,1)-tr/2} 0 {rk(-2,1)+tr/2} {vdd} {rk(-2,1)+T/2-tr/2} {vdd} {rk(-2,1)+T/2+tr/2} 0
+ {rk(-1,1)-tr/2} 0 {rk(-1,1)+tr/2} {vdd} {rk(-1,1)+T/2-tr/2} {vdd} {rk(-1,1)+T/2+tr/2} 0
+ {rk(0,1)-tr/2} 0 {rk(0,1)+tr/2} {vdd} {rk(0,1)+T/2-tr/2} {vdd} {rk(0,1)+T/2+tr/2} 0
+ {rk(1,1)-tr/2} 0 {rk(1,1)+tr/2} {vdd} {rk(1,1)+T/2-tr/2} {vdd} {rk(1,1)+T/2+tr/2} 0
+ {rk(2,1)-tr/2} 0 {rk(2,1)+tr/2} {vdd} {rk(2,1)+T/2-tr/2} {vdd} {rk(2,1)+T/2+tr/2} 0)
Vt2 t2 0 PWL(0 0
+ {rk(-2,2)-tr/2} 0 {rk(-2,2)+tr/2} {vdd} {rk(-2,2)+T/2-tr/2} {vdd} {rk(-2,2)+T/2+tr/2} 0
+ {rk(-1,2)-tr/2} 0 {rk(-1,2)+tr/2} {vdd} {rk(-1,2)+T/2-tr/2} {vdd} {rk(-1,2)+T/2+tr/2} 0
+ {rk(0,2)-tr/2} 0 {rk(0,2)+tr/2} {vdd} {rk(0,2)+T/2-tr/2} {vdd} {rk(0,2)+T/2+tr/2} 0
+ {rk(1,2)-tr/2} 0 {rk(1,2)+tr/2} {vdd} {rk(1,2)+T/2-tr/2} {vdd} {rk(1,2)+T/2+tr/2} 0
+ {rk(2,2)-tr/2} 0 {rk(2,2)+tr/2} {vdd} {rk(2,2)+T/2-tr/2} {vdd} {rk(2,2)+T/2+tr/2} 0)
Vt3 t3 0 PWL(0 0
+ {rk(-2,3)-tr/2} 0 {rk(-2,3)+tr/2} {vdd} {rk(-2,3)+T/2-tr/2} {vdd} {rk(-2,3)+T/2+tr/2} 0
+ {rk(-1,3)-tr/2} 0 {rk(-1,3)+tr/2} {vdd} {rk(-1,3)+T/2-tr/2} {vdd} {rk(-1,3)+T/2+tr/2} 0
+ {rk(0,3)-tr/2} 0 {rk(0,3)+tr/2} {vdd} {rk(0,3)+T/2-tr/2} {vdd} {rk(0,3)+T/2+tr/2} 0
+ {rk(1,3)-tr/2} 0 {rk(1,3)+tr/2} {vdd} {rk(1,3)+T/2-tr/2} {vdd} {rk(1,3)+T/2+tr/2} 0
+ {rk(2,3)-tr/2} 0 {rk(2,3)+tr/2} {vdd} {rk(2,3)+T/2-tr/2} {vdd} {rk(2,3)+T/2+tr/2} 0)
Vt4 t4 0 PWL(0 0
+ {rk(-2,4)-tr/2} 0 {rk(-2,4)+tr/2} {vdd} {rk(-2,4)+T/2-tr/2} {vdd} {rk(-2,4)+T/2+tr/2} 0
+ {rk(-1,4)-tr/2} 0 {rk(-1,4)+tr/2} {vdd} {rk(-1,4)+T/2-tr/2} {vdd} {rk(-1,4)+T/2+tr/2} 0
+ {rk(0,4)-tr/2} 0 {rk(0,4)+tr/2} {vdd} {rk(0,4)+T/2-tr/2} {vdd} {rk(0,4)+T/2+tr/2} 0
+ {rk(1,4)-tr/2} 0 {rk(1,4)+tr/2} {vdd} {rk(1,4)+T/2-tr/2} {vdd} {rk(1,4)+T/2+tr/2} 0
+ {rk(2,4)-tr/2} 0 {rk(2,4)+tr/2} {vdd} {rk(2,4)+T/2-tr/2} {vdd} {rk(2,4)+T/2+tr/2} 0)
Vt5 t5 0 PWL(0 0
+ {rk(-2,5)-tr/2} 0 {rk(-2,5)+tr/2} {vdd} {rk(-2,5)+T/2-tr/2} {vdd} {rk(-2,5)+T/2+tr/2} 0
+ {rk(-1,5)-tr/2} 0 {rk(-1,5)+tr/2} {vdd} {rk(-1,5)+T/2-tr/2} {vdd} {rk(-1,5)+T/2+tr/2} 0
+ {rk(0,5)-tr/2} 0 {rk(0,5)+tr/2} {vdd} {rk(0,5)+T/2-tr/2} {vdd} {rk(0,5)+T/2+tr/2} 0
+ {rk(1,5)-tr/2} 0 {rk(1,5)+tr/2} {vdd} {rk(1,5)+T/2-tr/2} {vdd} {rk(1,5)+T/2+tr/2} 0
+ {rk(2,5)-tr/2} 0 {rk(2,5)+tr/2} {vdd} {rk(2,5)+T/2-tr/2} {vdd} {rk(2,5)+T/2+tr/2} 0)
Vt6 t6 0 PWL(0 0
+ {rk(-2,6)-tr/2} 0 {rk(-2,6)+tr/2} {vdd} {rk(-2,6)+T/2-tr/2} {vdd} {rk(-2,6)+T/2+tr/2} 0
+ {rk(-1,6)-tr/2} 0 {rk(-1,6)+tr/2} {vdd} {rk(-1,6)+T/2-tr/2} {vdd} {rk(-1,6)+T/2+tr/2} 0
+ {rk(0,6)-tr/2} 0 {rk(0,6)+tr/2} {vdd} {rk(0,6)+T/2-tr/2} {vdd} {rk(0,6)+T/2+tr/2} 0
+ {rk(1,6)-tr/2} 0 {rk(1,6)+tr/2} {vdd} {rk(1,6)+T/2-tr/2} {vdd} {rk(1,6)+T/2+tr/2} 0
+ {rk(2,6)-tr/2} 0 {rk(2,6)+tr/2} {vdd} {rk(2,6)+T/2-tr/2} {vdd} {rk(2,6)+T/2+tr/2} 0)
Vt7 t7 0 PWL(0 0
+ {rk(-2,7)-tr/2} 0 {rk(-2,7)+tr/2} {vdd} {rk(-2,7)+T/2-tr/2} {vdd} {rk(-2,7)+T/2+tr/2} 0
+ {rk(-1,7)-tr/2} 0 {rk(-1,7)+tr/2} {vdd} {rk(-1,7)+T/2-tr/2} {vdd} {rk(-1,7)+T/2+tr/2} 0
+ {rk(0,7)-tr/2} 0 {rk(0,7)+tr/2} {vdd} {rk(0,7)+T/2-tr/2} {vdd} {rk(0,7)+T/2+tr/2} 0
+ {rk(1,7)-tr/2} 0 {rk(1,7)+tr/2} {vdd} {rk(1,7)+T/2-tr/2} {vdd} {rk(1,7)+T/2+tr/2} 0
+ {rk(2,7)-tr/2} 0 {rk(2,7)+tr/2} {vdd} {rk(2,7)+T/2-tr/2} {vdd} {rk(2,7)+T/2+tr/2} 0)
Vt8 t8 0 PWL(0 0
+ {rk(-2,8)-tr/2} 0 {rk(-2,8)+tr/2} {vdd} {rk(-2,8)+T/2-tr/2} {vdd} {rk(-2,8)+T/2+tr/2} 0
+ {rk(-1,8)-tr/2} 0 {rk(-1,8)+tr/2} {vdd} {rk(-1,8)+T/2-tr/2} {vdd} {rk(-1,8)+T/2+tr/2} 0
+ {rk(0,8)-tr/2} 0 {rk(0,8)+tr/2} {vdd} {rk(0,8)+T/2-tr/2} {vdd} {rk(0,8)+T/2+tr/2} 0
+ {rk(1,8)-tr/2} 0 {rk(1,8)+tr/2} {vdd} {rk(1,8)+T/2-tr/2} {vdd} {rk(1,8)+T/2+tr/2} 0
+ {rk(2,8)-tr/2} 0 {rk(2,8)+tr/2} {vdd} {rk(2,8)+T/2-tr/2} {vdd} {rk(2,8)+T/2+tr/2} 0)
* ---- retime: shifted reference, reset, request and data as the logic drives them ----
Vref ref 0 PWL(0 {vdd} {0.6n-tr/2} {vdd} {0.6n+tr/2} 0
+ {rr(-2)-tr/2} 0 {rr(-2)+tr/2} {vdd} {rr(-2)+T/2-tr/2} {vdd} {rr(-2)+T/2+tr/2} 0
+ {rr(-1)-tr/2} 0 {rr(-1)+tr/2} {vdd} {rr(-1)+T/2-tr/2} {vdd} {rr(-1)+T/2+tr/2} 0
+ {rr(0)-tr/2} 0 {rr(0)+tr/2} {vdd} {rr(0)+T/2-tr/2} {vdd} {rr(0)+T/2+tr/2} 0
+ {rr(1)-tr/2} 0 {rr(1)+tr/2} {vdd} {rr(1)+T/2-tr/2} {vdd} {rr(1)+T/2+tr/2} 0
+ {rr(2)-tr/2} 0 {rr(2)+tr/2} {vdd} {rr(2)+T/2-tr/2} {vdd} {rr(2)+T/2+tr/2} 0
+ {rr(3)-tr/2} 0 {rr(3)+tr/2} {vdd} {rr(3)+T/2-tr/2} {vdd} {rr(3)+T/2+tr/2} 0)
Vrn rn 0 PWL(0 0 0.2n 0 {0.2n+tr} {vdd})
Vreq req 0 PWL(0 0 0.3n 0 {0.3n+tr} {vdd} {t0-2*T+3n} {vdd} {t0-2*T+3n+tr} 0
+ {t0-T+1.5n} 0 {t0-T+1.5n+tr} {vdd} {t0-T+21.5n} {vdd} {t0-T+21.5n+tr} 0)
* band b0..b3: 12 -> nb
Vd0 d0 0 PWL(0 0 {tdat} 0 {tdat+tr} {vdd*nbit(0)})
Vd1 d1 0 PWL(0 0 {tdat} 0 {tdat+tr} {vdd*nbit(1)})
Vd2 d2 0 PWL(0 {vdd} {tdat} {vdd} {tdat+tr} {vdd*nbit(2)})
Vd3 d3 0 PWL(0 {vdd} {tdat} {vdd} {tdat+tr} {vdd*nbit(3)})
* sel s5..s8: 8 -> nn
Vd4 d4 0 PWL(0 0 {tdat} 0 {tdat+tr} {vdd*(nn==5)})
Vd5 d5 0 PWL(0 0 {tdat} 0 {tdat+tr} {vdd*(nn==6)})
Vd6 d6 0 PWL(0 0 {tdat} 0 {tdat+tr} {vdd*(nn==7)})
Vd7 d7 0 PWL(0 {vdd} {tdat} {vdd} {tdat+tr} {vdd*(nn==8)})
* en e1..e8: all -> 1..nn
Vd8 d8 0 {vdd}
Vd9 d9 0 {vdd}
Vd10 d10 0 {vdd}
Vd11 d11 0 {vdd}
Vd12 d12 0 {vdd}
Vd13 d13 0 PWL(0 {vdd} {tdat} {vdd} {tdat+tr} {vdd*(nn>=6)})
Vd14 d14 0 PWL(0 {vdd} {tdat} {vdd} {tdat+tr} {vdd*(nn>=7)})
Vd15 d15 0 PWL(0 {vdd} {tdat} {vdd} {tdat+tr} {vdd*(nn>=8)})
Xrt ref t4 req rn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 blank vdd 0 retime
* estimated loads of the band, sel and blank outputs (see the header)
Cq0 q0 0 40f
Cq1 q1 0 40f
Cq2 q2 0 40f
Cq3 q3 0 40f
Cq4 q4 0 15f
Cq5 q5 0 15f
Cq6 q6 0 15f
Cq7 q7 0 15f
Cbl blank 0 3f

* ---- enables: the retime's q8..q15 through 1 ohm (nofix = 0), or the pre-fix ideal ones (nofix = 1) ----
.param ron={nofix ? 1e12 : 1} roff={nofix ? 1 : 1e12}
Vnhi nhi 0 {vdd}
Vne6 ne6 0 PWL(0 {vdd} {tabs-tr/2} {vdd} {tabs+tr/2} {vdd*(nn>=6)})
Vne7 ne7 0 PWL(0 {vdd} {tabs-tr/2} {vdd} {tabs+tr/2} {vdd*(nn>=7)})
Vne8 ne8 0 PWL(0 {vdd} {tabs-tr/2} {vdd} {tabs+tr/2} {vdd*(nn>=8)})
Rs1 q8 ce1 {ron}
Rs2 q9 ce2 {ron}
Rs3 q10 ce3 {ron}
Rs4 q11 ce4 {ron}
Rs5 q12 ce5 {ron}
Rs6 q13 ce6 {ron}
Rs7 q14 ce7 {ron}
Rs8 q15 ce8 {ron}
Rn1 nhi ce1 {roff}
Rn2 nhi ce2 {roff}
Rn3 nhi ce3 {roff}
Rn4 nhi ce4 {roff}
Rn5 nhi ce5 {roff}
Rn6 ne6 ce6 {roff}
Rn7 ne7 ce7 {roff}
Rn8 ne8 ce8 {roff}

* ---- the combiner under test and the output buffer into the clock-tree root ----
Xc t1 t2 t3 t4 t5 t6 t7 t8 ce1 ce2 ce3 ce4 ce5 ce6 ce7 ce8 cout vdd 0 combiner
Xb cout out vdd 0 outbuf
Cout out 0 100f

* the toggle flop has no reset (either power-up state is allowed); start it low
.ic v(xc.y)=0
* bypass: devices whose terminal voltages did not move keep their last evaluation; it cuts the run time by a
* fifth, and moved every figure by at most 0.05 ps against a run without it (tt, t_a = 100 and 450 ps)
.options method=trap bypass=1

.control
set noaskquit
save v(vdd) v(pt0) v(pT) v(pd0) v(pnf) v(phm) v(t1) v(q1) v(q2) v(q7) v(q8) v(q15) v(out) v(xc.p)
* values that outlive a run live in the const plot (each run makes a new plot); scalars used in commands are
* copied into variables
setplot const
let bad = 0
let drt = 0
let m25h = 1e3
let m25p = 1
let m35h = 1e3
let m35p = 1
let eerr = 0
let aerr = 0
let en1m = 1
let t0 = 0
let tp = 0
let vh = 0
let d0 = 0
let nf = 0
let hm = 0
op
let const.t0 = v(pt0)*1e-9
let const.tp = v(pT)*1e-9
let const.vh = v(vdd)/2
let const.d0 = v(pd0)*1e-9
let const.nf = v(pnf)
let const.hm = v(phm)*1e-12
destroy
setplot const
set t0s = "$&t0"
set vh = "$&vh"
set hms = "$&hm"
let x = t0 - 2*tp + 1.5e-9
set tcal = "$&x"
let x = t0 - 2*tp - 0.5e-9
set tlsrch = "$&x"
let x = t0 - tp/2
set tsrch = "$&x"
let x = t0 + 3*tp + 0.8e-9
set tstop = "$&x"
set tag = ""
if nf > 0.5
  set tag = nofix_
end

* ---- D_rt: retime ref rising to a band bit rising, from the old-state load on ref rise j = -2 (sh = 0):
* band 8 -> 12 raises b2 (q2); the switch raises b1 (q1), the same driver and load ----
alterparam nn=5
alterparam sh=0
reset
tran $hms $tcal 0 $hms
let m = -1
meas tran m when v(q2)=$vh rise=1 td=$tlsrch > /dev/null
if m < 0
  echo Error: calibration run, band bit b2 (q2) does not rise at the old-state load
  quit 1
end
let const.drt = m - (const.t0 - 2*const.tp)
destroy
setplot const
let x = drt*1e12
echo {$tag}d_rt_ps = $&x
let x = d0*1e12
echo {$tag}d0_ps = $&x

* ---- the sweep: N 8 -> 5 (4 -> 2.5) and N 8 -> 7 (4 -> 3.5), t_a from 100 to 500 ps ----
* t_a lists (ps): both ends, DR-2's bound (333) and case (450), and each worst point of the eight-point sweep
* of the clean-clone sign-off run of commit 3cb28c1 (see the header)
set ta25 = ( 100 250 300 333 450 500 )
set ta35 = ( 100 250 500 )
foreach nn 5 7
  alterparam nn=$nn
  if $nn = 5
    set pre = {$tag}sw25
    set talist = ( $ta25 )
  else
    set pre = {$tag}sw35
    set talist = ( $ta35 )
  end
  foreach ta $talist
    setplot const
    let x = $ta*1e-12
    set tas = "$&x"
    let x = $ta*1e-12 - drt
    set shs = "$&x"
    alterparam ta=$tas
    alterparam sh=$shs
    reset
    tran $hms $tstop 0 $hms
    let tn = 2*const.tp/$nn
    * apply instant = band bit b1 (q1) rising; sel s8 (q7) and en1 (q8) falling; each moves once, at the
    * capture on t0 (searched from t0 - T/2: with sh < 0 they may move just before t0); tap 1's first rise
    * after t0; bank B = en8 (q15) falling
    let m = -1
    meas tran m when v(q1)=$vh rise=1 td=$tsrch > /dev/null
    let s8f = -1
    meas tran s8f when v(q7)=$vh fall=1 td=$tsrch > /dev/null
    let e1f = -1
    meas tran e1f when v(q8)=$vh fall=1 td=$tsrch > /dev/null
    let t1r = -1
    meas tran t1r when v(t1)=$vh rise=1 td=$t0s > /dev/null
    let bkb = -1
    meas tran bkb when v(q15)=$vh fall=1 td=$t0s > /dev/null
    if m < 0 or s8f < 0 or e1f < 0 or t1r < 0 or bkb < 0
      echo Error: {$pre}_ta$ta: a retime output or tap 1 does not move after t0
      let const.bad = const.bad + 1
    end
    let x = (m - const.t0)*1e12
    echo {$pre}_ta{$ta}_apply_ps = $&x
    if abs(x - $ta) > const.aerr
      let const.aerr = abs(x - $ta)
    end
    let x = (s8f - const.t0)*1e12
    echo {$pre}_ta{$ta}_sel_ps = $&x
    let x = (e1f - const.t0)*1e12
    echo {$pre}_ta{$ta}_en1_fall_ps = $&x
    if t1r - e1f < const.en1m
      let const.en1m = t1r - e1f
    end
    let x = (bkb - const.t0)*1e12
    echo {$pre}_ta{$ta}_bankb_ps = $&x
    * expected output edges after t0
    let nexp = 3*$nn
    if const.nf > 0.5
      let nexp = 3*$nn + 1
    end
    * the last crossing and the last pulse bound the loops, so no measure runs past them
    let clast = -1
    meas tran clast when v(out)=$vh cross=LAST td=$t0s > /dev/null
    let plast = -1
    meas tran plast when v(xc.p)=$vh rise=LAST td=$t0s > /dev/null
    if clast < 0 or plast < 0
      echo Error: {$pre}_ta{$ta}: no output edge or no detector pulse after t0
      let const.bad = const.bad + 1
    end
    * output half-periods between consecutive crossings after t0
    let k = 1
    let cprev = 0
    let minh = 1
    let first = -1
    let ncr = 0
    while k <= 80
      if clast < 0
        break
      end
      let c = -1
      meas tran c when v(out)=$vh cross=$&k td=$t0s > /dev/null
      if c < 0
        echo Error: {$pre}_ta{$ta}: output crossing $&k missing
        let const.bad = const.bad + 1
        break
      end
      if k = 2
        let first = c - cprev
      end
      if k > 1
        if c - cprev < minh
          let minh = c - cprev
        end
      end
      let cprev = c
      let ncr = k
      let k = k + 1
      if c >= clast
        break
      end
    end
    * detector pulses at p rising after t0
    let j = 1
    let minp = 1
    let p1 = -1
    let np = 0
    while j <= 80
      if plast < 0
        break
      end
      let pr = -1
      meas tran pr when v(xc.p)=$vh rise=$&j td=$t0s > /dev/null
      if pr < 0
        echo Error: {$pre}_ta{$ta}: pulse $&j at p missing
        let const.bad = const.bad + 1
        break
      end
      let pf = -1
      meas tran pf when v(xc.p)=$vh fall=1 td=$&pr > /dev/null
      if pf < 0
        echo Error: {$pre}_ta{$ta}: pulse $&j at p does not end
        let const.bad = const.bad + 1
        break
      end
      if j = 1
        let p1 = pf - pr
      end
      if pf - pr < minp
        let minp = pf - pr
      end
      let np = j
      let j = j + 1
      if pr >= plast
        break
      end
    end
    if ncr < 2
      echo Error: {$pre}_ta{$ta}: fewer than two output edges after t0
      let const.bad = const.bad + 1
    end
    let x = 100*first/tn
    echo {$pre}_ta{$ta}_first_half_pct = $&x
    let x = p1*1e12
    echo {$pre}_ta{$ta}_tap8_pulse_ps = $&x
    let mh = 100*minh/tn
    echo {$pre}_ta{$ta}_half_pct = $&mh
    let x = minp*1e12
    echo {$pre}_ta{$ta}_pulse_ps = $&x
    let ee = ncr - nexp
    echo {$pre}_ta{$ta}_edges_err = $&ee
    if np <> ncr
      echo note: {$pre}_ta{$ta} detector pulses $&np, output edges $&ncr
    end
    if abs(ee) > const.eerr
      let const.eerr = abs(ee)
    end
    if $nn = 5
      if mh < const.m25h
        let const.m25h = mh
      end
      if minp < const.m25p
        let const.m25p = minp
      end
    else
      if mh < const.m35h
        let const.m35h = mh
      end
      if minp < const.m35p
        let const.m35p = minp
      end
    end
    destroy
  end
end

setplot const
echo {$tag}min_half_pct = $&m25h
let x = m25p*1e12
echo {$tag}min_tpl_pulse_ps = $&x
echo {$tag}min_half_pct_35 = $&m35h
let x = m35p*1e12
echo {$tag}min_tpl_pulse_ps_35 = $&x
echo {$tag}edges_err_max = $&eerr
echo {$tag}apply_err_ps = $&aerr
let x = en1m*1e12
echo {$tag}en1_margin_ps = $&x
echo failed_measures = $&bad
if bad > 0
  quit 1
end
quit 0
.endc
.end
