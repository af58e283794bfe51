* tapgen: behavioural tap of the spe bench: the o2 node of a delay cell whose wavefronts come once a
* reference period T = 5 ns, with a phase that node ph sets (ns as volts): o2 rises through VDD/2 at
* time = ph + m T and falls at ph + (m + 1/2) T. The edge is a tanh of a sine, so it is a smooth function of
* time and of ph (no state, no integration error: a delay that the time step cannot move), with a 10-90 %
* time of 1.748 ns / asl (asl in volts: asl = 11.65 gives 150 ps, the order of a cell's o2 edge).
* Ports: o2 (driven by an ideal source, as the cell's sense inverter drives its o2), ph (ns), asl (edge
* steepness), vdd (the swing), vss.
.subckt tapgen o2 ph asl vdd vss
Bo o2 vss V = v(vdd, vss)/2*(1 + tanh(v(asl, vss)*sin(6.283185307*(time*1e9 - v(ph, vss))/5)))
.ends tapgen
