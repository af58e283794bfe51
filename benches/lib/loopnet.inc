* loopnet.inc: the netlist of a whole-loop bench (loop, pullin, period): the whole loop on transistors (cells/amrift.spice)
* into the 100 fF clock-tree root, with the logic as stimulus. The logic runs at 50 MHz: its ticks are reference
* edges 1, 5, 9, ... (edge j rises at j*T), and its outputs move tq = 1 ns after a tick's edge; a request raised
* at a tick is applied by the retime on the next edge.
* Parameters (the deck's .param lines): na, ea: the first state's N and enable mask (bit 0 = e1); nb, eb: the
* second's; csw: the cycle whose tick requests the second state (cycle c is edge 2 + c; a multiple of 4 lands on
* a tick; a csw past the run's end means no switch). The band codes (sources Vb0..Vb3, code 8 as written) and
* the start vctrl (Vf, held from the operating point to cycle 0) come from the deck's search: the control
* section alters them (benches/lib/setcodes.ctl) before the run's transient.
* Sequence: retime_rn releases at T/2, before the first edge. The first request rises at tick 1 and is applied
* on edge 2 = cycle 0 (band ca, sel na, enables ea); vctrl is released 0.5 ns after cycle 0's edge, once the
* retime's blank holds the PFD. The second state is set a tick before its request (the logic's set-up tick),
* the request rises at cycle csw's tick and is applied on the next edge (cycle csw + 1).
* The reference: 60 ps edges, high for T/2, rising at T, 2T, ...
.param tq=1n tx=50p
.param tsB={(csw - 2)*T + tq}
.param trq2={(csw + 2)*T + tq}
.csparam cs_tsb={tsB}
.func lbit8(c,i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
Vref ref_in 0 PULSE(0 {vdd} {T-30p} 60p 60p {T/2-60p} {T})
Vrn rn 0 PWL(0 0 {T/2} 0 {T/2+tx} {vdd})
Vreq req 0 PWL(0 0 {T+tq} 0 {T+tq+tx} {vdd} {5*T+tq} {vdd} {5*T+tq+tx} 0
+ {trq2} 0 {trq2+tx} {vdd} {trq2+4*T} {vdd} {trq2+4*T+tx} 0)
Vrst rst 0 0
Vpd pd 0 0
* band (code 8 until the control section alters it), sel and enables: the first state from the start (the
* retime is in reset until T/2, and captures it on cycle 0), the second from tsB
Vb0 b0 0 PWL(0 0 {tsB} 0 {tsB+tx} 0)
Vb1 b1 0 PWL(0 0 {tsB} 0 {tsB+tx} 0)
Vb2 b2 0 PWL(0 0 {tsB} 0 {tsB+tx} 0)
Vb3 b3 0 PWL(0 {vdd} {tsB} {vdd} {tsB+tx} {vdd})
Vs5 s5 0 PWL(0 {vdd*(na == 5)} {tsB} {vdd*(na == 5)} {tsB+tx} {vdd*(nb == 5)})
Vs6 s6 0 PWL(0 {vdd*(na == 6)} {tsB} {vdd*(na == 6)} {tsB+tx} {vdd*(nb == 6)})
Vs7 s7 0 PWL(0 {vdd*(na == 7)} {tsB} {vdd*(na == 7)} {tsB+tx} {vdd*(nb == 7)})
Vs8 s8 0 PWL(0 {vdd*(na == 8)} {tsB} {vdd*(na == 8)} {tsB+tx} {vdd*(nb == 8)})
Ve1 e1 0 PWL(0 {vdd*lbit8(ea,0)} {tsB} {vdd*lbit8(ea,0)} {tsB+tx} {vdd*lbit8(eb,0)})
Ve2 e2 0 PWL(0 {vdd*lbit8(ea,1)} {tsB} {vdd*lbit8(ea,1)} {tsB+tx} {vdd*lbit8(eb,1)})
Ve3 e3 0 PWL(0 {vdd*lbit8(ea,2)} {tsB} {vdd*lbit8(ea,2)} {tsB+tx} {vdd*lbit8(eb,2)})
Ve4 e4 0 PWL(0 {vdd*lbit8(ea,3)} {tsB} {vdd*lbit8(ea,3)} {tsB+tx} {vdd*lbit8(eb,3)})
Ve5 e5 0 PWL(0 {vdd*lbit8(ea,4)} {tsB} {vdd*lbit8(ea,4)} {tsB+tx} {vdd*lbit8(eb,4)})
Ve6 e6 0 PWL(0 {vdd*lbit8(ea,5)} {tsB} {vdd*lbit8(ea,5)} {tsB+tx} {vdd*lbit8(eb,5)})
Ve7 e7 0 PWL(0 {vdd*lbit8(ea,6)} {tsB} {vdd*lbit8(ea,6)} {tsB+tx} {vdd*lbit8(eb,6)})
Ve8 e8 0 PWL(0 {vdd*lbit8(ea,7)} {tsB} {vdd*lbit8(ea,7)} {tsB+tx} {vdd*lbit8(eb,7)})
Xdut ref_in clk_out clkl b0 b1 b2 b3 s5 s6 s7 s8 e1 e2 e3 e4 e5 e6 e7 e8 req rn rst pd hi mid lo
+ vctrl vdd 0 amrift
* the 100 fF clock-tree root; the logic's clock input
Cload clk_out 0 100f
Clogic clkl 0 20f
* the start: vctrl held at vf through a switch until 0.5 ns after cycle 0's edge (bench stimulus, not a block)
Vf vf 0 {vdd/2}
Vhold hold 0 PWL(0 {vdd} {2*T+0.5n} {vdd} {2*T+0.5n+tx} 0)
Sf vctrl vf hold 0 swhold
.model swhold sw vt={vdd/2} vh=0 ron=1 roff=1e12
