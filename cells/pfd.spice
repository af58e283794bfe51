* pfd: tristate phase-frequency detector on the rising edges of refd and fb, with a delay in its reset.
* Two D = 1 flops of the true-single-phase kind (a dynamic node n1 precharged while the clock is low,
* a clocked output stage qb): up is set by refd, dn by fb; when both are set, NAND(qu, qd) and the
* reset NAND clear both. The five-gate reset loop is the reset delay: at lock each output carries a
* reset pulse of 151 ps (tt; 201 ss, 119 ff), long enough to switch the reshaper and the pump fully,
* so there is no dead zone. blank high holds both flops cleared and releases them cleared: blank's fall
* (rst then falls) is the PFD's restart after a factor change, timed by the retime (cells/retime.spice
* header: after the last stale fb edge, before the next refd; design review RL-3; benches/restart.sp).
* upper forces up = 1, dn = 0; lower forces dn = 1, up = 0 (NAND gates after the flops).
* Both halves are identical, device for device: refd-to-up and fb-to-dn differ by 0.6 ps.
* Sizes from the minimum inverter of doc/tables.md (Wn 0.42, Wp 1, L 0.15: 22 to 24 ps fo1, 70 ps
* fo4); figures measured with benches/unit/pfd.sp.
.subckt pfd refd fb upper lower blank up dn vdd vss
* ---- up flop, clocked by refd ----
* n1u precharges high while refd is low (two series pfets: 2x minimum pfet, 2.5 ns to precharge is ample)
XMu1 au rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMu2 n1u refd au vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* reset pull-down of n1u: 2x minimum nfet, one gate delay of the reset path (~20 ps into 3 fF)
XMu3 n1u rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* output stage: qbu falls on refd rising while n1u is high (series nfets 2x minimum: clock-to-q ~35 ps);
* qbu rises through XMu4 when n1u is cleared (the reset; pfet 3x minimum into ~5 fF: ~25 ps)
XMu4 qbu n1u vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMu5 qbu refd bu vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMu6 bu n1u vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* qu = not qbu, minimum inverter x2 (drives the reset NAND and the output gate, ~5 fF)
XMu7 qu qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMu8 qu qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
* half keeper: while refd is low and n1u precharged, nothing else drives qbu, so at DC it sat where leakage
* put it (the loop's operating point needed true gmin stepping, design review RL-7). Two minimum pfets in
* series, one gated by qu (on while qbu is high), one by refd (off once refd rises, so the keeper barely
* fights the pull-down when the flop sets): qbu high is then the only DC state with refd low. Measured
* (benches/unit/pfd.sp, tt): refd-to-up 118 ps against 111 without; with an ungated W 0.42 L 1 keeper, 3 fF
* more on qu, it was 127 ps. Input capacitance of refd 2.16 fF against 1.71.
XMu9 qbu qu ku vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMu10 ku refd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* ---- dn flop, clocked by fb: the same devices ----
XMd1 ad rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMd2 n1d fb ad vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMd3 n1d rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd4 qbd n1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMd5 qbd fb bd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd6 bd n1d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd7 qd qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd8 qd qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd9 qbd qd kd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMd10 kd fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* ---- reset path: rst = (qu AND qd) OR blank ----
* x = NAND(qu, qd): series nfets 2x minimum so its fall equals a minimum inverter's (~22 ps);
* no added delay stages: the five-gate loop alone gives the reset pulse
XMr1 x qu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMr2 x qd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMr3 x qu xm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMr4 xm qd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* blankb = not blank (minimum inverter)
XMr9 blankb blank vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMr10 blankb blank vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* rst = NAND(x, blankb): pfets 3x so rst rises in ~30 ps into the four reset gates (~6 fF)
XMr11 rst x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMr12 rst blankb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMr13 rst x rm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMr14 rm blankb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* ---- force gates: up = upper OR (qu AND NOT lower), dn = lower OR (qd AND NOT upper) ----
* upperb, lowerb: minimum inverters (static inputs, they change once per factor change)
XMf1 upperb upper vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMf2 upperb upper vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf3 lowerb lower vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMf4 lowerb lower vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* tu = NAND(qu, lowerb); up = NAND(tu, upperb): 2x nfets in series, minimum pfets
XMf5 tu qu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf6 tu lowerb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf7 tu qu tum vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf8 tum lowerb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* up drives the reshaper's input inverter (~3 fF): pfets 1.5x
XMf9 up tu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf10 up upperb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf11 up tu upm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf12 upm upperb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* td = NAND(qd, upperb); dn = NAND(td, lowerb): the same devices as the up side
XMf13 td qd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf14 td upperb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf15 td qd tdm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf16 tdm upperb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf17 dn td vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf18 dn lowerb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf19 dn td dnm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf20 dnm lowerb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
.ends pfd
