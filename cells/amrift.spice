* amrift: the top assembly of the Amrift clock multiplier (not a signoff cell; decks .include it).
* It wires the blocks of the Amrift architecture's block diagram. The blocks' own files are
* .included here so that a deck run by hand finds them; signoff swaps in its copies of the listed
* leaf cells. lockdet samples refd (cell 0 and the dummy mux), so that its taps and its sampled
* edge carry the same cell-0 delay. The only devices here are the sixteen of weak (a switch's force,
* held while it lasts) for the pump and the two of a dummy load on fb.
* Ports: ref_in (reference, rail to rail), clk_out (into the clock-tree root), clkl (to the logic),
* band b0..b3, sel s5..s8, enables e1..e8, sw_req, retime_rn, vctrl_rst, bias_pd (from the logic),
* hi mid lo (window comparator, to the logic), vctrl (analog test port), supplies.
.include bias.spice
.include refrx.spice
.include lbias.spice
.include dcell.spice
.include fbmux.spice
.include vcdl.spice
.include dff.spice
.include lockdet.spice
.include swdet.spice
.include retime.spice
.include pfd.spice
.include reshaper.spice
.include cp.spice
.include wincmp.spice
.include combiner.spice
.include outbuf.spice

.subckt amrift ref_in clk_out clkl b0 b1 b2 b3 s5 s6 s7 s8 e1 e2 e3 e4 e5 e6 e7 e8
+ sw_req retime_rn vctrl_rst bias_pd hi mid lo vctrl vdd vss
Xbias bias_pd ibl ibc ibw vdd vss bias
Xrx ref_in ref clkl vdd vss refrx
Xline ref vctrl ibl qb0 qb1 qb2 qb3 qs5 qs6 qs7 qs8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
Xret ref t4 sw_req retime_rn b0 b1 b2 b3 s5 s6 s7 s8 e1 e2 e3 e4 e5 e6 e7 e8
+ qb0 qb1 qb2 qb3 qs5 qs6 qs7 qs8 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 blank vdd vss retime
Xsw qs5 qs6 qs7 qs8 ref fup fdn vdd vss swdet
Xld refd t2 t3 t4 t6 qs5 qs6 qs7 qs8 fup fdn upper lower vdd vss lockdet
Xpfd refd fb upper lower blank up dn vdd vss pfd
Xrs up dn rup rupb rdn rdnb vdd vss reshaper
Xcp rup rupb rdn rdnb weak icp ibc vctrl_rst vmid qs5 qs6 qs7 qs8 vctrl vdd vss cp
Xwin vctrl ibw hi mid lo vmid vdd vss wincmp
Xcomb t1 t2 t3 t4 t5 t6 t7 t8 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 cout vdd vss combiner
Xob cout clk_out vdd vss outbuf
* fb carries a copy of lockdet's D input (its input inverter, n 0.42 / p 1 um, source and drain
* on their own rails) so that refd and fb see equal loads at the pfd (design review DR-7)
XMdn vss fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMdp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* weak: the pump drives at I_cp/4 without boost for a switch's force only (the kick of the Switch
* sequence, step 4: swdet's fup/fdn, which the lock detector turns into upper/lower); the lock
* detector's own upper and lower regions (pull-in) drive the full pump: with boost for their first
* ~5 ns, then I_cp (cp.spice's boost limit), about 0.3 V a period at vmid and 0.1 V at vctrl = 0;
* pfd.spice holds the PFD cleared under a force and restarts it at a fixed phase after.
* weak = fup OR fdn OR (weak AND (upper OR lower)): set by a switch's fup/fdn, held while the force it
* started lasts. lower outlives fdn by ~180 ps at tt (fdn clears on the reference fall, lower on the
* lock detector's flops after it), and with weak = fup OR fdn alone that tail ran at the full pump with
* boost: the kick grew from 23 to 29 mV (build/lead/s5/diag2 against diag3, doc/failures.md). A region
* force that no fup/fdn began never sets it. At DC (no force) fn = 1, so h = 0 and weak = 0: one state.
* Minimum devices (they drive only gates: the pump's weak input, 2.6 fF, and each other).
* fn = NOR2(upper, lower): low while the lock detector forces
XMw7 fn upper vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw8 fn lower vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw9 fy upper vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMw10 fn lower fy vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* h = NOR2(weakb, fn): high while weak is on and a force lasts (the hold)
XMw11 h weakb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw12 h fn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw13 hy weakb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMw14 h fn hy vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* weakb = NOR3(fup, fdn, h): three pfets in series at W 1.5 each, then weak = not weakb
XMw1 weakb fup vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw2 weakb fdn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw15 weakb h vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw3 wx fup vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
XMw4 wy fdn wx vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
XMw16 weakb h wy vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15
XMw5 weak weakb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw6 weak weakb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends amrift
