* dcell: current-mode delay cell of the line (non-inverting): a current-starved stage on node o1 whose starving currents are steered, never switched; a sense inverter with a conditional keeper; two inverters to the output.
* nfet legs (gate vn) sink a constant current from node x, pfet legs (gate vp) source one into node y. While in
* rises and until the sense inverter has switched, x's current flows through mn2/mn2e out of o1 (the falling
* ramp); at all other times the dump mn2d (gate dn = NAND(in, o3)) takes it from vdd. Both paths are followers
* with their gates at vdd, so x stays at vdd - VGS either way: the legs never leave saturation, no charge is
* shared between x and o1 when the edge arrives, and the bias lines see no triode kick (what is left between
* the stage delays along the line is their loads: benches/unit/line.sp tap_sys_ps). The pfet side is the mirror image (the
* rising ramp of o1 while in is low), with dp = NOR(in, o3). After the trip the keeper drives o1 to its rail,
* so every ramp starts from a rail whatever the pulse width was.
* Delay ~ C_o1 * (swing to the trip) / (n * I_u) + t_b, n = 6 + band code weights (a fixed leg of 6 unit
* fingers and legs of 1, 2, 4, 9 switched by b0..b3: n = 6, 7, 8, 9, 10, 11, 12, 13, 15, 16 ... 22 for codes
* 0..15). The fixed leg of 6 puts code 0 slow enough that N = 5 (1000 ps a stage) locks above vmid on it at
* the corners and at -40 and 125 C (code 0 at the window's low edge, 0.39 VDD, is slowest at ss and fastest at
* ff, where it is 1.1 ns a stage at -40 and 125 C alike, with the trip held over temperature), and the b3
* leg of 9 keeps code 15 at 22 units (the fast end); the largest current steps are 1/6 (code 0 to 1, 16.7 %)
* and 2/13 (code 7 to 8, 15.4 %), under the window's +-9 % of I_u on each side of vmid taken twice, so adjacent
* codes' ranges overlap at tt (by 12 %); at ss 125 C, where the window spans ~12 % of code 0's delay, they
* do not (band_overlap, pending). t_b (sense, inv2, output stage and the next cell's input)
* is the intercept of the line bench's fit tau = A/I + B at N = 8's lock code (tb_ps): ~140 ps at tt and
* ~290 ps at ss 125 C, where the sense inverter's gate (2.0 um2) and the tap load below weigh most.
* Band legs are switched at the cell: nfet legs by b, pfet legs by the cell's own complements bb (minimum
* inverters), so a band change acts within one stage. Each leg is made of unit fingers with one series switch
* finger each next to x (y), so the ratios are exact; lbias's replicas carry the same fingers. Units: nfet
* W 0.84 L 2 (1.68 um2, moderate-to-strong inversion, gm/ID ~9 at 2 uA), pfet W 1.2 L 1. Each cell has 22
* units a side, so the ten cells put 220 x 7.9 fF ~1.7 pF of gate on vn and 220 x 5.5 fF ~1.2 pF on vp
* (lbias's replicas, icp legs and followers add their own, stated in its header). The pfet unit is 1.43x
* lbias's pfet replica finger (W 0.84), so a pfet leg carries ~1.43 times its nfet leg's current. The
* falling output edge (o1's rising ramp to the sense inverter's trip at 0.51 VDD, then o2 falling) is the
* slower one at equal leg currents. The ratio is set at the floor (vctrl 0, code 0, ~1.9 ns a stage), where
* both phases of a 45 to 55 % reference must pass eight stages: there a stage's rising delay less its
* falling delay is -0.2 % at tt, +1.1 % at ff -40 C 1.89 V and -2.9 % at ss 125 C 1.71 V; over the window
* it is -1 to +7 % on code 0 at 0.39 VDD and -1 to -8 % on code 15 at 0.61 VDD (tt 25 C; ss 1.71 V and ff
* 1.89 V at -40 and 125 C; ff 1.71 V at 125 C).
* Mismatch (kit models): the unit's own current sigma is ~3 % (bank of 11 units ~0.9 %, ~8 ps at 0.9 ns), but
* the stage delay is dominated by the steering followers mn2/mn2d (mp2/mp2d): their VT difference (kit
* sigma ~55 mV for the minimum nfets, W 0.42 L 0.15) moves x between the dump and the ramp, and that charge comes from o1,
* 5 to 8 ps per 10 mV (doc/failures.d/line.md). The budget's 7 ps is not met by this cell.
* Sizing figures: doc/tables.md (tt) and the unit bench benches/unit/line.sp.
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
* ---- nfet steering. mn2 (in) and the dump mn2d: minimum followers; 10 to 90 uA puts x at 0.9 to 0.35 V
* (vdd - VGS, tables nfet L 0.15: 25 to 200 uA/um), so the falling ramp reaches the trip before x moves ----
XMn2 o1 in xe vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* mn2e (o3): cuts the path once the sense inverter has switched (x never follows o1 below the trip); wide, so
* its drop (< 10 mV at 90 uA) does not weaken mn2 against the dump at takeover
XMn2e xe o3 x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
* dump to vdd, gate dn = NAND(in, o3): on except while the falling ramp runs; dn falls one gate after in
* rises, so the current is handed over make-before-break
XMn2d vdd dn x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* NAND(in, o3): minimum gates (~1 fF on in); the series nfets put its trip near where mn2 takes the current
XMdn1 dn in dn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMdn2 dn1 o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMdp1 dn in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMdp2 dn o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* ---- pfet steering, the mirror image: mp2 (in) and the dump mp2d, high-VT W 1.2 L 0.15: y = |VGS| with the
* body at vdd, 1.15 V at the floor (vctrl 0, code 0) to 1.57 V at the rail on code 15 (tt, DC). The rising ramp
* must reach the sense trip (0.91 V at tt) with mp2 still saturated, or o1 drags y (and its charge) up with it
* and the floor's falling stage delay runs away from its rising one: a regular-VT W 0.6 sits at 1.06 V
* there. The high VT adds ~0.14 V at low current, and the width keeps y below 1.6 V at full current, so the
* legs keep their drain voltage at the top ----
XMp2 o1 in ye vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2
* mp2e (o3): cuts the path once the sense inverter has switched
XMp2e ye o3 y vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
* dump to vss, gate dp = NOR(in, o3): on except while the rising ramp runs
XMp2d vss dp y vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2
* NOR(in, o3): minimum nfets, series pfets 2x; its trip sits low, near where mp2 takes the current
XMen1 dp in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMen2 dp o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMep1 dp1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XMep2 dp o3 dp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
* ---- nfet legs: unit finger W 0.84 L 2.01 (1.69 um2, 7.9 fF of gate on vn), ~2.75 uA at vmid (tt), VGS ~0.8 V (L 2.01:
* at L 2.00 the model bin below stopped KLU at the first transient step, build/line notes);
* switch finger W 0.5 L 0.15 next to x. Fixed leg 6 units, then b0..b3 with 1, 2, 4, 9 ----
XMnsf x vdd nsf vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=6
XMnlf nsf vn vss vss sky130_fd_pr__nfet_01v8 L=2.01 W=5.04 nf=6
XMns0 x b0 ns0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMnl0 ns0 vn vss vss sky130_fd_pr__nfet_01v8 L=2.01 W=0.84 nf=1
XMns1 x b1 ns1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=2
XMnl1 ns1 vn vss vss sky130_fd_pr__nfet_01v8 L=2.01 W=1.68 nf=2
XMns2 x b2 ns2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=4
XMnl2 ns2 vn vss vss sky130_fd_pr__nfet_01v8 L=2.01 W=3.36 nf=4
XMns3 x b3 ns3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=9
XMnl3 ns3 vn vss vss sky130_fd_pr__nfet_01v8 L=2.01 W=7.56 nf=9
* ---- pfet legs: unit finger W 1.2 L 1 (5.5 fF of gate on vp), 1.43 I_u (see above), |VGS| ~1.2 V;
* switch finger W 1 L 0.15 next to y; fixed leg 6 units, then 1, 2, 4, 9 ----
XMpsf y vss psf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=6
XMplf psf vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=7.2 nf=6
XMps0 y bb0 ps0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMpl0 ps0 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.2 nf=1
XMps1 y bb1 ps1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2
XMpl1 ps1 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2.4 nf=2
XMps2 y bb2 ps2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4
XMpl2 ps2 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4.8 nf=4
XMps3 y bb3 ps3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=9
XMpl3 ps3 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10.8 nf=9
* ---- sense inverter on o1: the mismatch rule's "output inverter" (n W*L 0.6, p W*L 1.4 um2). Its trip sets
* where each ramp ends, so a trip that moves with temperature moves the rising stage delay against the falling
* one by twice as much (a 0.1 V move is ~20 % of a slow stage). sky130's regular pfet |VT| falls faster with
* temperature than the nfet's VT: a regular-VT pair with the trip near 0.5 VDD moves it ~+0.10 V from -40 to
* 125 C. The low-VT pfet at L 0.35 tracks the nfet: this pair's trip is 0.912 / 0.915 V at tt, 0.949 / 0.949 at
* ff 1.89 V, 0.870 / 0.881 at ss 1.71 V (-40 / 125 C, ~0.51 VDD; DC trip of the pair alone). Its gate (2.0 um2
* on o1) is part of C_o1 and sets the band's ends with the legs ----
XMs1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 L=0.2 W=3
XMs1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
* conditional keeper: once o2 has switched it drives o1 on to the rail it is heading for (in and o2 agree)
* and lets go when in changes; ~80 uA stacks rail o1 within ~0.2 ns of the trip
XMkn1 o1 in k1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMkn2 k1 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMkp1 o1 in k2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMkp2 k2 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
* keeper stack nodes held while their stack is open (minimum devices): k1 to vdd while in is low, k2 to vss
* while in is high; otherwise k1 (k2) floats in the operating point, which stalled KLU's transient start, and
* when in changes each now meets o1 at o1's own rail (no charge shared)
XMkn3 k1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMkp3 k2 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* ---- o2 -> o3 -> out: inv2 n 1.5 / p 3.6 drives the output stage, the path switches and the NAND/NOR
* (~14 fF, fo ~3); output n 3 / p 7 drives the tap (~45 fF: next cell, combiner input, four mux inputs, a flop
* clock, a minimum inverter, 10 fF of wire): 10-90 % ~80 ps at tt ----
XMs2n o3 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMs2p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.6
XMon out o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3
XMop out o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7
.ends dcell
