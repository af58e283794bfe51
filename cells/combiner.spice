* combiner: pulse-toggle edge combiner; enabled rising-edge detectors on taps t1..t8, a three-level AND tree of their pulses, and a toggle flop whose output toggles once per pulse.
* After the reference thesis, section 3.7 (Fig. 3.19 to 3.21): a detector makes a short low pulse kK when tap K rises
* while eK is high; the tree ANDs the active-low pulses, pairing taps as the thesis does so that pulses of
* adjacent taps meet only at the last level: level 1 (1,5) (3,7) (2,6) (4,8), four taps apart; level 2 odd and
* even taps, two apart; level 3 all. The tree is written in De Morgan form, NAND (level 1, pulse active high),
* NOR (level 2, active low), NAND (level 3, active high, node p), so no inverters sit between levels.
* p clocks a static master-slave toggle flop (TPL); out = not y toggles on each rising edge of p.
* Timing: only the leading edge of a pulse sets an output edge, through tap -> k -> a -> b -> p -> y -> out.
* The two-input gates of the tree are split into two half-width stacks with the inputs in opposite order, so
* every tap sees the same gate: a plain stack put 10 to 20 ps between the tap paths (doc/failures.d/h5.md).
* No reset port: the flop powers up in either state (out high or low, undefined). It is harmless: the
* enables are held low until the first lock (retime rn: en = 0), so out rests at that level and the first
* enabled tap toggles it; the output's phase against the reference is not specified.
* Figures (benches/unit/combiner.sp, ideal taps, combiner + outbuf into 100 fF): pulse at p 166 ps tt,
* 223 ps ss, 117 ps ff (shortest); tap input 2.4 fF (enabled or not); 0.27 mW at factor 4, tt; tap to out
* 270 ps tt (outbuf adds 136 ps); output period within 1.2 ps of T/factor and duty 50 +- 0.15 % with outbuf, every corner.
* Device figures from doc/tables.md: gate 1.27 fF/um (n), 1.05 fF/um (p) at L 0.15; minimum inverter fo1 22 ps,
* fo4 70 ps.
.subckt combiner t1 t2 t3 t4 t5 t6 t7 t8 e1 e2 e3 e4 e5 e6 e7 e8 out vdd vss

* ---- transition detectors: kK = NAND3(tK, dKc, eK), dKc = tK delayed and inverted by three inverters ----
* Each tap drives two gates only (inverter i1 and the top nfet/pfet of the NAND3): 0.42x1.27 + 0.64x1.05 +
* 0.84x1.27 + 0.42x1.05 = 2.7 fF of gate, 2.4 fF measured (unit bench tap_cin_ff); equal for every tap.
* tap 1
* i1: minimum nfet, pfet 0.64 for a near-symmetric trip point; it sets half of the tap's load
XMk1i1n d1a t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk1i1p d1a t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
* i2, i3: L 0.25 (L 0.5 gave 342 ps at tt) sets the chain's delay, so the pulse at p is 166 ps tt, 223 ps ss
* (>= 180 ps for the switch windows, DR-2/DR-3), 117 ps ff (the flop toggles from 62 ps at ff, 102 ps at ss)
XMk1i2n d1b d1a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk1i2p d1b d1a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk1i3n d1c d1b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk1i3p d1c d1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
* NAND3 stack: the tap on top (nearest k1), so the stack below is already discharged when the tap rises and
* the leading edge needs one device only (tap to k1 fall 30 ps tt); 0.84 each for a 3-high stack into a
* level-1 input (2.0 fF); enable at the bottom, static
XMk1n1 k1 t1 k1x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk1n2 k1x d1c k1y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk1n3 k1y e1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
* pfets minimum: they only end the pulse (trailing edge, no timing), and keep the tap load small
XMk1p1 k1 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk1p2 k1 d1c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk1p3 k1 e1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* tap 2 (sizes as tap 1)
XMk2i1n d2a t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk2i1p d2a t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XMk2i2n d2b d2a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk2i2p d2b d2a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk2i3n d2c d2b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk2i3p d2c d2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk2n1 k2 t2 k2x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk2n2 k2x d2c k2y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk2n3 k2y e2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk2p1 k2 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk2p2 k2 d2c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk2p3 k2 e2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* tap 3 (sizes as tap 1)
XMk3i1n d3a t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk3i1p d3a t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XMk3i2n d3b d3a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk3i2p d3b d3a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk3i3n d3c d3b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk3i3p d3c d3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk3n1 k3 t3 k3x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk3n2 k3x d3c k3y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk3n3 k3y e3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk3p1 k3 t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk3p2 k3 d3c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk3p3 k3 e3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* tap 4 (sizes as tap 1)
XMk4i1n d4a t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk4i1p d4a t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XMk4i2n d4b d4a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk4i2p d4b d4a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk4i3n d4c d4b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk4i3p d4c d4b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk4n1 k4 t4 k4x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk4n2 k4x d4c k4y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk4n3 k4y e4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk4p1 k4 t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk4p2 k4 d4c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk4p3 k4 e4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* tap 5 (sizes as tap 1)
XMk5i1n d5a t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk5i1p d5a t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XMk5i2n d5b d5a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk5i2p d5b d5a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk5i3n d5c d5b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk5i3p d5c d5b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk5n1 k5 t5 k5x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk5n2 k5x d5c k5y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk5n3 k5y e5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk5p1 k5 t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk5p2 k5 d5c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk5p3 k5 e5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* tap 6 (sizes as tap 1)
XMk6i1n d6a t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk6i1p d6a t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XMk6i2n d6b d6a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk6i2p d6b d6a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk6i3n d6c d6b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk6i3p d6c d6b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk6n1 k6 t6 k6x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk6n2 k6x d6c k6y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk6n3 k6y e6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk6p1 k6 t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk6p2 k6 d6c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk6p3 k6 e6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* tap 7 (sizes as tap 1)
XMk7i1n d7a t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk7i1p d7a t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XMk7i2n d7b d7a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk7i2p d7b d7a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk7i3n d7c d7b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk7i3p d7c d7b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk7n1 k7 t7 k7x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk7n2 k7x d7c k7y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk7n3 k7y e7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk7p1 k7 t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk7p2 k7 d7c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk7p3 k7 e7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* tap 8 (sizes as tap 1)
XMk8i1n d8a t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk8i1p d8a t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1
XMk8i2n d8b d8a vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk8i2p d8b d8a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk8i3n d8c d8b vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1
XMk8i3p d8c d8b vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.64 nf=1
XMk8n1 k8 t8 k8x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk8n2 k8x d8c k8y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk8n3 k8y e8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk8p1 k8 t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk8p2 k8 d8c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMk8p3 k8 e8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1

