* lineload: the Amrift line as the whole loop holds it, for the benches' band search and start trials on the
* line alone (design review RL-6). bias (ibl), refrx and vcdl are the product's cells; every net that the top
* assembly (cells/amrift.spice) names keeps its name here (refd, t1 ... t8, fb, and the line's inner nodes under
* xline), so the benches follow an edge through xdut.refd, xdut.t1 ... xdut.fb in either netlist.
* The blocks that only load the line (combiner, lockdet, retime, swdet, pfd) are stood in for by what they put on
* each net: the lock detector's flops as real dff clock pins (cells/dff.spice, d low, outputs open) on t2, t3, t4,
* t6, and minimum inverters (n 0.42 / p 1, output open) for lockdet's t2 delay chain, retime's t4n, lockdet's ref
* buffer on refd and the top's copy of it on fb; the rest by kit gate pairs (an nfet and a pfet whose gates are
* the net; source and drain on their own rails) of their input devices' total gate width, counted in those cells:
*   combiner tap input (inverter 0.42 / 0.64, NAND3 top device 0.84 / 0.42):             n 1.26, p 1.06
*   pfd input (XMu2 p 1, XMu5 n 0.84) on refd and fb
*   swdet (0.64 / 1.5, 0.42 / 1.5) and retime (NAND 1.26 / 1.5, inverter 0.42 / 1) on ref
* ibc and ibw, which feed the pump and the window comparator in the loop, sink from vdd here; icp sinks from a
* diode-connected pfet like the pump's (cells/cp.spice XMpd, W 12 L 1, four fingers).
* Ports: ref_in (reference, rail to rail), vctrl, band b0..b3, sel s5..s8, clkl (the receiver's logic output),
* vdd vss.
.subckt lineload ref_in vctrl b0 b1 b2 b3 s5 s6 s7 s8 clkl vdd vss
Xbias vss ibl vdd vdd vdd vss bias
Xrx ref_in ref clkl vdd vss refrx
Xline ref vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
XMpd icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
* combiner tap inputs
XGc1 t1 vdd vss lbgpair wn=1.26 wp=1.06
XGc2 t2 vdd vss lbgpair wn=1.26 wp=1.06
XGc3 t3 vdd vss lbgpair wn=1.26 wp=1.06
XGc4 t4 vdd vss lbgpair wn=1.26 wp=1.06
XGc5 t5 vdd vss lbgpair wn=1.26 wp=1.06
XGc6 t6 vdd vss lbgpair wn=1.26 wp=1.06
XGc7 t7 vdd vss lbgpair wn=1.26 wp=1.06
XGc8 t8 vdd vss lbgpair wn=1.26 wp=1.06
* lockdet's sampling flops' clocks, its t2 delay chain, retime's t4 inverter
XGf2 vss t2 vdd vdd qf2 qbf2 vdd vss dff
XGf3 vss t3 vdd vdd qf3 qbf3 vdd vss dff
XGf4 vss t4 vdd vdd qf4 qbf4 vdd vss dff
XGf6 vss t6 vdd vdd qf6 qbf6 vdd vss dff
XGd2 t2 od2 vdd vss lbinv
XGr4 t4 or4 vdd vss lbinv
* pfd inputs; lockdet's ref buffer on refd, the top's copy of it on fb
XGpr refd vdd vss lbgpair wn=0.84 wp=1
XGpf fb vdd vss lbgpair wn=0.84 wp=1
XGlr refd olr vdd vss lbinv
XGlf fb olf vdd vss lbinv
* swdet and retime on ref
XGs1 ref vdd vss lbgpair wn=0.64 wp=1.5
XGs2 ref vdd vss lbgpair wn=0.42 wp=1.5
XGt1 ref vdd vss lbgpair wn=1.26 wp=1.5
XGt2 ref vdd vss lbgpair wn=0.42 wp=1
.ends lineload

* a minimum inverter, output open: the input of lockdet's and retime's inverters
.subckt lbinv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends lbinv

* a gate pair: the input capacitance of a cell input, nothing else
.subckt lbgpair a vdd vss wn=0.42 wp=0.42
XMn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends lbgpair
