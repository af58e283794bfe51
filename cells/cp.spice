* cp: replica-biased current-steering charge pump into the ~0.68 pF loop capacitor (cap_mim_m3_1, vctrl to vss).
* Source and sink are banks of equal fingers (one finger = I_icp/4) mirrored from the diode pfet on
* icp; each steers its current either to vctrl (rupb low / rdn high) or to the dummy node vrep, which
* a unity-gain amplifier (biased from ibc) holds at vctrl (two 5-transistor stages in parallel, nfet and
* pfet input, so it follows from ~0.2 to ~1.6 V; within 10 mV over the window): the fingers keep their
* drain voltage whichever way they steer, so little charge is shared when a switch closes, and up and dn
* stay matched (DC currents within 1.8 % over 0.7 to 1.1 V at tt, ss and ff).
* Main current I_cp = 7·k_N·I_icp: 25 fingers, plus legs A, B (half a finger each) and C (one and a half)
* steered in by sel (thermometer: s8 2.5, s7 1, s6 0.5, s5 0): k_N = 27.5, 26, 25.5, 25 / 28 = 0.982, 0.929,
* 0.911, 0.893 (N = 8 locks highest in the window, where G / I_u is lowest: leg C lifts its beta ~4 %) (RL-4: beta ~ g_r k_N k (T - N t_b) G / C with lbias's seven icp leg units, k = 6.8 at the cells'
* x; the line's own gain rises 5 % from N = 8 to N = 5, which k_N flattens). lbias's law is now linear over
* 0 to VDD with G / I_u ~0.43/V at vmid, 0.29 of the previous law's G: the capacitor is cut in that ratio
* rather than k tripled, so the pump's current range stays as it was. vctrl now spans ~0.2 to ~1.6 V
* (lbias's linear range): the fingers are sized for that compliance, not for the window's. Boost: I_cp/2 more (at s8) straight to vctrl while rup (rdnb) and its
* delayed copy (275 ps at tt) both say the pulse is on, and not after up or dn has lasted ~5 ns (a
* held force of the lock detector: full I_cp, boost only in its first ~5 ns). weak: the 18 strong fingers and the k_N legs
* go to vrep, only the 7 core fingers pump (I_cp/4), no boost. rst: every finger off at its supply
* switch; the amplifier follows vmid and drives vctrl through a switch.
* The diodes carry always-on copies of the fingers' supply switches, so their drop (~5 mV) cancels in
* the mirror ratio, and replicas of the steering switches, so that diodes and fingers see equal VDS.
* Unit pfet finger W 12 L 1, unit nfet finger W 8 L 2: at I_icp/4 (3 to 7.5 uA) both work near weak
* inversion (under 1 uA/um; |VGS| ~1.13 V and VGS ~0.67 V at 7.5 uA, tt), so a finger keeps its current
* with little voltage across it: at 7.5 uA and ss a copy with 0.2 V across it carries 0.95 (pfet) and 0.93
* (nfet) of what it carries with 0.85 V (W 3 L 1 and W 1 L 1, the window's fingers: 0.84 and 0.77). The
* nfet is L 2, not L 1 at W 4, for its output conductance: in weak inversion at L 1 the dn current rose
* 1.6 % across the window, and the pump's up/dn matching with it. Fingers and switches together keep
* up and dn within 10 % of their window values from 0.2 to 1.6 V at tt and ff and 0.2 to ~1.5 V at ss
* (VDD 1.71 V: at vctrl 1.6 V the source bank has 0.11 V; benches/unit/pump_range.sp, I_icp 20 uA).
* s5 needs no device (the 25-finger base); the port is kept for the architecture's interface.
.subckt cp rup rupb rdn rdnb weak icp ibc rst vmid s5 s6 s7 s8 vctrl vdd vss
* ---------------- bias: mirrors from icp ----------------
* diode on icp, 4 fingers (W 48 = 4 x 12): I_icp = 12 to 27 uA (lbias k = 6.8, vctrl 0 to VDD at tt; 17 to 22 uA over the
* window) gives 3 to 7 uA a finger.
* Its drain reaches icp through XMpdr, a replica of the steering pfet at the same current density
* (W 12 x 4/28, gate at 0): the diode's drain then sits where the bank's node ps sits, so
* the diode and the bank fingers see the same VSD. Without it the diode had 0.7 V more VSD and the
* up current was 2 % (tt) to 5 % (ss) under the dn current.
XMpsd pdd vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4
XMpd pdr icp pdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4
XMpdr icp vss pdr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.714
* copy of I_icp (4 fingers, with the same supply switch and replica) into the nfet diode vbn (4 fingers
* W 8 L 2) that sets the sink bank. The bias lines are wide (~2.5 pF of gates on icp, ~3 pF on vbn, from
* the gate areas; with the diodes' gm ~6 ns, an estimate): slow against a pulse, fast against the loop.
XMpsc pcc vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4
XMpc pcr icp pcc vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4
XMpcr vbn vss pcr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.714
* the nfet diode reaches vbn through XMndr, a replica of the nfet steering switch at the same current
* density (W 10 x 4/28, gate at vdd, in triode like the switch). The diode's VDS is its VGS (~0.65 V),
* under the fingers' (0.7 to 1.1 V over the window): in DC dn is within ~1.5 % of up over the window.
XMndr vbn vdd ndr vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.429
XMnd ndr vbn nnd vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=4
XMnsd nnd vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=4
* ---------------- source bank (pfet fingers W 12 L 1; supply-side switch W 3 a finger: ~5 mV) ----------
* The supply-side switches open only in rst. weak and sel never switch a finger off: they steer it
* to vrep instead (mode pairs below), so every finger keeps its bias and the shared gate icp is not
* kicked: switching 18 fingers off at the supply side when weak rose pulled icp down 100 mV and made
* the weak current 2.5x too large for several ns.
* core, 7 fingers (W 84 = 7 x 12), always to ps (the weak current, I_cp/4)
XMps1 pc1 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=21 nf=7
XMp1 ps icp pc1 vdd sky130_fd_pr__pfet_01v8 L=1 W=84 nf=7
* strong, 18 fingers (W 216 = 18 x 12): to ps when act, to vrep when weak or rst (mode pair W 48: ~17 mV
* at 180 uA, scaled from W 16's ~50 mV, which took a quarter of the bank's ~0.2 V at vctrl 1.6 V)
XMps2 pc2 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=54 nf=18
XMp2 pst icp pc2 vdd sky130_fd_pr__pfet_01v8 L=1 W=216 nf=18
XMpm1 ps actb pst vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48
XMpm2 vrep act pst vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48
* k_N legs A and B half a finger each (W 6 L 1; supply switch W 3, mode switches W 1 at ~3 uA), C three half
* fingers (W 18, its switches W 9 and W 3); thermometer: A with s6, s7 or s8; B with s7 or s8; C with s8
XMps3 pc3 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMp3 pla icp pc3 vdd sky130_fd_pr__pfet_01v8 L=1 W=6
XMpm3 ps ena_b pla vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMpm4 vrep ena pla vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMps4 pc4 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMp4 plb icp pc4 vdd sky130_fd_pr__pfet_01v8 L=1 W=6
XMpm5 ps enb_b plb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMpm6 vrep enb plb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMps5 pc5 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=3
XMp5 plc icp pc5 vdd sky130_fd_pr__pfet_01v8 L=1 W=18 nf=3
XMpm7 ps enc_b plc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMpm8 vrep enc plc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
* steering pair: pfet L 0.15 W 12, its gate (12.6 fF) equal to the nfet pair's (W 10, 12.7 fF). Not
* wider: the reshaper's output stages are sized for this load, and with W 24 / 20 their slower edges
* let the wide sink bank's node ns move at each switching: the dn current 130 to 190 ps into a pulse
* was 8 % (tt) to 15 % (ss) over the up current. At vctrl 1.6 V it takes ~40 mV of the bank's ~0.2 V.
XMpo vctrl rupb ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12
XMpr vrep rup ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12
* boost, I_cp/2: the drain switch pbst connects it to vctrl (pbst stays high when weak or rst).
* Its device is short (L 0.3, W 21.2: 6.4 um2 against the bank's 336 um2 of fingers), not 14 unit fingers:
* 14 unit fingers with a drain switch trade their gate charge with icp at each switching and move every
* leg's current for ns. Its ratio is set by W (I_cp/2 at vctrl 0.9 V: +52 to +56 % over the corners).
XMps6 pc6 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=21 nf=14
XMp6 pb6 icp pc6 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=21.2 nf=2
XMpb vctrl pbst pb6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
* ---------------- sink bank (nfet fingers W 8 L 2; supply-side switch W 0.5 a finger: ~3 mV at 7 uA) -----
* core 7 fingers (W 56), strong 18 (W 144; mode pair W 8: ~5 mV at 130 uA with VGS ~1.5 V at vctrl 0.2 V),
* k_N legs A and B half a finger each (W 4 L 2), C three half fingers (W 12)
XMns1 nc1 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=7
XMn1 ns vbn nc1 vss sky130_fd_pr__nfet_01v8 L=2 W=56 nf=7
XMns2 nc2 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=18
XMn2 nst vbn nc2 vss sky130_fd_pr__nfet_01v8 L=2 W=144 nf=18
XMnm1 ns act nst vss sky130_fd_pr__nfet_01v8 L=0.15 W=8
XMnm2 vrep actb nst vss sky130_fd_pr__nfet_01v8 L=0.15 W=8
XMns3 nc3 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMn3 nla vbn nc3 vss sky130_fd_pr__nfet_01v8 L=2 W=4
XMnm3 ns ena nla vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMnm4 vrep ena_b nla vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMns4 nc4 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMn4 nlb vbn nc4 vss sky130_fd_pr__nfet_01v8 L=2 W=4
XMnm5 ns enb nlb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMnm6 vrep enb_b nlb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMns5 nc5 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=3
XMn5 nlc vbn nc5 vss sky130_fd_pr__nfet_01v8 L=2 W=12 nf=3
XMnm7 ns enc nlc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMnm8 vrep enc_b nlc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
* steering pair: nfet L 0.15 W 10: equal gate load with the pfet pair (W 12), so their switching charges
* cancel; with VGS ~1.5 V at vctrl 0.2 V it drops ~10 mV at 120 uA (estimated)
XMno vctrl rdn ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=10
XMnr vrep rdnb ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=10
* boost, I_cp/2, through the drain switch nbst: L 0.5 W 60 (30 um2 against the bank's 448 um2); L 0.5
* rather than 0.3 so that its share follows the L 2 fingers over the corners (at L 0.3 it gave 0.38 of
* I_cp at ff and 0.51 at ss; at L 0.5 and W 28, 0.22 and 0.24: W 60 scales that to ~0.5)
XMns6 nc6 rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=14
XMn6 nb6 vbn nc6 vss sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=4
XMnb vctrl nbst nb6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
* ---------------- loop capacitor: 2 x 0.34 pF MIM (2 fF/um2, 13 um squares), vctrl to vss ----------------
* With the ~0.2 pF of gates on vctrl (lbias's pairs, the window comparator, this pump's drains) ~0.88 pF in
* all: lbias's G at the lock points is ~0.29 of the previous law's, so the capacitor is cut in about that
* ratio from the previous 3 pF, and ~6 % more for the charge slope that the wide compliance fingers give
* up (~3 %) and to bring beta at N = 8, which locks highest in the window, up to ~0.25 at tt
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=13 L=13
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=13 L=13
* ---------------- replica amplifier: vrep follows vctrl (vmid in rst) ----------------
* ibc diode (10 uA, gm/ID ~8 at W 5 L 1) and its copy into the nfet diode vbt (10 uA, W 1.4 L 1)
XMbd ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMbc vbt ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMbn vbt vbt vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.4
* tail 40 uA (4x): the amplifier must return vrep after a one-sided pulse, when 175 uA of the idle
* branch went into or out of vrep (at 10 uA vrep fell to 0.1 V in a 2 ns pulse and took 10 ns to
* recover); in rst it charged the previous 3 pF from 0 V to vmid - 10 mV in 138 ns (tt; not measured on
* the present ~0.88 pF)
XMt1 tail vbt vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=4
* input pair: 20 uA each at ~0.5 uA/um (gm/ID ~18, W 40 L 1): weak inversion keeps VGS ~0.6 V, so
* vrep still follows at vctrl 0.667 V (ss window bottom) within 6 mV
XMi1 oa inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4
XMi2 vrep vrep tail vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4
* low-VT pfet mirror load W 20 L 1 (1 uA/um): oa sits ~0.6 V under vdd, so the input pair stays
* saturated up to vctrl ~1.6 V at tt (regular-VT W 10 held vrep under ~1.3 V)
XMl1 oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2
XMl2 vrep oa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2
* pfet-input stage in parallel, for vctrl under the nfet stage's range (~0.65 V at ss): tail 40 uA
* (XMbd's copy, W 20 = 4 x 5), pair W 40 L 1 (0.5 uA/um, weak inversion) with its tail node ~1 V (estimated)
* at vctrl 0.2 V; low-VT nfet mirror load W 16 L 1 (1.25 uA/um) keeps the pair's drain
* ~0.5 V under its tail. Both stages' outputs are currents into vrep: where one is out of its range its
* tail starves and it adds nothing. vrep follows to within ~35 mV at vctrl 0.2 V.
XMtp tailp ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
XMj1 oap inp tailp vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4
XMj2 vrep vrep tailp vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4
XMk1 oap oap vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2
XMk2 vrep oap vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2
* vrep hold capacitor 1 pF: a one-sided 500 ps pulse of 175 uA moves it by ~65 mV
XCr vrep vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* input select: vctrl normally, vmid in rst (transmission gates; no DC load on vmid)
XMg1 inp rstb vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMg2 inp rst vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMg3 inp rst vmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMg4 inp rstb vmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* rst: vrep drives vctrl (transmission gate W 4 / 8: ~300 ohm against ~0.9 pF)
XMg5 vctrl rst vrep vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
XMg6 vctrl rstb vrep vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8
* ---------------- static control logic (minimum gates; they switch once per factor change) ----------------
* rstb = not rst; act = NOR(weak, rst) (strong fingers and k_N legs to ps); actb = not act
XMc1 rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc2 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMc3 act weak vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc4 act rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc5 acx weak vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc6 act rst acx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc7 actb act vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc8 actb act vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* leg enables (thermometer from the one-hot sel, each with its complement):
* ena = act AND (s6 OR s7 OR s8), enb = act AND (s7 OR s8), enc = act AND s8
XMc9 z3a s6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc10 z3a s7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc11 z3a s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc12 z3x s6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMc13 z3y s7 z3x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMc14 z3a s8 z3y vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMc15 ena z3a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc16 ena actb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc17 enax z3a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc18 ena actb enax vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc19 ena_b ena vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc20 ena_b ena vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMc21 z2b s7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc22 z2b s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc23 z2x s7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc24 z2b s8 z2x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc25 enb z2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc26 enb actb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc27 enbx z2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc28 enb actb enbx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc29 enb_b enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc30 enb_b enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMc31 s8b s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc32 s8b s8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMc33 enc s8b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc34 enc actb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc35 encx s8b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc36 enc actb encx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMc37 enc_b enc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc38 enc_b enc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* ---------------- boost timing ----------------
* delay of rup (and of rdnb): four slow inverters, L 0.3; rup to boost on 275 ps at tt, 370 ss, 205 ff
XMu1 ud1 rup vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMu2 ud1 rup vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
XMu3 ud2 ud1 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMu4 ud2 ud1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
XMu5 ud3 ud2 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMu6 ud3 ud2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
XMu7 rupd ud3 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMu8 rupd ud3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
* pbst = NAND3(rup, rupd, bon): low (boost on) while the up pulse has lasted over the delay
XMu9 pbst rup vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMu10 pbst rupd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMu11 pbst bon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMu12 pbst rup pb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMu13 pb1 rupd pb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMu14 pb2 bon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMd1 dd1 rdnb vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMd2 dd1 rdnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
XMd3 dd2 dd1 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMd4 dd2 dd1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
XMd5 dd3 dd2 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMd6 dd3 dd2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
XMd7 rdnbd dd3 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMd8 rdnbd dd3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
* nbst = NOR3(rdnb, rdnbd, bonb): high (boost on) while the dn pulse has lasted over the delay
XMd9 nbst rdnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMd10 nbst rdnbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMd11 nbst bonb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMd12 nb1 rdnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMd13 nb2 rdnbd nb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMd14 nbst bonb nb2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
* ---------------- boost limit: no boost once up or dn has lasted about 1 period ----------------
* A PFD pulse lasts under a period; the lock detector's own upper or lower force holds up or dn for
* periods. Boosted, a held force moves vctrl 1.5 I_cp x T / C a period (0.44 V at vmid with the previous 3 pF
* and law; ~1.5 V with ~0.88 pF, the same step of delay on the present law's 0.29 G), and the
* loop model at ff (edges_in_a, a 7 -> 6 change from lock points 30 mV inside opposite window
* edges) cycled between upper and lower on it; without boost after the first ~5 ns it settles, and a
* pull-in from vctrl = 0 at tt still meets cycle 15. Timer: tc charges from a copy of ibc (10 uA)
* while up or dn is on and is cleared as soon as neither is; tcd rises when tc passes the inverter's
* threshold (~0.85 V): 58 fF x 0.85 V / 10 uA ~ 5 ns; measured 5.5 ns (up) and 5.7 ns (dn) at tt, 4.7
* and 4.8 ns at ff (benches/unit/pump.sp force_boost_ns). A held dn sags to 139 uA after 10 ns (167 uA
* held briefly, tt; 138 uA at ff; a held up stays at 167 uA): the idle source current then flows into vrep, which the replica
* amplifier (40 uA tail) cannot hold; cause in the sink not traced.
* on = NAND(rupb, rdnb): high while up or dn is on; onb = not on (minimum)
XMt1 on rupb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMt2 on rdnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMt3 on rupb onm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMt4 onm rdnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMt5 onb on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMt6 onb on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* the timer's current: XMbd's copy (W 5 L 1, 10 uA), switched onto tc by onb (minimum pfet); the
* reset nfet W 2 clears 58 fF from 1.8 V in ~0.4 ns
XMt7 tx ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMt8 tc onb tx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMt9 tc onb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
* 54 fF MIM (2 fF/um2 x 27 um2) plus ~4 fF of gates and drains
XCt tc vss sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2
* tcd = tc through two minimum inverters
XMt10 tci tc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMt11 tci tc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMt12 tcd tci vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMt13 tcd tci vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* bon = NOR(actb, tcd) = act AND NOT tcd (boost allowed), bonb = not bon; minimum nfets, pfets 2x
XMt14 bon actb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMt15 bon tcd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMt16 bx actb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMt17 bon tcd bx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMt18 bonb bon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMt19 bonb bon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends cp
