* lbias: the line's V-to-I: 16 I_u = I_0 + G*vctrl over 0 to VDD from two degenerated pairs of opposite type,
* summed in one diode ng and copied into vn's replica loop; vp's loop is referred to a copy of vn's replica, so
* the pfet legs carry what the nfet legs carry; sinks k*I_u on icp.
* Law (the 16 replica units on each line carry 16 I_u):
*   16 I_u = I_0 + Ip + (Jn - In),  Ip = Itp + (vctrl - vrp)/Rdp  (0 <= Ip <= 2 Itp),
*   In = Itn - (vctrl - vrn)/Rdn  (0 <= In <= 2 Itn),  Jn = 2 Itn + Ib,  vrp = 0.325 VDD, vrn = 0.84 VDD.
* Why two pairs: an nfet pair cannot take 0.2 V on its gate and a pfet pair cannot take 1.6 V. The pfet pair
* (gates vctrl and vrp) is linear from 0 to ~0.65 VDD and saturates above; the nfet pair (gates vctrl and vrn)
* is off below ~0.65 VDD and linear from there to above VDD. Each range is set by its tap and It*Rd, not by a VT
* (a pair's VT cancels between its two sides). The pairs meet at ~0.65 VDD, not at vmid: near its range's end a
* pair's off side follows vctrl on a few uA and slows the step response, and the lock points, the small-step
* and the window-step responses all sit inside the pfet pair's range (vmid is its middle). The two G's are
* matched by It and Rd (nfet pair: half the tail on ~0.86 of Rdp, its body effect included). The floor is I_0
* plus the pfet pair's current at vctrl = 0: no clamp. I_u(0) / I_u(vmid) ~0.6 (a stage stays under 2 ns at
* vctrl = 0 on code 0 at ss, RL-2).
* Both pairs' outputs are taken on their reference sides, whose sources do not follow vctrl: the pfet pair's
* reference drain sits at ng (~0.65 V) below its source (vrp + |VGS| ~1.1 V); the nfet pair's reference side
* sinks In out of the folded node fx, which Jn feeds and the cascode XMcas (gate vm) holds at vm + |VGS|
* (~1.3 V), above its source (vrn - VGS ~0.8 to 1.1 V): Jn - In (Ib to 2 Itn + Ib, rising with vctrl) flows
* through XMcas into ng. Ib keeps XMcas on ~10 uA where the nfet pair is off (with Jn = 2 Itn alone fx was a
* ~7 ns node at vmid). The vctrl sides' drains go to the rails, so vctrl can be anywhere in 0 to VDD.
* vn: ng is copied 2:1 into the pfet diode pg and pg 1:2 into dn, vn's reference. The replicas' gates ARE the
* vn line; their drains meet the reference at dn through XMxr, a copy of the cells' dump follower (so they see
* the cells' x), and the follower SFn (gate dn) drives the line: dn integrates the difference.
* vp: its reference is XMvp, 16 more nfet leg units on vn with their drains at x (through XMvx, a copy of XMxr),
* sunk out of dp: the pfet replicas (drains at the cells' y through XMyr) are held to the nfet legs' current at
* every vctrl, corner and temperature, whatever the mirrors in vn's path do to the law (RL-10: the pfet and
* nfet replicas agree within 0.7 % from 0 to VDD at tt, ss and ff and at -40 and 125 C; a parallel copy of ng
* into dp left them 1 to 35 % apart, through pg's copy at a drain voltage unlike its diode's). The cost is
* that vp's step follows vn's: vp settles one loop time after vn.
* Each loop has two poles: the integrator at dn (dp) (the replicas' gm on the node's capacitance, XCq
* included) and the line (the follower's gm on the line's leg gates); XCq sets the integrator's unity gain
* below the line pole for a damped step.
* icp: nfet legs on vn (with their switch fingers) sink k*I_u from the pump's icp diode.
* Ports: vctrl (gates only, no DC current), ibl (10 uA sink from bias), vn, vp, icp, vdd, vss.
.subckt lbias vctrl ibl vn vp icp vdd vss
* ---------------- bias currents from ibl ----------------
* ibl diode: 10 uA in eight fingers W 1 L 1 (1.25 uA a finger); pfet copies are fingers of it
XMb ibl ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=8
* one copy (eight fingers, 10 uA) into the nfet diode nb: eight fingers W 1 L 1 (1.25 uA a finger), the nfet unit
XMbc nb ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=8
XMbn nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=8
* ---------------- reference taps ----------------
* res_high_po divider, 100 kOhm (994 Ohm/um + 963 Ohm): 16.0, 34.0, 17.5 and 32.5 kOhm (L 15.13, 33.24, 16.64,
* 31.73 um), 18 uA: vrn = 0.84 VDD, vm = VDD/2, vrp = 0.325 VDD
XRr1 vdd vrn vss sky130_fd_pr__res_high_po_0p35 L=15.13
XRr2 vrn vm vss sky130_fd_pr__res_high_po_0p35 L=33.24
XRr3 vm vrp vss sky130_fd_pr__res_high_po_0p35 L=16.64
XRr4 vrp vss vss sky130_fd_pr__res_high_po_0p35 L=31.73
* tap capacitors, MOS gates W 10 L 10 (100 um2, ~0.85 pF each, in inversion: nfets on the upper taps, a pfet to
* vdd on vrp at 0.325 VDD): the taps' ~20 kOhm thermal noise goes straight into the pairs' currents; above
* ~10 MHz these filter it, and they hold the taps against the pairs' gate charge when vctrl steps
XCrn vrn vss vss vss sky130_fd_pr__nfet_01v8 L=10 W=10
XCrm vm vss vss vss sky130_fd_pr__nfet_01v8 L=10 W=10
XCrp vrp vdd vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10
* ---------------- lower range: degenerated pfet pair, vctrl against vrp ----------------
* tails: Itp = 15 uA each (twelve pfet unit fingers of ibl)
XMtp1 sp1 ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=12
XMtp2 sp2 ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=12
* Rdp: res_high_po 0.35 x 28 um ~28.8 kOhm: with the pair's 1/gm (~2 x 3 kOhm at Itp) G ~1/35 kOhm, and the
* linear range Itp/G ~0.55 V either side of vrp
XRdp sp1 sp2 vss sky130_fd_pr__res_high_po_0p35 L=28
* pair: low-VT pfets W 16 L 0.5 (4 fingers), each in its own n-well with its body on its source (no body
* effect, so the pair's VT cancels; a pfet's n-well needs no deep well). ~1 uA/um at Itp: weak inversion.
* W 16 and not wider: near the range's ends the side that is nearly off couples vctrl into its source
* through its gate capacitance, and that charge leaks back through Rd as a slow tail (at vmid, W 40 gave the
* sum a ~20 % overshoot and a ~2 ns tail; W 16 ~9 %)
XMp1 vss vctrl sp1 sp1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4
XMp2 ng vrp sp2 sp2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4
* ---------------- upper range: degenerated nfet pair, vctrl against vrn ----------------
* tails: Itn = 7.5 uA each (six nfet unit fingers on nb): its range need only reach from ~0.65 VDD to VDD
XMtn1 sn1 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=6
XMtn2 sn2 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=6
* Rdn: res_high_po 0.35 x 24 um ~24.8 kOhm: the same G as the pfet pair with its body effect and its larger 1/gm
XRdn sn1 sn2 vss sky130_fd_pr__res_high_po_0p35 L=24
* XCsn1: MIM W 7 L 7 (~0.1 pF) on sn1: below ~0.65 VDD this pair's vctrl side is off and sn1 hangs on Rdn;
* vctrl's step coupled into it through the gate and leaked out through Rdn into In as a slow tail (the sum
* within 2 % of a step only after ~5 ns; ~1.7 ns with XCsn1)
XCsn1 sn1 vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* pair: low-VT nfets W 8 L 0.5 (2 fingers, the pfet pair's current density) with their bodies on vss (no
* deep n-well): the sources sit 0.3 to 1.3 V above vss, and the body effect is in Rdn's value
XMn1 vdd vctrl sn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2
XMn2 fx vrn sn2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2
* fold: Jn = 2 Itn + Ib = 25 uA (20 pfet unit fingers of ibl) into fx; XMcas (low-VT pfet W 80 L 0.5, 8
* fingers, gate vm, its own n-well on fx) passes Jn - In into ng. W 80 keeps its |VGS| low enough (fx 1.45 to
* 1.5 V at ss -40 C) that Jn's fingers keep ~0.2 V at 1.71 V; at ff 125 C fx (1.04 to 1.11 V) stays above sn2
* (0.93 to 1.06 V), by least at the top, where In is near 0
XMjn fx ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=20
XMcas ng vm fx fx sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=8
* ---------------- floor I_0 and the sum diode ----------------
* I_0 plus Ib: nine pfet unit fingers of ibl (11.25 uA) into ng; with Ib (10 uA, through XMcas) and the
* pfet pair's current at vctrl = 0 it sets the floor
XM0 ng ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=9 nf=9
* ng: the sum, 16 I_u (~28 to ~63 uA at tt), low-VT nfet diode W 8 L 0.5 (4 fingers): VGS 0.6 to 0.7 V leaves
* the pfet pair's reference side 0.25 V or more of VSD. Short L: ng is a node of the step response
XMng ng ng vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4
* XMgn: the 2x copy (W 16 L 0.5, 2 fingers) into pg, cascoded by XMgnc (low-VT W 16 L 0.5, gate vrn), so its
* VDS (vrn - VGS ~0.8 V) stays near the diode's over pg's range
XMgn gnc ng vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=2
XMgnc pg vrn gnc vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4
* pg: low-VT pfet diode W 16 L 0.5 (4 fingers) at 2 x 16 I_u, and its half copy XM0n (W 8 L 0.5, 2 fingers)
* into dn: twice the diode's current for the same gate load is twice as fast a node. XM0n's VSD is VDD - dn
* (0.2 V at ss -40 C to 0.65 V at ff 125 C) against the diode's VSG (0.85 to 0.5 V): that error is common to
* both lines (vp follows vn's replica) and bends the law by a few %, which the line bench measures
XMpg pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4
XM0n dn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2
* ---------------- vn ----------------
* replica: 16 nfet leg units (L 2.01 as the cells' legs, W 0.83 against their 0.84) and 16 switch fingers (always
* on), gates on vn. The 1.2 % narrower finger runs every cell leg (and XMvp, so the pfet legs too) 1.2 % above the
* law, so that each N's stored lock point lies 30 mV or more inside the window at tt, ss and ff: at the law
* itself N = 6 at ss locks code 6 on vmid, which leaves the search's pick between codes 6 and 7 (7's lock point
* 16 mV inside the window's low edge) to the comparator
XMrns dns vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=16
XMrn xr vn dns vss sky130_fd_pr__nfet_01v8 L=2.01 W=13.28 nf=16
* XMxr: the replicas' drains meet dn through a copy of the cells' dump follower (mn2d, W 0.42 L 0.15, gate vdd),
* sized for the replicas' 16 units as mn2d is for 12 (code 4): W 0.56. So the replicas' VDS is the cells' x
* (vdd - VGS) at every corner and temperature
XMxr dn vdd xr vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.56
* SFn: low-VT follower W 300 L 0.15 (60 fingers of 5 um), body on its source, at 800 uA (640 nfet unit fingers
* on nb): its gm (~14 mS) on the vn line is the loop's second pole, which bounds how fast XCqn may let the
* integrator be; low VT keeps dn = vn + VGS ~1.3 V, which leaves XM0n its VSD
XMfn vdd dn vn vn sky130_fd_pr__nfet_01v8_lvt L=0.15 W=300 nf=60
XMln vn nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=640 nf=640
* CDfn: SFn's body on its source needs its p-well in a deep n-well (at vdd): the p-well to deep n-well junction
* (~350 um2, ~100 um of edge) hangs on vn, 0.12 pF at ~1 V of reverse bias (the kit's pw2dn diode, measured
* on its own); a capacitor here, as the kit's diode model stopped the line's transient (time step too small)
CDfn vn vdd 0.12p
* XCqn: nfet gate capacitor W 6 L 4 (24 um2, ~0.2 pF in inversion at dn ~1.3 V) on dn: with SFn's ~0.1 pF of
* gate-drain overlap it sets the integrator's unity gain (the replicas' ~0.4 mS on ~0.3 pF) near 1.3 Grad/s,
* below the line pole; on the whole line L 2 overshot 15 % and L 3 9 %, L 4 6 % (small step at tt)
XCqn vss dn vss vss sky130_fd_pr__nfet_01v8 L=4 W=6
* ---------------- vp ----------------
* vp's reference XMvp: 16 nfet leg units with their switch fingers (XMvps), gates on vn, drains through XMvx (a
* copy of XMxr) so they sit at the cells' x: it sinks from dp the current of 16 of the cells' nfet legs
XMvps dvs vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=16
XMvp xv vn dvs vss sky130_fd_pr__nfet_01v8 L=2.01 W=13.44 nf=16
XMvx dp vdd xv vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.56
* replica: 16 pfet leg fingers W 0.84 L 1 (the cells' pfet unit is 1.43x: W 1.2) with 16 switch fingers, gates on vp
XMrps drs vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=16
XMrp yr vp drs vdd sky130_fd_pr__pfet_01v8 L=1 W=13.44 nf=16
* XMyr: the same for the pfet side: a copy of the cells' mp2d (high-VT W 1.2 L 0.15, gate vss) for 16 units, W 1.6
XMyr dp vss yr vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.6
* SFp: low-VT follower W 400 L 0.15 (80 fingers of 5 um), body on its source, at 400 uA (320 nfet unit
* fingers): weak-to-moderate inversion, gm ~9 mS against the vp line's ~1.2 pF
XMfp vdd dp vp vp sky130_fd_pr__nfet_01v8_lvt L=0.15 W=400 nf=80
XMlp vp nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=320 nf=320
* CDfp: SFp's deep n-well junction on vp (~450 um2, ~120 um of edge: 0.16 pF), as CDfn
CDfp vp vdd 0.16p
* XCqp: nfet gate capacitor W 6 L 3 (18 um2, ~0.15 pF) on dp (~1.1 V): on the whole line L 1.5 overshot 20 %,
* L 3 6 % (small step at tt)
XCqp vss dp vss vss sky130_fd_pr__nfet_01v8 L=3 W=6
* ---------------- icp: nfet legs on vn sink k*I_u from the pump ----------------
* Seven unit fingers W 0.84 L 2.01, each with its switch finger W 0.5 L 0.15: the cells' leg unit, so the
* ratio is a finger count (k = 7 with equal drain voltages; ~6.8 with I_u at the cells' x and icp's drain at
* the pump diode's ~0.6 V, benches/unit/icp_ratio.sp). The loop's gain is restored by the pump's capacitor
* (cp), not by k: the pump's current range is the same as with the previous law
XMis ni vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=7
XMi icp vn ni vss sky130_fd_pr__nfet_01v8 L=2.01 W=5.88 nf=7
* No .nodeset: the operating point converges by gmin stepping at every corner.
.ends lbias
