* vcdl: the delay line: lbias, cell 0 (driven by in = ref), dcell 1..8 (taps t1..t8), load cell 9 on t8, the feedback mux (t5..t8 -> fb) and the dummy mux (cell 0's output c0 on all four inputs -> refd).
* Every cell output (c0, t1..t8) carries the same load: the next cell's input, one combiner input, two flop
* clock inputs and four mux data inputs, plus an estimated wire. What is outside vcdl on a tap (combiner on
* t1..t8; lockdet clocks on t2 t3 t4 t6, retime on t4) is counted; the rest is added here as dummy gate pairs
* (kit devices, source and drain on their own rail): so c0 -> refd and t_N -> fb are equal paths into equal
* loads (DR-7), and every stage drives the same load (DR-8).
* Dummy gate pairs, sized like what they stand for:
*   combiner input (combiner.spice, t1 of k1: inverter 0.42/0.64 plus 0.84 n, 0.42 p): n 1.26 / p 1.06;
*   flop clock (dff.spice: one minimum inverter, 1.3 fF in its bench): n 0.42 / p 0.42;
*   mux data input (fbmux.spice: n 0.84 / p 1.68, 2.8 fF): n 0.84 / p 1.68.
* Tap wire to the combiner and lockdet: 10 fF each, refd and fb to the pfd: 5 fF each (estimated wire load;
* they come out once the line is drawn).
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
* c0: dummy mux inside (4 inputs); adds combiner and two flops
XDcc0n vss c0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XDcc0p vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.06
XDfc00n vss c0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDfc00p vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDfc01n vss c0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDfc01p vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* estimated wire load
Cwc0 c0 vss 10f
* t1: combiner outside; adds two flops and four mux inputs
XDft10n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft10p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDft11n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft11p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDmt10n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt10p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt11n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt11p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt12n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt12p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt13n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt13p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt1 t1 vss 10f
* t2: combiner and lockdet outside; adds one flop and four mux inputs
XDft20n vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft20p vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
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
* t3: combiner and lockdet outside; adds one flop and four mux inputs
XDft30n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft30p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDmt30n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt30p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt31n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt31p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt32n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt32p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt33n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt33p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt3 t3 vss 10f
* t4: combiner, lockdet and retime outside; adds four mux inputs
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
* t5: combiner outside, fbmux inside; adds two flops and three mux inputs
XDft50n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft50p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDft51n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft51p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDmt50n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt50p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt51n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt51p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt52n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt52p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt5 t5 vss 10f
* t6: combiner and lockdet outside, fbmux inside; adds one flop and three mux inputs
XDft60n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft60p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDmt60n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt60p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt61n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt61p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt62n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt62p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt6 t6 vss 10f
* t7: combiner outside, fbmux inside; adds two flops and three mux inputs
XDft70n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft70p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDft71n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft71p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDmt70n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt70p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt71n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt71p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt72n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt72p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt7 t7 vss 10f
* t8: combiner outside, fbmux and cell 9 inside; adds two flops and three mux inputs
XDft80n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft80p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDft81n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDft81p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDmt80n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt80p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt81n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt81p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XDmt82n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XDmt82p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
* estimated wire load
Cwt8 t8 vss 10f
* estimated wire load
Cwfb fb vss 5f
* estimated wire load
Cwrefd refd vss 5f
.ends vcdl
