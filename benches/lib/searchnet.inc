* searchnet.inc: the stimulus of a whole-loop bench's second circuit (benches/lib/mksearch.sh writes it): the
* line alone, as the loop holds it (benches/lib/lineload.spice), with its own sources, on which
* benches/lib/search.ctl runs the band search and the start trials in one transient (design review RL-6). The sources are DC and the control section alters
* them between trials: band (Vsb0..Vsb3, code 8 at the start), sel (Vss5..Vss8, N = 8), vctrl (Vsv, VDD/2).
* The reference launches an edge every T from 2 ns on, high for T/2 with 60 ps edges, as the loop's.
Vdd vdd 0 {vdd}
Vsr ref_in 0 PULSE(0 {vdd} {2n-30p} 60p 60p {T/2-60p} {T})
Vsb0 b0 0 0
Vsb1 b1 0 0
Vsb2 b2 0 0
Vsb3 b3 0 {vdd}
Vss5 s5 0 0
Vss6 s6 0 0
Vss7 s7 0 0
Vss8 s8 0 {vdd}
Vsv vctrl 0 {vdd/2}
Xdut ref_in vctrl b0 b1 b2 b3 s5 s6 s7 s8 clkl vdd 0 lineload
* the logic's clock input, as in the loop
Clogic clkl 0 20f
