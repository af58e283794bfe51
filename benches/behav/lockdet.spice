* lockdet stand-in: three flops sample ref on taps (2, 4, 6 for N = 8, 7; 2, 3, 4 for N = 6, 5);
* active = Q1 & !Q3, lower = Q1 & Q2 & Q3, upper = neither (reference thesis, Table 3.2); fup
* forces upper, fdn forces lower, and either presets the flops to the active pattern (Q1 = 1, Q3 = 0).
.subckt lockdet ref t2 t3 t4 t6 s5 s6 s7 s8 fup fdn upper lower vdd vss
Ain [ref t2 t3 t4 t6 s5 s6 s7 s8 fup fdn] [dref d2 d3 d4 d6 d5 ds6 d7 d8 dfu dfd] bh_adc
Along [d7 d8] dlong bh_or
Ashort dlong dshort bh_inv
Ac2a [dlong d4] c2a bh_and
Ac2b [dshort d3] c2b bh_and
Ac2 [c2a c2b] dc2 bh_or
Ac3a [dlong d6] c3a bh_and
Ac3b [dshort d4] c3b bh_and
Ac3 [c3a c3b] dc3 bh_or
Afrc [dfu dfd] dfrc bh_or
Alo lo0 bh_lo
Aq1 dref d2 dfrc lo0 q1 q1b bh_dff
Aq2 dref dc2 lo0 lo0 q2 q2b bh_dff
Aq3 dref dc3 lo0 dfrc q3 q3b bh_dff
Aact [q1 q3b] act bh_and
Alow3 [q1 q2 q3] low0 bh_and
Anfu dfu nfu bh_inv
Anfd dfd nfd bh_inv
Alow1 [low0 nfu] low1 bh_and
Alow [low1 dfd] dlow bh_or
Aup0 [act low0] actlow bh_or
Aup1 actlow up0 bh_inv
Aup2 [up0 nfd] up1 bh_and
Aup [up1 dfu] dupper bh_or
Aout [dupper dlow] [upper lower] bh_dac
.ends lockdet
