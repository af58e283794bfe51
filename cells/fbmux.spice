* fbmux: one-hot 4:1 feedback multiplexer of the delay line (four tristate inverters on one node z, then an inverter); non-inverting.
* sK high passes iK. Each tristate has its enable pair next to z and its data pair next to the rails, so an
* unselected input that toggles only moves its own inner node and never couples into z: the real mux (taps
* t5..t8 toggling at different times) and the dummy (cell 0's output on all four inputs) then see the same z.
* Sizes (doc/tables.md, L 0.15: gate 1.27 fF/um n, 1.05 fF/um p; minimum inverter fo4 70 ps):
*   data pair n 0.84 / p 1.68: input 2.8 fF per data pin, small beside the tap load (benches/unit/line.sp);
*   the series stacks (two 0.84 n, two 1.68 p) drive z (~10 fF: four drains and the inverter gate) in ~60 ps;
*   output inverter n 1 / p 2.4 (the minimum inverter's ratio): drives the pfd input and its wire (~10 fF) at
*   about fo3, edges ~50 ps at tt.
* Ports: i5 i6 i7 i8 (data), s5 s6 s7 s8 (one-hot select), out, vdd vss.
.subckt fbmux i5 i6 i7 i8 s5 s6 s7 s8 out vdd vss
* select complements: minimum inverters, they switch once per factor change
XMc5n s5b s5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc5p s5b s5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMc6n s6b s6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc6p s6b s6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMc7n s7b s7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc7p s7b s7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMc8n s8b s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMc8p s8b s8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* tristate 5: data pfet/nfet at the rails (2.8 fF on i5), enable pair at z
XMd5p p5 i5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe5p z s5b p5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe5n z s5 n5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd5n n5 i5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* n5 to vss and p5 to vdd while input 5 is not selected (they would float in the operating point)
XMh5n n5 s5b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh5p p5 s5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* tristate 6 (same sizes)
XMd6p p6 i6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe6p z s6b p6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe6n z s6 n6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd6n n6 i6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* n6 to vss and p6 to vdd while input 6 is not selected (they would float in the operating point)
XMh6n n6 s6b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh6p p6 s6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* tristate 7 (same sizes)
XMd7p p7 i7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe7p z s7b p7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe7n z s7 n7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd7n n7 i7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* n7 to vss and p7 to vdd while input 7 is not selected (they would float in the operating point)
XMh7n n7 s7b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh7p p7 s7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* tristate 8 (same sizes)
XMd8p p8 i8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe8p z s8b p8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMe8n z s8 n8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd8n n8 i8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* n8 to vss and p8 to vdd while input 8 is not selected (they would float in the operating point)
XMh8n n8 s8b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh8p p8 s8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* output inverter: n 1 / p 2.4, ~10 fF load (pfd input and wire) at about fo3
XMon out z vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMop out z vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4
.ends fbmux
