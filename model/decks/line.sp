Amrift model deck: stage delay of the line against the band code at one control voltage
* Amrift architecture, Loop equations: tau(n, V) = C_s*V_sw/(n*I_u(V)) + t_b, and d = N*tau plus the
* multiplexers' path difference. One stage of the line on the corner's transistors, between two
* stages like it, with every node loaded as vcdl loads a tap: lbias (fed by the bias block) sets vn
* and vp from vctrl, held at {vc}. Cell A (driven by the reference receiver) stands for cell 0: its
* output a carries c0's load (the dummy multiplexer, a combiner input, two flop clocks, 10 fF of
* wire) and feeds the dummy multiplexer (refd). Cell B is the stage under test: its output b carries
* t8's load (the feedback multiplexer, selected by s8, three more multiplexer inputs, a combiner
* input, two flop clocks, 10 fF, and cell C's input). The band code steps through the codes of the
* stimulus file the model script writes (stim.inc: the sources Vb0..Vb3), {nc} reference periods from
* 5 ns on, one a code (two a measured code at the lowest control voltage; the first code also before),
* changing 1 ns before the reference edge, so the edge launched in each period sees one code in both
* cells. The model script follows each edge through the stage from
* the written waveforms (ref, then a, then b, then fb; refd after a): tau = b - a, and the
* multiplexers' difference delta = (fb - b) - (refd - a), so the N-stage delay is N*tau + delta.
* icp (the pump's current, k*I_u) is written too.
.include $HEADER
.include $NETLIST
.include stim.inc
.param vc=0.9 nc=16
.param tstop={5n + nc*5n}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd ibl ibc ibw vdd 0 bias
* ibc and ibw sink from diodes as in the pump and the window comparator (W 5 L 1)
XMdc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
Vc vctrl 0 {vc}
Xlb vctrl ibl vn vp icp vdd 0 lbias
* the pump's diode on icp (cp.spice: W 12 L 1, four fingers, behind its supply switch), through a meter
Vim vdd vdp 0
XMpsd pdd 0 vdp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=4
XMpd icp icp pdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
* reference: 200 MHz, rail to rail, 60 ps edges, rising at 1 ns + k*5 ns, through the receiver
Vin rin 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
Xrx rin ref clkl vdd 0 refrx
Cclkl clkl 0 20f
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
XA ref a vn vp b0 b1 b2 b3 vdd 0 dcell
XB a b vn vp b0 b1 b2 b3 vdd 0 dcell
XC b c vn vp b0 b1 b2 b3 vdd 0 dcell
Xdum a a a a s5 s6 s7 s8 refd vdd 0 fbmux
Xmux 0 0 0 b s5 s6 s7 s8 fb vdd 0 fbmux
* kit gate pairs (source and drain on their own rail) for the loads that vcdl and the loop put on a tap
.subckt gpair x vdd vss wn=0.42 wp=0.42
XMn vss x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends gpair
* a (as c0): dummy multiplexer (above), combiner input (n 1.26 / p 1.06), two flop clocks, wire
Xac a vdd 0 gpair wn=1.26 wp=1.06
Xaf1 a vdd 0 gpair
Xaf2 a vdd 0 gpair
Cwa a 0 10f
* b (as t8): cell C and the multiplexer (above), three multiplexer inputs, combiner input, two flop clocks, wire
Xbm1 b vdd 0 gpair wn=0.84 wp=1.68
Xbm2 b vdd 0 gpair wn=0.84 wp=1.68
Xbm3 b vdd 0 gpair wn=0.84 wp=1.68
Xbc b vdd 0 gpair wn=1.26 wp=1.06
Xbf1 b vdd 0 gpair
Xbf2 b vdd 0 gpair
Cwb b 0 10f
* c: a stage output like the others (combiner input, flop clocks, four multiplexer inputs, wire)
Xcc c vdd 0 gpair wn=1.26 wp=1.06
Xcf1 c vdd 0 gpair
Xcf2 c vdd 0 gpair
Xcm1 c vdd 0 gpair wn=0.84 wp=1.68
Xcm2 c vdd 0 gpair wn=0.84 wp=1.68
Xcm3 c vdd 0 gpair wn=0.84 wp=1.68
Xcm4 c vdd 0 gpair wn=0.84 wp=1.68
Cwc c 0 10f
* refd and fb: a pfd input each (n 0.84 / p 1) and 5 fF of wire, as in vcdl
Xpr refd vdd 0 gpair wn=0.84 wp=1
Xpf fb vdd 0 gpair wn=0.84 wp=1
Cwr refd 0 5f
Cwf fb 0 5f
.options method=trap klu
* only the vectors written to line.txt are kept
.save vim#branch v(ref) v(a) v(b) v(fb) v(refd)
.tran 5p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata line.txt i(Vim) v(ref) v(a) v(b) v(fb) v(refd)
.endc
.end
