Amrift jitter model: impulse sensitivity of a line cell's rising output edge to charge at its nodes
* Eight equal fixtures of one delay cell (dcell) side by side, each driven by the same ideal input edge and
* loaded as a tap of the line is (the next cell's input, a combiner input, two flop clocks, four mux inputs,
* 10 fF of wire: cells/vcdl.spice); the next cell's input is a gate pair of the same gate area as dcell's
* devices on its input (wnin, wpin at L 0.15: model/jitter.py sums them from the netlist). vn and vp are held
* at the line's values at the lock point (params.inc, from the bias deck's operating point). xk0 is never
* kicked; xk1..xk7 get small charge kicks (kick.inc, written by model/jitter.py: 10 ps triangles at the cell's
* nodes, a node and an instant for each fixture and period). A cell's output edge shift is its time in the
* kicked fixture less its time in xk0 at the same edge: the fixtures share the run's time steps, so the
* integration error cancels, and with an ideal input no shift comes in from upstream kicks
* (doc/failures.d/noise.md). The shift over the charge is the impulse sensitivity (Amrift architecture, Loop
* equations: random jitter). Only the rising output edge is timed: the combiner toggles and the PFD compares
* on rising taps. The input runs at twice the reference rate (Tf = T/2), so each period gives two samples: the
* leg node x forgets a kick with a time constant of about 0.25 ns (its kernel is under 1 % of its peak 1.1 ns
* ahead of the edge, tt). Run without kick.inc sources, the deck gives each node's edge and the bias points of
* noise_cell.sp.
.include setup.inc
.include params.inc
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
* input: a tap-like edge (linear, 0 to 100 % in tr), rising through VDD/2 at t0 + k Tf, half a period high
Vin in 0 PULSE(0 {vdd} {t0-tr/2} {tr} {tr} {Tf/2-tr} {Tf})
Vvn vn 0 {vn}
Vvp vp 0 {vp}
Vb0 b0 0 {vb0}
Vb1 b1 0 {vb1}
Vb2 b2 0 {vb2}
Vb3 b3 0 {vb3}
* a flop clock input, a combiner input or a mux data input: an inverter's gate pair
.subckt gpair a vdd vss wn=0.42 wp=0.42
XMn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends gpair
* one fixture: the cell under test and a tap's load
.subckt jcell in out vn vp b0 b1 b2 b3 vdd vss
Xc in out vn vp b0 b1 b2 b3 vdd vss dcell
Xn out vdd vss gpair wn={wnin} wp={wpin}
Xg1 out vdd vss gpair wn=1.26 wp=1.06
Xg2 out vdd vss gpair
Xg3 out vdd vss gpair
Xg4 out vdd vss gpair wn=0.84 wp=1.68
Xg5 out vdd vss gpair wn=0.84 wp=1.68
Xg6 out vdd vss gpair wn=0.84 wp=1.68
Xg7 out vdd vss gpair wn=0.84 wp=1.68
Cw out vss 10f
.ends jcell
Xk0 in q0 vn vp b0 b1 b2 b3 vdd vss jcell
Xk1 in q1 vn vp b0 b1 b2 b3 vdd vss jcell
Xk2 in q2 vn vp b0 b1 b2 b3 vdd vss jcell
Xk3 in q3 vn vp b0 b1 b2 b3 vdd vss jcell
Xk4 in q4 vn vp b0 b1 b2 b3 vdd vss jcell
Xk5 in q5 vn vp b0 b1 b2 b3 vdd vss jcell
Xk6 in q6 vn vp b0 b1 b2 b3 vdd vss jcell
Xk7 in q7 vn vp b0 b1 b2 b3 vdd vss jcell
.include kick.inc
.tran 1p {tstop} 0 {tmax}
* ctl.inc (written by model/jitter.py): run, then write cells.raw with the input, the eight outputs and
* every node of xk0's cell
.include ctl.inc
.end
