* lockdet: three-state lock detector (reference thesis, section 3.2.3): line taps sample ref; upper = delay too long (pump up), lower = too short (pump down), neither = active.
* Dff sample ref on t2, t3, t4, t6 (each tap clocks one flop, always) and on t2 delayed by about 0.09 T
* (Q2d); sel picks the three that count:
*   N = 8, 7 (s8 or s7): A = Q2d, B = Q4, C = Q6;  N = 6, 5: A = Q2, B = Q3, C = Q4.
*   lower = A.B.C ; active = A.!C ; upper = neither (thesis: Active = (Q2' + Q6)', Lower = (Q2' + Q4' + Q6')').
* Q2d instead of Q2 for N = 8, 7: with Q2, A falls at a line delay d = (N/2)(D + dl) and C wraps to 0 at
* (N/6)(1 + D + dl) (duty D, sampling offset dl); for D + dl above 1/2 the second comes first and leaves
* lower and active pockets inside upper at a stage delay near T/4 (N = 7, duty 50 %: d = 1.78 to 1.83 T),
* a false lock. Sampling 0.06 to 0.13 T later moves A's fall below C's wrap for duty up to 55 %.
* fup forces upper (lower low), fdn forces lower (upper low); either presets the flops to the active
* pattern Q2 = Q2d = 1, Q3 = Q4 = Q6 = 0, so when the force ends the detector starts from active.
* Regions (bench benches/unit/lockdet.sp, ideal taps, tt, line delay d in T; lower below lo, upper above hi):
*   duty 45 / 50 / 55 %: N = 8 lo 0.62 / 0.69 / 0.75, hi 1.37; N = 7 lo 0.54 / 0.60 / 0.66, hi 1.20;
*   N = 6 lo 0.70 / 0.77 / 0.85, hi 1.42 / 1.54 / 1.54; N = 5 lo 0.58 / 0.65 / 0.71, hi 1.19 / 1.28 / 1.28;
*   upper holds up to a stage delay of 2.1 ns or more for every N (fine scan at N = 8, 7: no pocket at 1.0 to 1.45 ns).
* device figures: doc/tables.md (minimum inverter 0.42/1, fo1 22 ps, 1.8 fF input) and the dff bench.
.subckt lockdet ref t2 t3 t4 t6 s5 s6 s7 s8 fup fdn upper lower vdd vss
* ref buffer: the five flop d inputs are 20 fF (dff bench 4.1 fF each); ref itself sees one minimum inverter
XMr1n rb ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMr1p rb ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* fo4 from rb (doc/tables.md 70 ps): the sampled edge moves the region edges by 0.02 T at most, and by the same on every tap
XMr2n rd rb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMr2p rd rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
* sampling flops: q2, q2d preset to 1 (sn), q3 q4 q6 reset (rn) by frcb while a force lasts
X2 rd t2 vdd frcb q2 q2b vdd vss dff
X2d rd t2d vdd frcb q2d q2db vdd vss dff
X3 rd t3 frcb vdd q3 q3b vdd vss dff
X4 rd t4 frcb vdd q4 q4b vdd vss dff
X6 rd t6 frcb vdd q6 q6b vdd vss dff
* t2d = t2 delayed: minimum inverter on t2 (1.8 fF, like a flop clock), two at L 0.65 (about 170 ps each),
* minimum inverter into the flop: 450 ps tt, 593 ss, 342 ff (rising, chain bench), 0.07 to 0.12 T
XMd1n d1 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMd1p d1 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.65 W=0.42 nf=1
XMd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=1 nf=1
XMd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.65 W=0.42 nf=1
XMd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=1 nf=1
XMd4n t2d d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMd4p t2d d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* frcb = NOR(fup, fdn): drives 5 flops' set/reset (10 NAND inputs, about 10 fF); pfets 2x for the series pair
XMf1n frcb fup vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf2n frcb fdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf1p fx fup vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMf2p frcb fdn fx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
* m = s7 + s8 (N = 8 or 7), mb its complement: static, they move once per factor change; minimum
XMm1n mb s7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm2n mb s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm1p mx s7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMm2p mb s8 mx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMm3n m mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm3p m mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* ab = not A = AOI22(q2d.m, q2.mb), a = not ab: minimum, settled long before the next tap edge
XMa1n ab q2d ax1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa2n ax1 m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa3n ab q2 ax2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa4n ax2 mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa1p ay q2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa2p ay m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa3p ab q2 ay vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa4p ab mb ay vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa5n a ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa5p a ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* bb = not B = AOI22(q4.m, q3.mb): minimum, its output is settled long before it is used (next tap edge)
XMb1n bb q4 bx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb2n bx1 m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb3n bb q3 bx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb4n bx2 mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb1p by q4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMb2p by m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMb3p bb q3 by vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMb4p bb mb by vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* cb = not C = AOI22(q6.m, q4.mb): as bb
XMc1n cb q6 cx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMc2n cx1 m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMc3n cb q4 cx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMc4n cx2 mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMc1p cy q6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMc2p cy m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMc3p cb q4 cy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMc4p cb mb cy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* lr = A.B.C = NOR3(ab, bb, cb): minimum nfets, 3-high pfet stack at 3 x 0.42 x 2.4
XMl1n lr ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMl2n lr bb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMl3n lr cb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMl1p lx1 ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMl2p lx2 bb lx1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMl3p lr cb lx2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
* ur = not(A.!C + lr) = AOI21(a, cb, lr): the raw upper; minimum
XMu1n ur a ux vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMu2n ux cb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMu3n ur lr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMu1p uy a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMu2p uy cb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMu3p ur lr uy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* outputs: upper = !fdn.(fup + ur) = NOR(fdn, NOR(fup, ur)); lower = !fup.(fdn + lr) = NOR(fup, NOR(fdn, lr)).
* A force reaches the opposite output in one gate and its own in two, so upper and lower never overlap.
* nu1 = NOR(fup, ur), nl1 = NOR(fdn, lr): minimum nfets, pfets 2x for the series pair
XMo1n nu1 fup vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo2n nu1 ur vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo1p nu2 fup vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMo2p nu1 ur nu2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMw1n nl1 fdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMw2n nl1 lr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMw1p nl2 fdn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMw2p nl1 lr nl2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* upper = NOR(fdn, nu1) and lower = NOR(fup, nl1) drive the pfd's upper and lower inputs (a few fF):
* nfets 0.42, series pfets 2 (about a minimum inverter, fo1 to fo2: 22 to 35 ps)
XMo3n upper fdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo4n upper nu1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo3p nu3 fdn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMo4p upper nu1 nu3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMw3n lower fup vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMw4n lower nl1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMw3p nl3 fup vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMw4p lower nl1 nl3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends lockdet
