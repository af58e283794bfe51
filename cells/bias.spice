* bias: current reference on res_high_po: a beta multiplier (rises with temperature) and a VGS/R current (falls with
* temperature) summed into one nfet diode; start-up and power-down; three 10 uA sinks.
* Core (beta multiplier, PTAT-like): MN1 (diode, 1x) and MN2 (4x, source resistor R1) under the pfet mirror MP1/MP2
* (1:1): VGS1 - VGS2 = I*R1 sets I (9.65 uA at tt 25 C; alone it runs 7.9 to 12.1 uA from -40 to 125 C at tt,
* +52 %, and 7.1 to 14.2 uA over the three corners at 1.8 V: a 2:1 spread; dc temperature sweeps).
* CTAT: MA copies a quarter of the core current into MC1 (weak inversion); MC1 senses x and the follower MC2 holds x so
* that MC1 carries MA's current: x = VGS(MC1), ~0.55 V at tt, -0.7 mV/K, so Ic = x/Rc falls ~25 % from -40 to 125 C
* and follows res_high_po's corner like the core, while x moves with the nfet's threshold. MC2's drain current Ic is
* copied by MPz, a pfet whose diode connection runs through the follower MF (a level shift of one VGS), so MC2's drain
* z sits ~0.4 V under vdd instead of a pfet VSG (~1.2 V at ss cold) under it: at 1.71 V a plain pfet diode would leave
* MC2 no VDS above x.
* Sum: MB (core copy, ~2.8 uA) + MPz2 (copy of Ic, ~7 uA) into the diode MO; the shares make the sum flat over
* -40 to 125 C (9.98 to 9.63 uA, dc temperature sweep at tt 1.8 V); process (res_high_po +-12 %) and supply (~3 %
* over 1.71 to 1.89 V) remain. Tolerance stated: 10 uA +-25 % at every corner, -40 to 125 C, 1.71 to 1.89 V (bias
* bench: 8.5 to 11.4 uA, +-15 %).
* Output: sinks MN3..MN5 copy MO through an RC low-pass (Rf, Cf and the sinks' gates; pole ~5 MHz) so the
* reference's noise reaches the receivers filtered.
* Start-up: MS1 (weak, long) pulls st high while the core is off; MS3 then pulls the mirror's gate vp down, which
* turns MP1/MP2 on and drives current into MN1: it only ever pushes the core up (it adds to MN2's branch, so MN1's
* copy exceeds MN2's current). Once vn is up, MS2 (half of MN1, ~4.8 uA at tt) holds st at ~12 mV against MS1's
* 0.7 uA and MS3 is off. A stuck state with st high would need MN1 under 2x MS1's current (< 2 uA), where the core's
* VGS1 - VGS2 >= n*Vt*ln 4 (> 35 mV) needs ~5 uA through R1: none exists.
* (The first cut's MS3 ran from vp into vn: once vp fell under vn it took current out of MN1, and cold, with MS2 too
* weak at the lower vn, st stayed high: a second state at 1.7 uA (tt -40 C) and 0.3 uA (ss -40 C).)
* pd high: pdb low turns MPd on (vp to vdd: core, MA, MB off), MPd2 (g to vdd: MPz, MPz2 off) and MPd3 (y to vdd:
* MC2's gate precharged above its working 1.3 V, so on release the CTAT loop settles down from it instead of waiting
* for MA's 2.8 uA to charge Cy); MNd1/MNd2/MNd3 pull vn, vnf and z to vss (sinks off; MC2 has no drain voltage, so
* no current flows in Rc); MS1's gate is pd (start-up current off) and MS4 holds st low: no static current.
* Operating points below: tt 25 C 1.8 V, receivers' diodes as loads (bias bench). Unit bench: benches/unit/bias.sp.
* Ports: pd (power down, high = off), ibl ibc ibw (sinks, each into a diode-connected pfet), vdd vss.
.subckt bias pd ibl ibc ibw vdd vss
* --- core ---
* MN1 diode: 9.6 uA in W 8 L 2 (W/L 4), gm/ID 13.7, VGS 0.686 V; L 2 for gm/gds and 1/f
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
* MN2: K = 4 (W 32 L 2, four fingers of 8), gm/ID 19.7, VGS 0.619 V: VGS1 - VGS2 = 67 mV across R1; VDS 0.56 V
* (at ss -40 C 1.71 V 0.41 V, VDSAT 0.06)
XMN2 vp vn rs vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=4
* R1: res_high_po_0p35 l 6: 963 Ohm + 994 Ohm/um (tables) = 6.9 kOhm
XR1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=6
* MP1/MP2 mirror: 9.6 uA in W 8 L 1 (two fingers of 4), gm/ID 9.9, VSG 1.17 V; vp 0.63 V at tt (0.46 V at ss
* -40 C 1.71 V)
XMP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
* --- CTAT current: Ic = VGS(MC1)/Rc ---
* MA: a quarter of MP2 (W 2 L 1): 2.8 uA into y; VSD 0.53 V (0.31 V at ss -40 C 1.71 V, VDSAT 0.15)
XMA y vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
* MC1: 2.8 uA in W 32 L 2 (eight fingers of 4, W/L 16): 0.17 uA per square, gm/ID 22 (weak inversion), VGS = x
* 0.547 V: the low density gives x its negative temperature coefficient
XMC1 y x vss vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8
* MC2: follower, 6.8 uA in W 16 L 1 (four fingers of 4), gm/ID 20, VGS 0.72 V: y = 1.27 V (1.40 V at ss -40 C
* 1.71 V, MA keeps 0.31 V)
XMC2 z y x vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
* Rc: res_high_po_0p35 l 80: 963 Ohm + 80 x 994 Ohm/um (tables) = 80.5 kOhm: Ic = 0.547 V / 80.5 kOhm = 6.8 uA
XRc x vss vss sky130_fd_pr__res_high_po_0p35 l=80
* Cy: nfet gate on y (1.27 V, inverted), W 10 L 10 = 100 um2 at ~6.5 fF/um2 (tables, L 1) ~0.65 pF: the CTAT loop's
* dominant pole (MC1's gm 62 uS at 2.8 uA into 0.65 pF, ~15 MHz unity gain, against the pole at x: 1/gm(MC2) ~7 kOhm
* on MC1's 64 um2 gate); at W 4 L 4 x rang after a current kick (second swing a fifth of the first, ss 125 C)
XCy vss y vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1
* MPz: pfet W 4 L 1 carries Ic (6.8 uA, gm/ID 8.5, VSG 1.21 V); its gate g is z shifted down by MF's VGS, so
* VSD = VSG - VGS(MF) = 0.44 V (VDSAT 0.21)
XMPz z g vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
* MF: follower from z to g, W 2 L 1 at 2.0 uA (gm/ID 17, VGS 0.77 V), biased by MFs
XMF vdd z g vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
* MFs: W 2 L 2 on vn (W/L a quarter of MN1's; narrow, so 2.0 uA) into g
XMFs g vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* Cz: nfet gate on z (1.38 V), W 4 L 4 ~0.1 pF: the pole of the MPz/MF loop at z, below the pole at g
XCz vss z vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1
* --- sum into the output diode ---
* MPz2: copy of MPz (W 4 L 1): 7.0 uA; VSD 1.11 V against MPz's 0.44 V (7.0 against 6.8 uA: 2.7 % apart)
XMPz2 vo g vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
* MB: a quarter of MP2 (W 2 L 1): 2.85 uA; MB : MPz2 sets the temperature balance (a cut with MB W 4, Rc 128 kOhm
* and MC1 W 16 rose 15 % from -40 to 125 C)
XMB vo vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
* MO: output diode, 9.8 uA in W 8 L 2 (W/L 4), gm/ID 13.5, VGS 0.687 V
XMO vo vo vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
* Rf: res_high_po_0p35 l 46: 963 Ohm + 994 Ohm/um (tables) = 46.7 kOhm; with Cf and the sinks' gates (~0.6 pF) a
* ~5 MHz low-pass (tau ~30 ns: the output settles within 2 % ~0.3 us after pd falls)
XRf vo vnf vss sky130_fd_pr__res_high_po_0p35 l=46
* Cf: nfet gate in inversion (vnf ~0.69 V > Vth 0.54 V), W 7 L 7 = 49 um2 at ~6.5 fF/um2 (tables, L 1) ~0.32 pF; the
* three sinks' gates (3 x 16 um2) add ~0.3 pF
XCf vss vnf vss vss sky130_fd_pr__nfet_01v8 L=7 W=7 nf=1
* sinks: copies of MO (W 8 L 2); VDS 0.57 to 0.63 V at tt into the receivers' diodes, 0.39 V at ss -40 C 1.71 V
* (copy 3 % under MO there; 1 % at tt)
XMN3 ibl vnf vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
XMN4 ibc vnf vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
XMN5 ibw vnf vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
* --- start-up ---
* MS1: weak pull-up, W 0.42 L 16: 0.7 uA at tt (0.5 ss, 1.0 ff) at VSG = VDD; gate at pd: off in power-down
XMS1 st pd vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1
* MS2: W 4 L 2, half of MN1: ~4.8 uA at vn once running, so st sits at ~12 mV (triode) against MS1
XMS2 st vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
* MS3: pulls vp toward vss while st is high (mirror on, current into MN1); off with st at ~12 mV
XMS3 vp st vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
* MS4: holds st low in power-down
XMS4 st pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* --- power-down ---
* pd inverter: minimum devices (pd is a slow logic level)
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* MPd: pulls vp to vdd (core, MA, MB off); W 1 L 0.15 is stronger than MS3 (W 0.42 L 0.5)
XMPd vp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* MPd2: g to vdd (MPz, MPz2 off); MPd3: y to vdd (precharge)
XMPd2 g pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMPd3 y pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* MNd1, MNd2, MNd3: vn, vnf and z to vss (core and sinks off, MC2 without drain voltage)
XMNd1 vn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMNd2 vnf pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMNd3 z pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends bias
