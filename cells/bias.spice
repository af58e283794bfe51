* bias: beta-multiplier (constant-gm) current reference on res_high_po, with start-up and power-down; three 10 uA sinks.
* Core: MN1 (diode, 1x) and MN2 (4x, source resistor R) under the pfet mirror MP1/MP2 (1:1), so
* VGS1 - VGS2 = I*R sets I (constant gm: gm1 ~ 1/R). Output sinks MN3..MN5 copy MN1 through an RC low-pass
* (Rf, Cf; pole ~5 MHz) so the core's own noise reaches the receivers filtered. Start-up: MS1 (weak, long)
* pulls st high while the core is off; MS3 then takes current out of vp into vn; once vn rises MS2 pulls st
* down and MS3 is off (VGS < 0). pd high: pdb low turns MPd on (vp to vdd, mirror off), MNd1/MNd2 pull vn and
* vnf to vss (sinks off), MS1's gate is pd (start-up current off), MS4 holds st low: no static current.
* Device figures: doc/tables.md (tt). Unit bench: benches/unit/bias.sp.
* Ports: pd (power down, high = off), ibl ibc ibw (sinks, each into a diode-connected pfet), vdd vss.
.subckt bias pd ibl ibc ibw vdd vss
* --- core ---
* MN1 diode: 10 uA in W 4 L 1 = 2.5 uA/um, gm/ID ~13, VGS 0.72 V (tables nfet L 1 um); L 1 for gm/gds ~150 and 1/f
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* MN2: K = 4 (W 16, four fingers), 0.63 uA/um, gm/ID ~18, VGS ~0.63 V: VGS1 - VGS2 ~ 90 mV across R
XMN2 vp vn rs vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
* R: res_high_po_0p35 l 6: 963 Ohm + 994 Ohm/um (tables) = 6.9 kOhm: sets 10.0 uA at tt (bias bench)
XR1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=6
* MP1/MP2 mirror: 10 uA in W 8 L 1 = 1.25 uA/um, gm/ID ~9.7, VSG 1.16 V (tables pfet L 1 um); gm/gds ~330
XMP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
* --- output sinks (equal to MN1, so 10 uA each) ---
* Rf: res_high_po_0p35 l 46: 963 Ohm + 994 Ohm/um (tables) = 46.7 kOhm; with Cf a ~5 MHz low-pass
XRf vn vnf vss sky130_fd_pr__res_high_po_0p35 l=46
* Cf: nfet gate in inversion (vnf ~0.72 V > Vth 0.54 V), W 10 L 10 = 100 um2 at ~6.5 fF/um2 (tables, L 1 um) ~0.65 pF
XCf vss vnf vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1
* sinks: copies of MN1 (W 4 L 1); at VDS 0.4 to 0.7 V the copy error is ~2 % (gm/gds ~150 at gm/ID 13)
XMN3 ibl vnf vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMN4 ibc vnf vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMN5 ibw vnf vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* --- start-up ---
* MS1: weak pull-up, W 0.42 L 16: 0.7 uA at tt (0.5 ss, 1.0 ff) at VSG = VDD; gate at pd: off in power-down
XMS1 st pd vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1
* MS2: W 1 L 1 sinks ~2 uA at vn = 0.72 V (tables nfet L 1: 1.85 uA/um at 0.70 V) > MS1's 0.7 uA: st ~30 mV once running
XMS2 st vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
* MS3: injects from vp into vn while st is high; VGS = st - vn < 0 once running (off)
XMS3 vp st vn vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
* MS4: holds st low in power-down
XMS4 st pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* --- power-down ---
* pd inverter: minimum devices (pd is a slow logic level)
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* MPd: pulls vp to vdd (mirror off); W 1 L 0.15 is stronger than MS3 (W 0.42 L 0.5)
XMPd vp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* MNd1, MNd2: vn and vnf to vss (core and sinks off)
XMNd1 vn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMNd2 vnf pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends bias
