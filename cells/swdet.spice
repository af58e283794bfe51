* swdet: feedback switching detector (reference thesis, section 3.2.2): on a change of sel, fup if N rose (stages must speed up), fdn if N fell; both cleared by the next ref falling edge.
* Four dff clocked on ref falling hold the old sel (o5..o8); a compare of old against live sel, gated by ref, gives
*   fup = ref.(o5.!s5 + o6.(s7 + s8) + o7.s8)     (new N above old N)
*   fdn = ref.(o8.!s8 + o7.(s5 + s6) + o6.s5)     (new N below old N)
* Glitch-free by construction: for an old one-hot sel k, each output is an OR of live bits on one side
* of k only (the bit that rises), never of s_k itself except as !s5 or !s8, where any move is one way;
* at the ref fall the old bit o_k falls while the newly stored bit meets no live bit on its side.
* sel moves 150 to 450 ps after a ref rise (retime), so it never meets the sampling edge.
* No reset: at power-up the flops take the live sel on the first ref fall, which clears both outputs.
* Bench benches/unit/swdet.sp (12 ordered changes): set 241 ps after the new sel bit, clear 97 ps after the
* ref fall, glitches under 14 mV at tt (308 / 125 ps, 16 mV at ss; 199 / 78 ps, 11 mV at ff).
* Device figures: doc/tables.md (minimum inverter 0.42/1, fo1 22 ps, fo4 70 ps) and the dff bench.
.subckt swdet s5 s6 s7 s8 ref fup fdn vdd vss
* refn = not ref: clocks the four flops (4 x 3.3 fF, dff bench): 0.64/1.5 inverter, about fo5 (80 ps)
XMk1n refn ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMk1p refn ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
* refg = not ref, only for the two output NORs (6 fF), so the clear waits for no flop clock: 0.42/1.5
XMk2n refg ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk2p refg ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
X5 s5 refn vdd vdd o5 o5b vdd vss dff
X6 s6 refn vdd vdd o6 o6b vdd vss dff
X7 s7 refn vdd vdd o7 o7b vdd vss dff
X8 s8 refn vdd vdd o8 o8b vdd vss dff
* s5b = not s5, s8b = not s8: minimum inverters
XMa1n s5b s5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa1p s5b s5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMa2n s8b s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMa2p s8b s8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* u78 = s7 + s8 (NOR2 + inverter), minimum; pfets of the NOR 2x for the series pair
XMb1n u78b s7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb2n u78b s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb1p ub s7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMb2p u78b s8 ub vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMb3n u78 u78b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb3p u78 u78b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* d56 = s5 + s6, as u78
XMd1n d56b s5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMd2n d56b s6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMd1p db s5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMd2p d56b s6 db vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMd3n d56 d56b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMd3p d56 d56b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* fupb = AOI222(o5.s5b, o6.u78, o7.s8): series nfet pairs 0.64 (a 0.32 equivalent), 3-high pfet stack at 1.26
XMu1n fupb o5 ux1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu2n ux1 s5b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu3n fupb o6 ux2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu4n ux2 u78 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu5n fupb o7 ux3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu6n ux3 s8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu1p uy1 o5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMu2p uy1 s5b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMu3p uy2 o6 uy1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMu4p uy2 u78 uy1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMu5p fupb o7 uy2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMu6p fupb s8 uy2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
* fup = NOR(fupb, refg): the ref fall ends it directly (clear 2 gates after the edge, not through the
* flops, which take the new sel 150 ps later with fup already low). It drives lockdet (about 5 fF) and
* the top's weak NOR (1.8 fF): nfets 0.64, series pfets 2 (about a 0.64/1 inverter, fo3 50 ps)
XMu7n fup fupb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu8n fup refg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMu7p fux refg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMu8p fup fupb fux vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
* fdnb = AOI222(o8.s8b, o7.d56, o6.s5): as fupb
XMw1n fdnb o8 wx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw2n wx1 s8b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw3n fdnb o7 wx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw4n wx2 d56 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw5n fdnb o6 wx3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw6n wx3 s5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw1p wy1 o8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMw2p wy1 s8b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMw3p wy2 o7 wy1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMw4p wy2 d56 wy1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMw5p fdnb o6 wy2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMw6p fdnb s5 wy2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
* fdn = NOR(fdnb, refg): as fup
XMw7n fdn fdnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw8n fdn refg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMw7p fdx refg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMw8p fdn fdnb fdx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends swdet
