* setcodes.ctl: give a whole-loop run (benches/lib/loopnet.inc) the search's results, after benches/lib/search.ctl
* and before the run's transient: the band sources Vb0..Vb3 step from code const.sr_ca to const.sr_cb at the
* second state's set-up tick (cs_tsb, from loopnet.inc), and Vf holds vctrl at const.sr_vf until cycle 0.
* In (string variables): sc_vdd (V).
let sc_t1 = cs_tsb
let sc_t2 = cs_tsb + 50e-12
let sc_a = (floor(const.sr_ca/1) - 2*floor(const.sr_ca/2))*$sc_vdd
let sc_b = (floor(const.sr_cb/1) - 2*floor(const.sr_cb/2))*$sc_vdd
alter @vb0[pwl] = [ 0 $&sc_a $&sc_t1 $&sc_a $&sc_t2 $&sc_b ]
let sc_a = (floor(const.sr_ca/2) - 2*floor(const.sr_ca/4))*$sc_vdd
let sc_b = (floor(const.sr_cb/2) - 2*floor(const.sr_cb/4))*$sc_vdd
alter @vb1[pwl] = [ 0 $&sc_a $&sc_t1 $&sc_a $&sc_t2 $&sc_b ]
let sc_a = (floor(const.sr_ca/4) - 2*floor(const.sr_ca/8))*$sc_vdd
let sc_b = (floor(const.sr_cb/4) - 2*floor(const.sr_cb/8))*$sc_vdd
alter @vb2[pwl] = [ 0 $&sc_a $&sc_t1 $&sc_a $&sc_t2 $&sc_b ]
let sc_a = (floor(const.sr_ca/8) - 2*floor(const.sr_ca/16))*$sc_vdd
let sc_b = (floor(const.sr_cb/8) - 2*floor(const.sr_cb/16))*$sc_vdd
alter @vb3[pwl] = [ 0 $&sc_a $&sc_t1 $&sc_a $&sc_t2 $&sc_b ]
let sc_a = const.sr_vf
alter vf dc = $&sc_a
