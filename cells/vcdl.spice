* vcdl: the delay line: lbias, cell 0 (driven by in = ref), dcell 1..8 (taps t1..t8), load cell 9 on t8, the feedback mux (t5..t8 -> fb) and the dummy mux (cell 0's output c0 on all four inputs -> refd).
* Equal loads (DR-7, DR-8): every cell output (c0, t1..t8) carries one set, made of real copies of what reads it:
*   the next cell's input (cell 9 on t8), one combiner tap input, four fbmux data inputs, one dff clock pin,
*   one minimum inverter input (n 0.42 / p 1) and an estimated wire of 10 fF.
* What sits outside vcdl (cells/amrift.spice) is counted, the rest is added here:
*   tap | outside                                        | inside
*   c0  | -                                              | cell 1, dummy mux (4), combiner copy, dff, inverter
*   t1  | combiner                                       | cell 2, 4 mux inputs, dff, inverter
*   t2  | combiner, lockdet flop X2, lockdet t2d inverter | cell 3, 4 mux inputs
*   t3  | combiner, lockdet flop X3                      | cell 4, 4 mux inputs, inverter
*   t4  | combiner, lockdet flop X4, retime t4n inverter | cell 5, 4 mux inputs
*   t5  | combiner                                       | cell 6, fbmux i5 + 3 mux inputs, dff, inverter
*   t6  | combiner, lockdet flop X6                      | cell 7, fbmux i6 + 3 mux inputs, inverter
*   t7  | combiner                                       | cell 8, fbmux i7 + 3 mux inputs, dff, inverter
*   t8  | combiner                                       | cell 9, fbmux i8 + 3 mux inputs, dff, inverter
*   refd| pfd refd pin, lockdet's ref inverter (n 0.42 / p 1) | dummy mux output, 5 fF wire
*   fb  | pfd fb pin, the top assembly's copy of that inverter | feedback mux output, 5 fF wire
* So c0 -> refd and t_N -> fb are equal paths into equal loads, and every stage drives the same load.
* The copies: a dff clock pin is a whole dff (cells/dff.spice: its clock inverter and four transmission
* gates, whose gate capacitance hangs on their channel's state, so a gate pair of n 1.68 / p 1.68 is ~0.6 fF
* heavier), d low, rn and sn high, q and qb open; the inverter is a minimum inverter with its output open
* (its Miller charge as the one it stands for); an fbmux data input that is not selected is exactly a gate
* pair n 0.84 / p 1.68 with source and drain on their rails (fbmux.spice holds its inner nodes there); the
* combiner input on c0 is a copy of one transition detector (inverter and NAND3 input devices with its
* three-inverter chain), enable low.
* Decks that include this file include cells/dff.spice too.
* Ports: in (ref), vctrl, ibl (10 uA sink from bias), b0..b3, s5..s8, t1..t8, fb, refd, icp, vdd vss.
.subckt vcdl in vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss
Xlb vctrl ibl vn vp icp vdd vss lbias
* cell 0 makes the reference edge the line and the dummy mux see (a dcell output, like every tap)
X0 in c0 vn vp b0 b1 b2 b3 vdd vss dcell
X1 c0 t1 vn vp b0 b1 b2 b3 vdd vss dcell
X2 t1 t2 vn vp b0 b1 b2 b3 vdd vss dcell
X3 t2 t3 vn vp b0 b1 b2 b3 vdd vss dcell
X4 t3 t4 vn vp b0 b1 b2 b3 vdd vss dcell
X5 t4 t5 vn vp b0 b1 b2 b3 vdd vss dcell
X6 t5 t6 vn vp b0 b1 b2 b3 vdd vss dcell
X7 t6 t7 vn vp b0 b1 b2 b3 vdd vss dcell
X8 t7 t8 vn vp b0 b1 b2 b3 vdd vss dcell
* load cell 9: t8 sees a cell input like every other tap; its output c9 is left open
X9 t8 c9 vn vp b0 b1 b2 b3 vdd vss dcell
* feedback mux and its dummy: equal cells, equal selects
Xmux t5 t6 t7 t8 s5 s6 s7 s8 fb vdd vss fbmux
Xdum c0 c0 c0 c0 s5 s6 s7 s8 refd vdd vss fbmux
* ---- c0: combiner input, a copy of one transition detector (combiner.spice, tap 1), enable low ----
XDkc0i1n dc0a c0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XDkc0i1p dc0a c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XDkc0i2n dc0b dc0a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XDkc0i2p dc0b dc0a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XDkc0i3n dc0c dc0b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XDkc0i3p dc0c dc0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XDkc0n1 kc0 c0 kc0x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XDkc0n2 kc0x dc0c kc0y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XDkc0n3 kc0y vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XDkc0p1 kc0 c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XDkc0p2 kc0 dc0c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XDkc0p3 kc0 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* ---- c0: dummy mux inside (4 inputs), combiner copy above; adds a flop and an inverter ----
XDfc0 vss c0 vdd vdd dqc0 dqbc0 vdd vss dff
XDic0n dic0 c0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDic0p dic0 c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* estimated wire load
Cwc0 c0 vss 10f
* ---- t1: combiner outside; adds four mux inputs, a flop and an inverter ----
XDmt10n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt10p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt11n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt11p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt12n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt12p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt13n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt13p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDft1 vss t1 vdd vdd dqt1 dqbt1 vdd vss dff
XDit1n dit1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDit1p dit1 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* estimated wire load
Cwt1 t1 vss 10f
* ---- t2: combiner, lockdet's flop and t2d inverter outside; adds four mux inputs ----
XDmt20n vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt20p vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt21n vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt21p vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt22n vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt22p vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt23n vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt23p vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt2 t2 vss 10f
* ---- t3: combiner and lockdet's flop outside; adds four mux inputs and an inverter ----
XDmt30n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt30p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt31n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt31p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt32n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt32p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt33n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt33p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDit3n dit3 t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDit3p dit3 t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* estimated wire load
Cwt3 t3 vss 10f
* ---- t4: combiner, lockdet's flop and retime's t4n inverter outside; adds four mux inputs ----
XDmt40n vss t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt40p vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt41n vss t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt41p vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt42n vss t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt42p vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt43n vss t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt43p vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt4 t4 vss 10f
* ---- t5: combiner outside, fbmux inside; adds three mux inputs, a flop and an inverter ----
XDmt50n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt50p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt51n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt51p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt52n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt52p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDft5 vss t5 vdd vdd dqt5 dqbt5 vdd vss dff
XDit5n dit5 t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDit5p dit5 t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* estimated wire load
Cwt5 t5 vss 10f
* ---- t6: combiner and lockdet's flop outside, fbmux inside; adds three mux inputs and an inverter ----
XDmt60n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt60p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt61n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt61p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt62n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt62p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDit6n dit6 t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDit6p dit6 t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* estimated wire load
Cwt6 t6 vss 10f
* ---- t7: combiner outside, fbmux inside; adds three mux inputs, a flop and an inverter ----
XDmt70n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt70p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt71n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt71p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt72n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt72p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDft7 vss t7 vdd vdd dqt7 dqbt7 vdd vss dff
XDit7n dit7 t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDit7p dit7 t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* estimated wire load
Cwt7 t7 vss 10f
* ---- t8: combiner outside, fbmux and cell 9 inside; adds three mux inputs, a flop and an inverter ----
XDmt80n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt80p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt81n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt81p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt82n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt82p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDft8 vss t8 vdd vdd dqt8 dqbt8 vdd vss dff
XDit8n dit8 t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDit8p dit8 t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* estimated wire load
Cwt8 t8 vss 10f
* estimated wire load
Cwfb fb vss 5f
* estimated wire load
Cwrefd refd vss 5f
.ends vcdl
