* amrift: the top assembly of the Amrift clock multiplier (not a signoff cell; decks .include it).
* It wires the blocks of the Amrift architecture's block diagram. The blocks' own files are
* .included here so that a deck run by hand finds them; signoff swaps in its copies of the listed
* leaf cells. lockdet samples refd (cell 0 and the dummy mux), so that its taps and its sampled
* edge carry the same cell-0 delay. The only devices here are the six of weak (every force of the lock
* detector) for the pump and the two of a copy of lockdet's input inverter on fb.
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
* fb carries a copy of lockdet's D input (its input inverter, n 0.42 / p 1 um, output open) so that
* refd and fb see equal loads at the pfd (design review DR-7)
XMdn fbc fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMdp fbc fb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* weak: every force of the lock detector (its own upper and lower regions, and a switch's fup/fdn, which
* it turns into upper/lower) drives the pump at I_cp/4 without boost: a bounded charge a period, I_cp*T/4
* at most (the Switch sequence, step 4, and the pull-in from either region). With lbias linear to the rails
* (I_u = I_0 + G*vctrl) the weak pump keeps its slope at the floor, so pull-in no longer needs the full pump,
* whose lower force swung the line from 0.7 T past T. pfd.spice holds the PFD cleared under a force and
* restarts it at a fixed phase after.
* weak = upper OR lower: a NOR2 and an inverter, no state (at DC it follows the lock detector's outputs).
* Minimum devices (they drive only gates: the pump's weak input, 2.6 fF, and the inverter).
* fn = NOR2(upper, lower): low while the lock detector forces
XMw7 fn upper vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw8 fn lower vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw9 fy upper vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMw10 fn lower fy vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* weak = not fn
XMw5 weak fn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMw6 weak fn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends amrift
