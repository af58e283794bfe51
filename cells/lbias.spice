* lbias: the line's V-to-I: I_u = G*vctrl (I_0 ~ 0), G = 1/R flat over the window; drives vp (pfet leg gates) directly from an OTA loop, vn through a pfet copy and an nfet diode, and sinks k*I_u on icp.
* V-to-I: the OTA forces node r = vctrl, so MPv (16 fingers of the cells' pfet leg, with their switch finger)
* carries vctrl/R into R (res_high_po). Its gate IS vp, so every pfet leg finger of the line carries
* I_u = vctrl/(16 R) (2.96 uA at vmid, tt). The loop gain (OTA gain times gm*R of MPv, ~11) makes G = 1/R
* to < 0.2 % over 0.5 to 1.6 V (r tracks vctrl within 1 mV); degeneration gm*R >= 5 without the OTA would need
* the OTA's input range. The OTA inputs are level-shifted down by a matched pair of nfet source followers on
* resistors (both see the same current at balance, so their VGS cancel); the pfet pair then works from the
* bottom of the window (0.67 V at ss) up to ~1.5 V, and for vctrl below ~0.5 V I_u falls towards 0 (the line
* only slows; it never reverses).
* vn: 60 pfet leg fingers copy I_u into 60 nfet leg fingers (diode): 180 uA, gm ~3 mS against ~7.5 pF of nfet
* leg gates (10 cells x 23 fingers x 26 fF): pole ~64 MHz. vp: the OTA output against ~5.5 pF: ~100 MHz
* (benches/unit/line_bias.sp measures both).
* icp: 8 nfet leg fingers sink 8*I_u = 24 uA at vmid (tt) from the pump's diode.
* ibl: the 10 uA sink from bias; MPb is its diode; copies give the OTA tail (120 uA).
* vctrl drives gates only (MF1), so it draws no DC current.
.subckt lbias vctrl ibl vn vp icp vdd vss
* ---- ibl diode: 10 uA in W 8 L 1 = 1.25 uA/um, gm/ID ~9.7, |VGS| 1.16 V (tables pfet L 1) ----
XMb ibl ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
* OTA tail: 12 copies, 120 uA (the vp loop's bandwidth rests on the pair's gm, below)
XMt1 t1 ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=24
* ---- level shift: nfet followers W 10 L 0.5 on res_high_po 20 um (~21 kOhm): ~10 uA at u ~ 0.2 V ----
XMf1 vdd vctrl u1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XRf1 u1 vss vss sky130_fd_pr__res_high_po_0p35 L=20
XMf2 vdd r u2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
XRf2 u2 vss vss sky130_fd_pr__res_high_po_0p35 L=20
* ---- OTA: pfet pair W 12 L 0.3 at 60 uA each (5 uA/um, gm/ID ~8, gm ~0.5 mS): unity-gain of the loop
* ~100 MHz against vp's ~5.5 pF; the second pole (node r: 19 kOhm x ~70 fF) is at ~120 MHz, no overshoot in
* the step test. Output vp on the vctrl side, nfet mirror (W 4 L 1) on the r side: r < vctrl pulls vp down. ----
XMa1 vp u1 t1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12
XMa2 m1 u2 t1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12
XMa3 m1 m1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
XMa4 vp m1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
* ---- MPv: 16 pfet leg fingers (W 4 L 1) with 16 switch fingers (W 1, always on) into R ----
XMvs pv vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=16
XMv r vp pv vdd sky130_fd_pr__pfet_01v8 L=1 W=64 nf=16
* R: res_high_po 0.35 x 18 um ~19 kOhm (about 1 kOhm/um + ends): 48 uA at 0.9 V, 3 uA a finger
XR r vss vss sky130_fd_pr__res_high_po_0p35 L=19.6
* V0: one copy of ibl (10 uA) into r, so MPv carries vctrl/R - 10 uA: I_u = G*(vctrl - V0), V0 ~0.21 V
XMs0 r ibl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
* ---- vn: 60 pfet leg fingers copy into 60 nfet leg fingers (diode), both with their switch fingers ----
XMcs pc vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=80
XMc vn vp pc vdd sky130_fd_pr__pfet_01v8 L=1 W=320 nf=80
XMn vn vn nn vss sky130_fd_pr__nfet_01v8 L=1 W=320 nf=80
XMns nn vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=80
* ---- icp: 8 nfet leg fingers and switch fingers: 8*I_u into the pump's icp diode ----
XMi icp vn ni vss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12
XMis ni vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=12
.ends lbias
