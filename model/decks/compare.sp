Amrift model deck: the whole transistor loop on a phase step of the reference (bench compare)
* Amrift specification, row model_match; design review DR-9. The whole loop on the corner's
* transistors (cells/amrift.spice, its leaf cells from the corner's netlist) into the 100 fF
* clock-tree root; the logic is stimulus: retime_rn rises at T/2, a request at tick 1 (T + 1 ns, one
* tick long) is applied on reference edge 2 (cycle 0): band {ca}, sel 8, every enable (factor 4).
* vctrl is held at {vf} (the N = 8 lock point found on the line alone by the model script) through a
* switch until 0.5 ns after cycle 0's edge, once blank holds the PFD. The reference (stim.inc, written
* by the model script): 60 ps edges, high for half its period; period T, except one period of 1.1 T
* (a phase step of 0.1 T) that begins at cycle {cs}. The script follows each cycle's edge through
* the line from the written waveforms (refd after the reference edge, t1 after it, each t_k after
* t_(k-1), fb after t8) and takes the PFD's error e[k] = fb of cycle k-1's edge - refd of cycle k.
.include $HEADER
.include $NETLIST
.include $ROOT/cells/vcdl.spice
.include $ROOT/cells/lockdet.spice
.include $ROOT/cells/swdet.spice
.include $ROOT/cells/retime.spice
.include amrift_top.spice
.include stim.inc
.param T=5n ca=8 vf=0.9 cs=8 tstop=180n
.param tq=1n tx=50p
Vdd vdd 0 {vdd}
Vrn rn 0 pwl(0 0 {T/2} 0 {T/2 + tx} {vdd})
Vreq req 0 pwl(0 0 {T + tq} 0 {T + tq + tx} {vdd} {5*T + tq} {vdd} {5*T + tq + tx} 0)
Vrst rst 0 0
Vpd pd 0 0
.func cbit(c,i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
Vb0 b0 0 {vdd*cbit(ca,0)}
Vb1 b1 0 {vdd*cbit(ca,1)}
Vb2 b2 0 {vdd*cbit(ca,2)}
Vb3 b3 0 {vdd*cbit(ca,3)}
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
Ve1 e1 0 {vdd}
Ve2 e2 0 {vdd}
Ve3 e3 0 {vdd}
Ve4 e4 0 {vdd}
Ve5 e5 0 {vdd}
Ve6 e6 0 {vdd}
Ve7 e7 0 {vdd}
Ve8 e8 0 {vdd}
Xdut ref_in clk_out clkl b0 b1 b2 b3 s5 s6 s7 s8 e1 e2 e3 e4 e5 e6 e7 e8 req rn rst pd hi mid lo
+ vctrl vdd 0 amrift
Cload clk_out 0 100f
Clogic clkl 0 20f
* the start: vctrl held at vf until 0.5 ns after cycle 0's edge (bench stimulus, not a block)
Vf vfn 0 {vf}
Vhold hold 0 pwl(0 {vdd} {2*T + 0.5n} {vdd} {2*T + 0.5n + tx} 0)
Sf vctrl vfn hold 0 swhold
.model swhold sw vt={vdd/2} vh=0 ron=1 roff=1e12
* the combiner's toggle flop is symmetric: start its slave node low, as a real one resolves
.ic v(xdut.xcomb.y)=0
.options method=trap klu
* only the nodes written to compare.txt are kept
.save v(ref_in) v(xdut.refd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
+ v(xdut.fb) v(vctrl)
.tran 10p {tstop} 0 25p
.control
set wr_singlescale
set wr_vecnames
run
wrdata compare.txt v(ref_in) v(xdut.refd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.fb) v(vctrl)
.endc
.end
