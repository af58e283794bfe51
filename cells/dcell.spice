* dcell: current-mode delay cell of the line (non-inverting): a current-starved stage on node o1 whose starving currents are steered, a sense inverter with a conditional keeper, and two inverters to the output.
* The nfet legs (gate vn) sink a constant current from node x and the pfet legs (gate vp) source one into node y;
* the legs never switch. Steering, nfet side: in high passes x's current through mn2 and mn2e into o1 (falling
* ramp); otherwise the dump mn2d (gate o1) or mn2f (gate out) takes it from vdd, so x stays at the follower
* level and the legs stay in saturation (no charge is shared between x and o1 when the edge arrives, and the
* bias lines see no triode kick). mn2e (gate o3) opens the path as soon as the sense inverter has switched, so x
* never follows o1 below the trip. The pfet side is the mirror image (falling ramp of in, rising o1).
* Delay ~ C_o1 * 0.9 V / (n * I_u) + t_b, n = 8 + band code (fixed leg 8 units, b0..b3 legs 1, 2, 4, 8), so
* adjacent codes step the current by 1/n (12.5 % at code 0 down to 4.3 % at code 15).
* Band legs switched at the cell: nfet legs by b, pfet legs by the cell's own complements bb (minimum inverters),
* so a band change acts within one stage. Each leg is made of unit fingers (W 4 L 1, 4 um2: the mismatch rule),
* with a series switch finger next to x (y), so the ratios are exact and lbias's replicas carry the same switch.
* Sizing figures: doc/tables.md (tt) and the unit bench benches/unit/line.sp (figures quoted below).
* Ports: in, out, vn vp (bias gates from lbias), b0..b3 (band, b3 = MSB, high = more current), vdd vss.
.subckt dcell in out vn vp b0 b1 b2 b3 vdd vss
* ---- band complements for the pfet legs: minimum inverters (static; they switch once per band change) ----
XMi0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMi0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMi1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMi1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMi2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMi2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMi3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMi3p bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* ---- nfet steering: followers at minimum length; 16 to 100 uA puts x at 0.85 to 0.35 V (vdd - VGS, tables
* nfet L 0.15: 40 to 250 uA/um), below the 0.9 V trip, so the ramp to the trip sees only o1 ----
* mn2 (in): 1.5x mn2d so the incoming edge takes over the current within ~0.1 V of o1's fall
XMn2 o1 in xe vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* mn2e (o3): path switch, wide (drop < 10 mV at 100 uA) so mn2 keeps its share at takeover
XMn2e xe o3 x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
* dump to vdd: one follower like mn2, gated by dn = NAND(in, o3): on except while the ramp runs, so x sits at
* vdd - VGS whether the current goes to o1 or to vdd (make-before-break when in rises: dn falls one gate later)
XMn2d vdd dn x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* NAND(in, o3): minimum gates (~1 fF load), series nfets raise its trip towards where mn2 takes over
XMdn1 dn in dn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMdn2 dn1 o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMdp1 dn in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMdp2 dn o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* ---- pfet steering, the mirror image: y at 1.1 to 1.5 V (|VGS| of W 0.6 at 16 to 100 uA), above the trip ----
XMp2 o1 in ye vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6
XMp2e ye o3 y vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
* dump to vss through dp = NOR(in, o3): on except while the rising ramp runs
XMp2d vss dp y vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6
* NOR(in, o3): minimum nfets, series pfets (2x) lower its trip towards where mp2 takes over
XMen1 dp in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMen2 dp o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMep1 dp1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XMep2 dp o3 dp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
* ---- nfet legs: unit finger W 4 L 1 (4 um2), ~3 uA at vmid (0.75 uA/um, gm/ID ~17, tables nfet L 1);
* switch finger W 0.5 L 0.15 next to x (drop ~10 mV); fixed leg 8 units, then 1, 2, 4, 8 ----
XMnsf x vdd nsf vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=9
XMnlf nsf vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=36 nf=9
XMns0 x b0 ns0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMnl0 ns0 vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMns1 x b1 ns1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=2
XMnl1 ns1 vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMns2 x b2 ns2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=4
XMnl2 ns2 vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XMns3 x b3 ns3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=8
XMnl3 ns3 vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8
* ---- pfet legs: unit finger W 4 L 1 (4 um2), ~3 uA (0.75 uA/um, gm/ID ~12, |VGS| ~1.1 V, tables pfet L 1);
* switch finger W 1 L 0.15 next to y ----
XMpsf y vss psf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=9
XMplf psf vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=39.6 nf=9
XMps0 y bb0 ps0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMpl0 ps0 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4.4 nf=1
XMps1 y bb1 ps1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
XMpl1 ps1 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8.8 nf=2
XMps2 y bb2 ps2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4
XMpl2 ps2 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=17.6 nf=4
XMps3 y bb3 ps3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=8
XMpl3 ps3 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=35.2 nf=8
* ---- sense inverter on o1: the mismatch rule's "output inverter" (n W*L 0.5, p W*L 1.0 um2); trip 0.89 V tt,
* 0.93 ss, 0.95 ff (half VDD within 4 %), so the rising and falling ramps are alike; 11 fF on o1 ----
XMs1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 L=0.2 W=2.6
XMs1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.7
* conditional keeper: once o2 has switched it drives o1 to the rail it is heading for (in and o2 agree),
* and lets go as soon as in changes; minimum stacks (~40 uA), only the tail of the ramp
XMkn1 o1 in k1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMkn2 k1 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMkp1 o1 in k2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMkp2 k2 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
* ---- o2 -> o3 -> out: inv2 n 1.5 / p 3.6 drives the output stage and the path switches (~12 fF, fo ~3);
* output n 3 / p 7 drives the tap (~40 fF with the next cell, dummies and wire): 10-90 % ~75 ps at tt ----
XMs2n o3 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMs2p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.6
XMon out o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3
XMop out o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7
.ends dcell
