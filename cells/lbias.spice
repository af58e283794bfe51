* lbias: the line's V-to-I: 16 I_u = I_floor + I1 + I_c, I1 from a degenerated pair (linear over the window, flat above ~0.7 VDD), I_c a clamp current below the window; vn and vp each held by a replica loop with a follower onto the line; sinks k*I_u on icp.
* Law, per unit leg finger of the cells (16 replica units on each line carry 16*I_u):
*   16*I_u = I_floor + I1 + I_c,  I1 = It + (vctrl - vm - (VGS1 - VGS2))/Rd  (0 <= I1 <= 2 It), vm = VDD/2.
* I_floor (15 uA, 6 nfet unit fingers on nb, a copy of ibl) does not depend on vctrl. Over the window (0.39 to
* 0.61 VDD) I1 is linear and symmetric about vm (the lower and upper halves' G agree within ~3 %) and I_c is
* nil; below it I1 falls towards 0 and the clamp Mc supplies I_c instead (up to It), so I_u at vctrl = 0 is
* ~0.8 of its value at the window's bottom: the line and the pump never stop (RL-2: icp = k*I_u > 0), and
* I_u is monotonic from 0 to VDD (no reversal, no collapse at either end). Over the window I_u spans a ratio
* of ~1.9 (tt): the band cover's share of the tuning.
* vn: the replicas' gates ARE the vn line; their drains meet the reference at dn (through XMxr, a copy of the
* cells' dump follower, so they see the cells' x), and the follower SFn (gate dn) drives the line: dn integrates
* the difference (replicas short of current: dn rises, vn rises). Any leftover VDS difference is common to all
* units (the loop, not this ratio, sets the lock point). Loop: dn (its own ~0.1 pF and XCqn) against the line
* (~2.4 pF of leg gates on SFn's gm, ~11 mS): XCqn sets the damping (overshoot < 10 %).
* vp: the mirror image: the pfet replicas (gates on vp) source into dp, the reference is sunk out of dp, and
* SFp (gate dp) drives the vp line (~1.2 pF); XCqp sets the damping.
* No level shift (a diode lift between dn and SFn's gate added a pole and rang), no OTA (the OTA-driven lines of
* the previous revision oscillated, doc/failures.d/line.md).
* icp: nfet legs on vn (with their switch fingers) sink k*I_u (seven leg units, k = 6.8 at the cells' x) from the pump's icp diode.
* Power (tt): ~1.1 mA, of which the followers carry 600 + 400 uA: that is what settles vn and vp within
* ~0.3*T of a vctrl step (RL-5; half that current settles in ~3 ns), over the architecture's 2.5 mW for the line.
* Ports: vctrl (gates only, no DC current), ibl (10 uA sink from bias), vn, vp, icp, vdd, vss.
.subckt lbias vctrl ibl vn vp icp vdd vss
* ---------------- bias currents from ibl ----------------
* ibl diode: 10 uA in eight fingers W 1 L 1 (1.25 uA a finger); pfet copies are fingers of it
XMb ibl ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=8
* one copy (eight fingers, 10 uA) into the nfet diode nb: four fingers W 1 L 1 (2.5 uA a finger), the nfet unit
XMbc nb ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=8
XMbn nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4
* ---------------- V-to-I: degenerated pair, vctrl against vm ----------------
* One open stage, no loop. Each source has its own tail It (12 nfet unit fingers on nb, ~25 uA at the sources'
* 0.23 to 0.4 V); Rd between the sources. I1 (vctrl side) is sunk out of dp, I2 = 2 It - I1 (vm side) out of
* dn, so both lines get +I1 with no mirror in the path (s1 settles within ~20 ps of a vctrl step).
* vm: res_high_po divider of two equal 50 um arms (~50 kOhm each, 18 uA): VDD/2, as the window is
XRma vdd vm vss sky130_fd_pr__res_high_po_0p35 L=50
XRmb vm vss vss sky130_fd_pr__res_high_po_0p35 L=50
* pair: low-VT nfets W 40 L 0.5 (4 fingers) with their bodies on their sources (no body effect: the sources
* move apart by up to 0.3 V, and a body effect made G 30 % steeper on one side of vm); low VT and W 40 keep
* the sources high enough (s1 >= 0.22 V at the window's bottom, tt) that the tails stay in saturation and the
* clamp Mc stays off over the window (with the standard nfet at 0.2 V the tails left saturation there and G
* was 20 % steeper). 0.6 uA/um: weak inversion, gm*Rd ~7 at vm; sigma_VT ~1 mV (20 um2)
XMv1 dp vctrl s1 s1 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
XMv2 dn vm s2 s2 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
* Rd: res_high_po 0.35 x 9.1 um ~10 kOhm (994 Ohm/um + 963 Ohm, doc/tables.md): It*Rd ~0.25 V, so I1 is
* ~0.4 It and ~1.6 It at the window's edges (tt) and reaches 2 It at ~0.78 VDD
XRd s1 s2 vss sky130_fd_pr__res_high_po_0p35 L=9.1
XMt1 s1 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=12
* Mc: clamp W 80 L 0.5 (8 fingers), gate nb, from dp into s1: below the window M1 turns off and s1 would fall until
* tail 1 starves, and dn (which gets 2 It - I2) would then get that deficit as extra current that dp does not
* (vn's floor 35 % above vp's at ss 125 C: the falling edges ran 40 % slower and pulses merged at t4). Mc keeps
* s1 at ~0.17 V (tt) and takes what is missing from dp, so both lines get exactly I1 + I_c at every vctrl; any
* current it leaks in the window also goes to both
XMc dp nb s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8
XMt2 s2 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=12
* ---------------- vn ----------------
* into dn: the floor plus 2 It, of which M2 takes I2 = 2 It - I1. Both parts are copied from nfet units on nb
* (6 fingers: the floor, 15 uA, the same as vp's XM0p; 24 fingers: a copy of the two tails) into the pfet
* diode fd, and fd is copied 1:1 into dn (32 + 32 pfet fingers W 1 L 1, ~2.3 uA a finger): so 2 It is taken
* out of dn as it was put in, and the two lines' floors are equal copies of nb at every corner and temperature
* (a direct copy of ibl into dn left vn's floor the difference of a pfet and an nfet mirror: at ss -40 C the
* rising edges ran 40 % slower than the falling ones at vctrl = 0 and the pulses merged by t2)
XMqf fd nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=6
XMqt fd nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=24
XMfd fd fd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=64 nf=64
XM0n dn fd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=64 nf=64
* replica: 16 nfet leg units (W 0.84 L 2.01, as the cells' legs) and 16 switch fingers (always on), gates on vn
XMrns dns vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=16
XMrn xr vn dns vss sky130_fd_pr__nfet_01v8 L=2.01 W=13.44 nf=16
* XMxr: the replicas' drains meet dn through a copy of the cells' dump follower (mn2d, W 0.42 L 0.15, gate vdd),
* sized for the replicas' 16 units as mn2d is for 12 (code 4): W 0.56. So the replicas' VDS is the cells' x
* (vdd - VGS) at every corner and temperature, and where the cells' legs lose current at x (ss -40 C), so do
* the replicas and the loop makes it up (without it, ss -40 C ran the rising edges 17 % slower than the
* falling ones at vctrl = 0, and ss 125 C the falling ones 25 % slower; pulses merged in both)
XMxr dn vdd xr vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.56
* SFn: follower W 300 L 0.15 (60 fingers of 5 um), body on its source, at 600 uA (240 nfet unit fingers on nb):
* gm ~11 mS against the vn line's ~2.4 pF (RL-5: at 300 uA the loop rang and settled in ~3 ns)
XMfn vdd dn vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60
XMln vn nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=240 nf=240
* XCqn: nfet gate capacitor W 6 L 3 (18 um2, ~0.15 pF in inversion at dn ~1.35 V) on dn: the loop's damping
* (without it the step overshot 35 %; 0.1 pF 12 %, 0.15 pF 6 %, 0.2 pF 2 % but 0.3 ns slower)
XCqn vss dn vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=6
* ---------------- vp ----------------
* out of dp: the floor (6 nfet unit fingers on nb, 15 uA: vn's floor is the same copy) and I1 (M1)
XM0p dp nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=6
* replica: 16 pfet leg fingers W 0.84 L 1 (the cells' pfet unit is 1.1x: W 0.92) with 16 switch fingers, gates on vp
XMrps drs vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=16
XMrp yr vp drs vdd sky130_fd_pr__pfet_01v8 L=1 W=13.44 nf=16
* XMyr: the same for the pfet side: a copy of the cells' mp2d (W 0.6 L 0.15, gate vss) for 16 units, W 0.8
XMyr dp vss yr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8
* SFp: follower W 200 L 0.15 (40 fingers of 5 um), body on its source, at 400 uA (160 nfet unit fingers): gm
* ~7.4 mS against the vp line's ~1.2 pF; dp sits at vp + VGS(SFp) ~1.2 V, so the replicas' VSD is ~0.6 V
XMfp vdd dp vp vp sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40
XMlp vp nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=160 nf=160
* XCqp: as XCqn, on dp (~1.2 V)
XCqp vss dp vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=6
* ---------------- icp: nfet legs on vn sink k*I_u from the pump ----------------
* Seven unit fingers W 0.84 L 2.01, each with its switch finger W 0.5 L 0.15: the cells' leg unit, so the
* ratio is a finger count: k = icp / I_u = 7.00 tt, 6.98 ss, 7.03 ff with equal drain voltages, 6.80 tt, 6.81 ss,
* 6.81 ff with I_u at the cells' x = 1.1 V (icp's drain sits at the pump diode's ~0.6 V); I_u from a copy of the
* 16-unit replica above (benches/unit/icp_ratio.sp: lbias on a DC deck, icp into a copy of cp's icp diode; build/bw/ratio/icpr-*).
* Set for RL-4 and bandwidth_typical: icp 1.072 times the six W 0.92 fingers before (1.060 ss, 1.070 ff); the
* model bench's beta at tt 0.263, 0.265, 0.269, 0.272 for N = 8, 7, 6, 5: 9.73 to 10.10 MHz, the middle of
* the architecture's 9.4 to 10.6 (16.4 to 18.5 MHz at ff; build/bw/cm-tt, cm-ff); the loop-gain block bench
* (benches/unit/line_gain.sp) 0.275, 0.281, 0.285, 0.288, inside RL-4's 0.27 +- 8 % (build/bw/lg-new-87, -65)
XMis ni vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=7
XMi icp vn ni vss sky130_fd_pr__nfet_01v8 L=2.01 W=5.88 nf=7
* No .nodeset: with the hints of the previous revision (and with hints updated to this one) the whole line's
* operating point at ss -40 C fell to a transient op that had not finished after 5 min; without them gmin
* stepping converges at every corner (build/line/S-ssm40h).
.ends lbias
