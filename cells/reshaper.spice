* reshaper: pulse reshaper between the PFD and the pump (reference thesis, section 3.5): per channel a
* slow-slew inverter, whose node s charges through a weak pfet while the pulse lasts and is cleared by
* a stronger nfet after it, read by a low-threshold inverter. A longer pulse leaves s higher, so its
* clear lasts longer: while s is still rising at the pulse end the output grows by more than the
* input, by g_r = 1 + (rise rate of s at the end)/(clear rate). Near the reset width (148 ps at tt)
* this gives g_r = 1.15 on the pump's net charge (benches/unit/pump.sp, g_r_ceff; 1.13 ss, 1.12 ff);
* pulses that leave s at vdd pass with slope 1. The clear nfet sets the gain (tt, charge slope over
* I_cp: W 0.84 -> 1.11, 1.2 -> 1.17, 1.6 -> 1.23, measured with smaller output stages).
* Each channel then has an overlap latch of two cross-coupled NAND2 (both outputs high for a moment at
* each edge) and inverters, so that each steering pair of the pump switches make-before-break: the up
* channel inverts once (rup/rupb, pfet pair, on when low: both low for a moment), the dn channel twice
* (rdn/rdnb, nfet pair, on when high: both high for a moment). With a gap instead (a transmission gate
* and an inverter as the complementary drivers) the pump's source nodes jumped by 0.3 to 0.6 V at each
* edge and the static offset was 40 ps. Outputs: rup/rdn high turn the pump's source/sink on,
* rupb/rdnb are their complements; each drives 12.6 fF (the pump's steering gates; rup and rdnb
* also ~5 fF of the boost timing).
.subckt reshaper up dn rup rupb rdn rdnb vdd vss
* ---- up channel ----
* input inverter: ua = not up; 2x minimum nfet so that the clear slope b is set by XMu4 alone
XMu1 ua up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMu2 ua up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
* slow-slew inverter: weak pfet (~45 uA into ~3 fF) charges su while ua is low; nfet W 1.4 clears it
XMu3 su ua vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMu4 su ua vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.4
* low-threshold reader: strong nfet, weak pfet (trips near 0.6 V), ux low while su is above it
XMu5 ux su vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMu6 ux su vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* uy = not ux (high during the pulse, one stage later)
XMu7 uy ux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMu8 uy ux vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
* overlap latch, two cross-coupled NAND2: uq = NAND(ux, uqb), uqb = NAND(uy, uq). uq rises on the
* early edge (ux falls) and falls only after uqb has risen: uq and uqb are both high for a moment at
* each edge. Series nfets W 2, pfets W 2, into ~9 fF (an output inverter and the other NAND).
XMu9 uq ux vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMu10 uq uqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMu11 uq ux ua1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMu12 ua1 uqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMu13 uqb uy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMu14 uqb uq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMu15 uqb uy ua2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMu16 ua2 uq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
* output inverters into the pump's pfet steering pair (12.6 fF each, ~25 ps): rupb = not uq,
* rup = not uqb; both low for a moment at each edge, so the pfet pair is make-before-break
XMu17 rupb uq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMu18 rupb uq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5
XMu19 rup uqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMu20 rup uqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5
* ---- dn channel: the same devices up to the latch, but for the trimmed clear nfet ----
XMd1 da dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd2 da dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd3 sd da vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* dn clear nfet W 1.66 against 1.4 in the up channel: trims the dn charge window by 4.5 ps, for
* zero net charge at lock at tt and vctrl 0.9 V (the pump's own up/dn asymmetries)
XMd4 sd da vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.66
XMd5 dx sd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMd6 dx sd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMd7 dy dx vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd8 dy dx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd9 dq dx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd10 dq dqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd11 dq dx da1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMd12 da1 dqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMd13 dqb dy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd14 dqb dq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd15 dqb dy da2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMd16 da2 dq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
* two inverters each (the first equal to the up channel's output inverter, so that both latches
* see the same load): both high for a moment at each edge, so the nfet pair is make-before-break
XMd17 dqi dq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMd18 dqi dq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5
XMd19 dqbi dqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMd20 dqbi dqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5
XMd21 rdn dqi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMd22 rdn dqi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5
XMd23 rdnb dqbi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMd24 rdnb dqbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5
.ends reshaper
