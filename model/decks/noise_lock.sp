Amrift jitter model, run alone: the line's delay at three control voltages (N = 8)
* Three equal lines (cells/vcdl.spice, sel = 8, the band of params.inc) with the taps' outside loads of the
* top assembly (a combiner input on t1..t8, lockdet and retime flop clocks on t2 t3 t4 t4 t6, pfd inputs on fb
* and refd), each at its own vctrl (v1 < v2 < v3), driven by the same ideal reference (60 ps edges, rising
* through VDD/2 at t0 + k T). model/jitter.py follows each edge through the line (c0 after the reference edge,
* then t1 after c0, ..., t8) and times the true delay t8 - c0 of the edge launched second, which at lock
* equals T (refd and fb carry cell 0 and the equal muxes). The waveforms go to lock.raw.
.include setup.inc
.include params.inc
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 PULSE(0 {vdd} {t0-30p} 60p 60p {T/2-60p} {T})
Vb0 b0 0 {vb0}
Vb1 b1 0 {vb1}
Vb2 b2 0 {vb2}
Vb3 b3 0 {vb3}
.subckt gpair a vdd vss wn=0.42 wp=0.42
XMn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends gpair
.subckt jline ref vctrl b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss
Ibl ibl vss 10u
XMpd icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
Xline ref vctrl ibl b0 b1 b2 b3 vss vss vss vdd t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
Xc1 t1 vdd vss gpair wn=1.26 wp=1.06
Xc2 t2 vdd vss gpair wn=1.26 wp=1.06
Xc3 t3 vdd vss gpair wn=1.26 wp=1.06
Xc4 t4 vdd vss gpair wn=1.26 wp=1.06
Xc5 t5 vdd vss gpair wn=1.26 wp=1.06
Xc6 t6 vdd vss gpair wn=1.26 wp=1.06
Xc7 t7 vdd vss gpair wn=1.26 wp=1.06
Xc8 t8 vdd vss gpair wn=1.26 wp=1.06
Xf2 t2 vdd vss gpair
Xf3 t3 vdd vss gpair
Xf4a t4 vdd vss gpair
Xf4b t4 vdd vss gpair
Xf6 t6 vdd vss gpair
Xpr refd vdd vss gpair wn=0.84 wp=1
Xpf fb vdd vss gpair wn=0.84 wp=1
Xpl fb vdd vss gpair wn=0.42 wp=1
.ends jline
Vc1 vc1 0 {v1}
Vc2 vc2 0 {v2}
Vc3 vc3 0 {v3}
Xl1 ref vc1 b0 b1 b2 b3 a1 a2 a3 a4 a5 a6 a7 a8 vdd vss jline
Xl2 ref vc2 b0 b1 b2 b3 b1_ b2_ b3_ b4_ b5_ b6_ b7_ b8_ vdd vss jline
Xl3 ref vc3 b0 b1 b2 b3 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss jline
.tran 1p {tstop} 0 {tmax}
.control
run
set filetype=binary
write lock.raw v(ref) v(xl1.xline.c0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8)
+ v(xl2.xline.c0) v(b1_) v(b2_) v(b3_) v(b4_) v(b5_) v(b6_) v(b7_) v(b8_)
+ v(xl3.xline.c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)
.endc
.end
