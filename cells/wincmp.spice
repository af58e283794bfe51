* wincmp: control-voltage window comparator: res_high_po ladder (lo 0.39, mid 0.50, hi 0.61 of VDD) and three comparators with ~10 mV hysteresis.
* Ladder: 18 equal res_high_po_0p35 units (l 9 um: 963 Ohm + 9 x 994 Ohm/um = 9.9 kOhm, tables; 178 kOhm
* in all, 10 uA) from vss: 7 to tlo (7/18 = 0.389), 2 more to vmid (0.500), 2 more to thi (0.611), 7 to
* vdd. Equal units, so the ratios hold at every corner; tlo and thi are 2 mV from the 0.39/0.61 targets.
* vmid's source resistance is 45 kOhm (a quarter of the ladder), so vmid is a reference, not a supply: the
* pump must buffer it (3 uA would move it ~130 mV). Ccm holds vmid against the comparators' kickback.
* Comparator (one per tap): an nfet pair M1 (vctrl) / M2 (tap) on a 2 uA tail with the pfet mirror M3/M4:
* o1 is high when i1 > i2 (vctrl above the tap); the pfet stage M5 (against the 1 uA sink M6) inverts it to
* o2, and one inverter gives the output. nfet input at every tap: at tlo = 0.70 V the tail node sits near
* 0.12 V at tt (58 mV at ss -40 C 1.71 V, vctrl at tlo, 9 uA into ibw, lo's wider pair: 2.0 of the tail's 2.7 uA; W 4:
* 28 mV and 1.3 uA), and the tail, in weak inversion, keeps most of its current down to VDS ~ 50 mV. Hysteresis: a small
* source (MHp via MSp) is on at o1 while the output is high and a small sink (MHn via MSn) while it is
* low, so the trip sits dI/gm above the tap on the way up and below it on the way down; both dI and gm
* follow the bias current, so the hysteresis holds at 8.3 to 10.8 mV over tt, ss and ff at -40, 25 and 125 C, fed by
* the bias block (wincmp bench).
* Bias: ibw sinks 10 uA from the diode MB0; MB1 (1:5) feeds 2 uA into the nfet diode MB2 that sets the tails.
* Device figures: doc/tables.md (tt). Unit bench: benches/unit/wincmp.sp.
* Ports: vctrl (gates only), ibw (10 uA sink in bias), hi mid lo (high when vctrl is above the threshold),
* vmid (ladder mid node, 0.50 VDD), vdd vss.
.subckt wincmp vctrl ibw hi mid lo vmid vdd vss
* --- bias ---
* MB0: receives ibw's 10 uA: W 5 L 1 = 2 uA/um, gm/ID ~8, VSG 1.21 V (tables pfet L 1): ibw sits at ~0.6 V
XMB0 ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
* MB1: 1/5 of MB0: 2 uA
XMB1 vbn ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
* MB2: 2 uA in W 4 L 1 = 0.5 uA/um, gm/ID ~19, VGS ~0.62 V (tables nfet L 1): weak inversion, so the tails
* (equal copies) keep their current down to VDS ~ 50 mV
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* --- ladder: 18 units of res_high_po_0p35 l 9 (9.9 kOhm at tt, tables) ---
XR1 vss r1 vss sky130_fd_pr__res_high_po_0p35 l=9
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=9
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=9
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=9
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=9
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=9
XR7 r6 tlo vss sky130_fd_pr__res_high_po_0p35 l=9
XR8 tlo r8 vss sky130_fd_pr__res_high_po_0p35 l=9
XR9 r8 vmid vss sky130_fd_pr__res_high_po_0p35 l=9
XR10 vmid r10 vss sky130_fd_pr__res_high_po_0p35 l=9
XR11 r10 thi vss sky130_fd_pr__res_high_po_0p35 l=9
XR12 thi r12 vss sky130_fd_pr__res_high_po_0p35 l=9
XR13 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=9
XR14 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=9
XR15 r14 r15 vss sky130_fd_pr__res_high_po_0p35 l=9
XR16 r15 r16 vss sky130_fd_pr__res_high_po_0p35 l=9
XR17 r16 r17 vss sky130_fd_pr__res_high_po_0p35 l=9
XR18 r17 vdd vss sky130_fd_pr__res_high_po_0p35 l=9
* Ccm: nfet gate on vmid (0.9 V, inverted), W 8 L 8 = 64 um2 at ~6.5 fF/um2 (tables, L 1) ~0.4 pF: with the
* 45 kOhm source, an 18 ns time constant that absorbs the mid comparator's kickback charge
XCcm vss vmid vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1
* --- comparator lo: vctrl against tlo ---
* M1/M2: W 16 L 1 (four fingers of 4), 1 uA each = 0.06 uA/um, deep weak inversion: at tlo = 0.39 VDD the pair's VGS
* is ~30 mV under a W 4 pair's, which leaves the tail that much more VDS. With W 4 (as mid and hi) the tail sat at
* 10 mV at ss -40 C 1.71 V (vctrl 0.36 VDD), in triode at half its current, and lo's hysteresis rose to 15.8 mV
* (10.7 mV with W 16; 10.0 to 10.7 mV at ss -40, 25, 125 C and ff -40 C, fed by the bias block)
XM1l xl vctrl tl vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XM2l o1l tlo tl vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
* MT: tail, copy of MB2 (2 uA)
XMTl tl vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* M3/M4 mirror: W 2 L 0.5 at 1 uA = 0.5 uA/um, VSG ~1.0 V (tables pfet L 0.5): x near 0.8 V leaves M1 VDS >= 0.25 V
XM3l xl xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
XM4l o1l xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
* M5: second stage, pfet W 1 L 0.5 (off while o1 is high, on hard when o1 falls to the tail node)
XM5l o2l o1l vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
* M6: 1 uA sink (W 2 L 1, half of MB2's density x width): the stage's only static current, while o2 is high
XM6l o2l vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
* hysteresis source: pfet W 0.42 L 15 on MB0's gate (2 uA/um at W/L 1 scaled by W/L 0.028: ~55 nA), through
* MSp (minimum) while o2 is low (output high); L set so the rising trip is +5 mV (bench)
XMHpl hpl ibw vdd vdd sky130_fd_pr__pfet_01v8 L=15 W=0.42 nf=1
XMSpl o1l o2l hpl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* hysteresis sink: nfet W 0.42 L 3.6 on MB2's gate (0.5 uA/um x W 0.42 / 3.6: ~55 nA), through MSn while o2
* is high (output low); L set so the falling trip is -5 mV (bench)
XMHnl hnl vbn vss vss sky130_fd_pr__nfet_01v8 L=3.6 W=0.42 nf=1
XMSnl o1l o2l hnl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* output inverter: minimum (tables fo1 23 ps); drives the logic's synchroniser input
XInl lo o2l vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XIpl lo o2l vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* --- comparator mid: vctrl against vmid ---
* M1/M2: W 4 L 1, 1 uA each = 0.25 uA/um, gm/ID ~21 (tables nfet L 1); vctrl sees one gate in weak inversion
XM1m xm vctrl tm vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XM2m o1m vmid tm vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* MT: tail, copy of MB2 (2 uA)
XMTm tm vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* M3/M4 mirror: W 2 L 0.5 at 1 uA = 0.5 uA/um, VSG ~1.0 V (tables pfet L 0.5): x near 0.8 V leaves M1 VDS >= 0.25 V
XM3m xm xm vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
XM4m o1m xm vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
* M5: second stage, pfet W 1 L 0.5 (off while o1 is high, on hard when o1 falls to the tail node)
XM5m o2m o1m vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
* M6: 1 uA sink (W 2 L 1, half of MB2's density x width): the stage's only static current, while o2 is high
XM6m o2m vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
* hysteresis source: pfet W 0.42 L 15 on MB0's gate (2 uA/um at W/L 1 scaled by W/L 0.028: ~55 nA), through
* MSp (minimum) while o2 is low (output high); L set so the rising trip is +5 mV (bench)
XMHpm hpm ibw vdd vdd sky130_fd_pr__pfet_01v8 L=15 W=0.42 nf=1
XMSpm o1m o2m hpm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* hysteresis sink: nfet W 0.42 L 3.6 on MB2's gate (0.5 uA/um x W 0.42 / 3.6: ~55 nA), through MSn while o2
* is high (output low); L set so the falling trip is -5 mV (bench)
XMHnm hnm vbn vss vss sky130_fd_pr__nfet_01v8 L=3.6 W=0.42 nf=1
XMSnm o1m o2m hnm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* output inverter: minimum (tables fo1 23 ps); drives the logic's synchroniser input
XInm mid o2m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XIpm mid o2m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* --- comparator hi: vctrl against thi ---
* M1/M2: W 4 L 1, 1 uA each = 0.25 uA/um, gm/ID ~21 (tables nfet L 1); vctrl sees one gate in weak inversion
XM1h xh vctrl th vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XM2h o1h thi th vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* MT: tail, copy of MB2 (2 uA)
XMTh th vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
* M3/M4 mirror: W 2 L 0.5 at 1 uA = 0.5 uA/um, VSG ~1.0 V (tables pfet L 0.5): x near 0.8 V leaves M1 VDS >= 0.25 V
XM3h xh xh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
XM4h o1h xh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
* M5: second stage, pfet W 1 L 0.5 (off while o1 is high, on hard when o1 falls to the tail node)
XM5h o2h o1h vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
* M6: 1 uA sink (W 2 L 1, half of MB2's density x width): the stage's only static current, while o2 is high
XM6h o2h vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
* hysteresis source: pfet W 0.42 L 15 on MB0's gate (2 uA/um at W/L 1 scaled by W/L 0.028: ~55 nA), through
* MSp (minimum) while o2 is low (output high); L set so the rising trip is +5 mV (bench)
XMHph hph ibw vdd vdd sky130_fd_pr__pfet_01v8 L=15 W=0.42 nf=1
XMSph o1h o2h hph vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* hysteresis sink: nfet W 0.42 L 3.6 on MB2's gate (0.5 uA/um x W 0.42 / 3.6: ~55 nA), through MSn while o2
* is high (output low); L set so the falling trip is -5 mV (bench)
XMHnh hnh vbn vss vss sky130_fd_pr__nfet_01v8 L=3.6 W=0.42 nf=1
XMSnh o1h o2h hnh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
* output inverter: minimum (tables fo1 23 ps); drives the logic's synchroniser input
XInh hi o2h vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XIph hi o2h vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends wincmp
