Amrift jitter model: impulse sensitivity of the receiver's and the combiner's edges to charge
* Receiver: three equal fixtures of refrx, each driven by the same ideal reference edge (60 ps, as the loop
* bench) and loaded as ref is in the top assembly (cell 0's input, swdet and retime flop clocks, 10 fF of
* wire; clkl 20 fF). The input runs at twice the reference rate (Tf = T/2; a kick 0.1 ns after the
* receiver's edge no longer moves it, tt). xr0 is never kicked; xr1 and xr2 get charge kicks at nodes of the receiver (kick.inc).
* Combiner: four equal fixtures of combiner + outbuf into 100 fF at factor 4 (every tap enabled), driven by
* the same eight ideal tap edges, T/8 apart from tap 1 to tap 8, high for T/2, with the line's tap edge time
* tr (params.inc, from the cell fixtures at this corner). xc0 is never kicked; xc1..xc3 get charge kicks at
* nodes of the path from a tap to clk_out (kick.inc). Every other tap makes a rising output edge; which ones
* depends on the toggle flop's state at the operating point (model/jitter.py reads it from xc0). An edge's
* shift is its time in a kicked fixture less its time in the unkicked one: the fixtures share the run's time
* steps, so the integration error cancels (doc/failures.d/noise.md). The waveforms go to outs.raw in the run's
* folder; the held-node noise decks take their bias points from xr0, xc0 and xo0.
.include setup.inc
.include params.inc
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrin rin 0 PULSE(0 {vdd} {t0-30p} 60p 60p {Tf/2-60p} {Tf})
.subckt gpair a vdd vss wn=0.42 wp=0.42
XMn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends gpair
* receiver fixture: refrx, ref loaded by cell 0's input (a gate pair of the same gate area as dcell's devices
* on its input, wnin and wpin at L 0.15) and the other ref loads
.subckt jrx in ref vdd vss
Xrx in ref clkl vdd vss refrx
Cwl clkl vss 20f
Xc0 ref vdd vss gpair wn={wnin} wp={wpin}
Xr1 ref vdd vss gpair
Xr2 ref vdd vss gpair
Cwr ref vss 10f
.ends jrx
Xr0 rin ref0 vdd vss jrx
Xr1 rin ref1 vdd vss jrx
Xr2 rin ref2 vdd vss jrx
* taps: rising through VDD/2 at t0 + k T + (m - 1) T/8, linear edges of tr (0 to 100 %)
Vt1 t1 0 PULSE(0 {vdd} {t0-tr/2} {tr} {tr} {T/2-tr} {T})
Vt2 t2 0 PULSE(0 {vdd} {t0+T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vt3 t3 0 PULSE(0 {vdd} {t0+2*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vt4 t4 0 PULSE(0 {vdd} {t0+3*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vt5 t5 0 PULSE(0 {vdd} {t0+4*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vt6 t6 0 PULSE(0 {vdd} {t0+5*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vt7 t7 0 PULSE(0 {vdd} {t0+6*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vt8 t8 0 PULSE(0 {vdd} {t0+7*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Xc0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd vdd vdd vdd vdd vdd cout0 vdd vss combiner
Xo0 cout0 ck0 vdd vss outbuf
C0 ck0 0 100f
Xc1 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd vdd vdd vdd vdd vdd cout1 vdd vss combiner
Xo1 cout1 ck1 vdd vss outbuf
C1 ck1 0 100f
Xc2 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd vdd vdd vdd vdd vdd cout2 vdd vss combiner
Xo2 cout2 ck2 vdd vss outbuf
C2 ck2 0 100f
Xc3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vdd vdd vdd vdd vdd vdd vdd cout3 vdd vss combiner
Xo3 cout3 ck3 vdd vss outbuf
C3 ck3 0 100f
.include kick.inc
* only the vectors written to outs.raw are kept
.save v(rin) v(ref0) v(ref1) v(ref2) v(ck0) v(ck1) v(ck2) v(ck3)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(xr0.xrx.a) v(xr0.clkl)
+ v(xc0.k1) v(xc0.k2) v(xc0.k3) v(xc0.k4) v(xc0.k5) v(xc0.k6) v(xc0.k7) v(xc0.k8)
+ v(xc0.a15) v(xc0.a37) v(xc0.a26) v(xc0.a48) v(xc0.bodd) v(xc0.bevn) v(xc0.p) v(xc0.pb) v(xc0.ck)
+ v(xc0.x) v(xc0.xb) v(xc0.xk) v(xc0.xd) v(xc0.y) v(xc0.yq) v(xc0.yk) v(cout0) v(xo0.mid)
.tran 1p {tstop} 0 {tmax}
.control
run
set filetype=binary
write outs.raw v(rin) v(ref0) v(ref1) v(ref2) v(ck0) v(ck1) v(ck2) v(ck3)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(xr0.xrx.a) v(xr0.clkl)
+ v(xc0.k1) v(xc0.k2) v(xc0.k3) v(xc0.k4) v(xc0.k5) v(xc0.k6) v(xc0.k7) v(xc0.k8)
+ v(xc0.a15) v(xc0.a37) v(xc0.a26) v(xc0.a48) v(xc0.bodd) v(xc0.bevn) v(xc0.p) v(xc0.pb) v(xc0.ck)
+ v(xc0.x) v(xc0.xb) v(xc0.xk) v(xc0.xd) v(xc0.y) v(xc0.yq) v(xc0.yk) v(cout0) v(xo0.mid)
.endc
.end
