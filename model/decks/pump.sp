Amrift model deck: the pump's charge per reference cycle Q(e) and the loop capacitance
* Amrift architecture, Loop equations: Q(e) measured on pfd + reshaper + cp, with boost. On the
* corner's transistors: pfd, reshaper and cp (with its 3 pF MIM). Its bias currents are ideal sinks
* at the values the bias deck measured on the corner's bias and lbias (icp = k*I_u at this vctrl,
* {icp}; ibc, {ibc}): vctrl is held, so they are steady, and the two blocks cost a third of the run.
* vmid ideal at VDD/2 and the window comparator's three input gates on vctrl as kit gate pairs (the
* comparator itself made the time step collapse: 10 ns of this deck took 76 s with it and 8.7 s
* without it, through vmid, which it shares with the pump). vctrl is
* held at {vc} by an ideal source through a switch and a meter. refd (ideal, 40 ps edges, high for
* 2.46 ns) rises every reference period from 5 ns on, {np} times; fb and sel come from the stimulus
* file that the model script writes (stim.inc: fb rises at refd + e_k, and the one-hot sel of each
* period). The script integrates the meter's current over each period, from T/2 before refd to T/2
* after it: the charge into vctrl (e > 0: fb late, the line too slow, charge up). Each e is held for
* two periods and the second is read, so the pump's tails are those of a steady state. Then, with
* refd and fb quiet, the lock detector's forces are held with weak high, vctrl still held: upper
* from tw to tw + 4 ns, then lower to tw + 8 ns (the script averages the meter's current over the
* last 2 ns of each: the weak up and down currents); then the switch opens and an ideal 20 uA flows
* into vctrl for 10 ns: C = 200 fC over vctrl's rise. Time step: {ts} (most {tm}). The run stops at
* {tend}: after the capacitance probe, or at tw for the small-error run, which reads its periods alone.
.include $HEADER
.include $NETLIST
.include stim.inc
.param vc=0.9 np=30 ts=5p tm=10p icp=26u ibc=10u
.param tw={5n + np*5n + 2n}
.param tq={tw + 9n}
.param tend={tq + 14n}
Vdd vdd 0 {vdd}
Iicp icp 0 {icp}
Iibc ibc 0 {ibc}
Vvm vmid 0 {vdd/2}
* the window comparator's input devices (nfet W 4 L 1, source and drain on vss: an upper bound on
* their gate load)
XMw1 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
XMw2 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
XMw3 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
Vrx rx 0 pulse(0 1 5n 40p 40p 2.46n 5n {np})
Er refd 0 rx 0 {vdd}
Ef fb 0 fx 0 {vdd}
Es5 s5 0 s5x 0 {vdd}
Es6 s6 0 s6x 0 {vdd}
Es7 s7 0 s7x 0 {vdd}
Es8 s8 0 s8x 0 {vdd}
Vup upper 0 pwl(0 0 {tw} 0 {tw + 20p} {vdd} {tw + 4n} {vdd} {tw + 4.02n} 0)
Vlo lower 0 pwl(0 0 {tw + 4n} 0 {tw + 4.02n} {vdd} {tw + 8n} {vdd} {tw + 8.02n} 0)
Vwk weak 0 pwl(0 0 {tw - 0.1n} 0 {tw - 0.08n} {vdd} {tw + 8.1n} {vdd} {tw + 8.12n} 0)
Vbk blank 0 0
Vrs rst 0 0
Xpfd refd fb upper lower blank up dn vdd 0 pfd
Xrs up dn rup rupb rdn rdnb vdd 0 reshaper
Xcp rup rupb rdn rdnb weak icp ibc rst vmid s5 s6 s7 s8 vctrl vdd 0 cp
* the hold: source, meter (i(Vmet) > 0 into vctrl), switch open from tq on
Vset vs 0 {vc}
Vmet vs vsm 0
Vhold hold 0 pwl(0 1 {tq} 1 {tq + 10p} 0)
Shold vsm vctrl hold 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=1 roff=1e14
* the capacitance probe: 20 uA into vctrl from tq + 1 ns for 10 ns
Iinj 0 vctrl pwl(0 0 {tq + 1n} 0 {tq + 1.01n} 20u {tq + 11n} 20u {tq + 11.01n} 0)
* SPARSE, not KLU: with KLU the transient stopped at 65 ps (time step too small at the pump's act/actb)
.options method=trap sparse
* only the vectors written to pump_q.txt are kept
.save vmet#branch v(vctrl)
.tran {ts} {tend} 0 {tm}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump_q.txt i(Vmet) v(vctrl)
.endc
.end