* ---- level 1: aXY = NAND(kX, kY) = pulse of tap X or Y, active high ----
* The leading edge is a pfet pulling up (one device): 0.84 drives a level-2 input (2.8 fF) in about fo2.
* nfets split into two 0.42 stacks, kX-over-kY and kY-over-kX, so taps X and Y see the same gate.
XMa15n1 a15 k1 a15x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa15n2 a15x k5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa15n3 a15 k5 a15y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa15n4 a15y k1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa15p1 a15 k1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa15p2 a15 k5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* a37, a26, a48: as a15
XMa37n1 a37 k3 a37x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa37n2 a37x k7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa37n3 a37 k7 a37y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa37n4 a37y k3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa37p1 a37 k3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa37p2 a37 k7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa26n1 a26 k2 a26x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa26n2 a26x k6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa26n3 a26 k6 a26y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa26n4 a26y k2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa26p1 a26 k2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa26p2 a26 k6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa48n1 a48 k4 a48x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa48n2 a48x k8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa48n3 a48 k8 a48y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa48n4 a48y k4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa48p1 a48 k4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMa48p2 a48 k8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1

* ---- level 2: bodd = NOR(a15, a37), bevn = NOR(a26, a48), active low ----
* The leading edge is one nfet pulling down: 0.84 drives a level-3 input (3.9 fF) in about fo2.
* pfets (trailing edge) split into two 0.84 stacks in opposite order, so both inputs see the same gate.
XMboddn1 bodd a15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMboddn2 bodd a37 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMboddp1 bodd a15 boddx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMboddp2 boddx a37 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMboddp3 bodd a37 boddy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMboddp4 boddy a15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* bevn: as bodd
XMbevnn1 bevn a26 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMbevnn2 bevn a48 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMbevnp1 bevn a26 bevnx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMbevnp2 bevnx a48 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMbevnp3 bevn a48 bevny vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMbevnp4 bevny a26 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1

* ---- level 3: p = NAND(bodd, bevn), active high, the flop's clock ----
* pfets 1.68: p carries the flop's clock gates (about 7 fF with the pb inverter and the ck pass gate);
* bodd (odd taps) and bevn (even taps) set the rising and falling output edges, so the split nfet stacks
* (0.84 each, opposite order) keep the duty cycle free of the stack position.
XMpn1 p bodd px vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMpn2 px bevn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMpn3 p bevn py vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMpn4 py bodd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMpp1 p bodd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XMpp2 p bevn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1

* ---- toggle flop (TPL): static master-slave on p, D taken from the buffered yq = not y ----
* Clock phases: pb = not p by an inverter, ck = p through an always-on pass gate of matching delay; ck and pb
* follow p by 24 and 28 ps at tt (30 and 40 ps ss), so no latch pass gate opens on one device alone, which
* made y's rising edge 25 ps slower than its falling edge (doc/failures.d/h5.md).
* pb inverter 0.84/1.68: four pass-gate gates (3.7 fF) in 28 ps tt
XMcbn pb p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMcbp pb p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
* ck pass gate 0.84 pair, gates tied on: its delay into the same load matches the pb inverter's
XMckn ck vdd p vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMckp ck vss p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* master input pass gate (open while p low): minimum nfet, pfet 0.84 for an even pair; the master has the
* whole gap between pulses (>= 400 ps, any corner) to follow
XMmtn x pb yq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMmtp x ck yq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* master inverter, minimum (pfet 2x): drives the keeper and the xd buffer only
XMmin xb x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMmip xb x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* master keeper inverter and its pass gate (closed while p high): minimum, clocked so it never fights
XMmkn xk xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMmkp xk xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMmgn x ck xk vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMmgp x pb xk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* xd: master output buffer 0.84/1.68, the driver of y through the slave pass gate; a separate buffer keeps the
* master node x off node y (an unbuffered toggle shared charge between them and lost toggles under 140 ps at ss)
XMmdn xd xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMmdp xd xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
* slave input pass gate (open while p high): 0.84/1.68 pair on the clock-to-out path; it sets the shortest
* pulse that still toggles (62 ps ff, 102 ps ss, against the 117 ps and 223 ps pulses at p)
XMstn y ck xd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMstp y pb xd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
* output inverter 0.84/1.68: drives outbuf's input (3.6 fF) at fan-out 1.3, p to out 105 ps tt
XMqn out y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMqp out y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
* yq: minimum inverter, feeds the slave keeper and the master input, so neither loads out
XMsqn yq y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMsqp yq y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* slave keeper inverter and its pass gate (open while p low): minimum, clocked, holds y while no tap is enabled
XMskn yk yq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMskp yk yq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMsgn y pb yk vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMsgp y ck yk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends combiner
