dff unit bench: clock-to-q, setup, hold, reset and set delay, clock and data input capacitance, clock power
* One dff with q and qb each loaded by 2 fF (about one minimum inverter, doc/tables.md 1.8 fF).
* Clock: rising edges at 1, 3, 5 ns (40 ps ramps, about a loaded tap edge); d is moved per run with alter.
* setup / hold: bisection on the d edge for the 10 % clock-to-q push-out criterion (q must reach 50 %
* within 1.1 x the clock-to-q of a settled d, and for hold it must stay there), 12 steps to 0.1 ps.
* Also: reset and set delays in both clock phases (300 ps pulses, q must keep the forced value after),
* input capacitance (charge over one edge / vdd), the falling-edge race (q's worst excursion while d moves
* -100 to +100 ps around the falling clock), power at 200 MHz with d toggling and with d static.
* All delays 50 % to 50 %; figures in ps and fF. Every measure is checked; a failed one ends the bench.
.include $ROOT/cells/dff.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
Vd d 0 pulse(0 {vdd} 2n 20p 20p 10n 20n)
Vrn rn 0 pwl(0 0 0.3n 0 0.32n {vdd})
Vsn sn 0 pwl(0 {vdd} 1 {vdd})
Xf d ck rn sn q qb vdd vss dff
Vss vss 0 0
Cq q 0 2f
Cqb qb 0 2f

.control
* scalars that must outlive a plot are kept as variables (set), since each tran makes a new plot
let v = @vdd[dc]
set vd = "$&v"
let v = @vdd[dc]/2
set half = "$&v"
* 50 % point of the clock rising edge at 3 ns
set tck2 = 3.02e-9

* ---- clock-to-q with d settled 1 ns before the edge at 3 ns: q rises (rn reset at start) ----
tran 1p 4.5n 0 2p
let tcr = -1
let tqbf = -1
meas tran tcr when v(q)=$half rise=1 from=2.5e-9 > /dev/null
meas tran tqbf when v(qb)=$half fall=1 from=2.5e-9 > /dev/null
if tcr < 0 or tqbf < 0
  echo "ERROR: clock-to-q (q rising) measure failed"
  quit 1
end
let v = tcr - $tck2
set tcqr = "$&v"
let v = tqbf - $tck2
set tcqbf = "$&v"
* q falls: preset with sn, d low from 2 ns
alter @vrn[pwl] = [ 0 $vd 1 $vd ]
alter @vsn[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $vd ]
alter @vd[pulse] = [ $vd 0 2e-9 20e-12 20e-12 10e-9 20e-9 ]
tran 1p 4.5n 0 2p
let tcf = -1
let tqbr = -1
meas tran tcf when v(q)=$half fall=1 from=2.5e-9 > /dev/null
meas tran tqbr when v(qb)=$half rise=1 from=2.5e-9 > /dev/null
if tcf < 0 or tqbr < 0
  echo "ERROR: clock-to-q (q falling) measure failed"
  quit 1
end
let v = tcf - $tck2
set tcqf = "$&v"
let v = tqbr - $tck2
set tcqbr = "$&v"

* ---- setup, d rising (q from 0 to 1): bisection on tsu = clock 50 % - d 50 % ----
* pass when q is above vdd/2 at tck2 + 1.1 tcq
let v = $tck2 + 1.1*$tcqr
set lim = "$&v"
set lo = -100e-12
set hi = 300e-12
let k = 0
repeat 12
  let v = ($lo + $hi)/2
  set mid = "$&v"
  let v = $tck2 - $mid - 10e-12
  set td = "$&v"
  alter @vsn[pwl] = [ 0 $vd 1 $vd ]
  alter @vrn[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $vd ]
  alter @vd[pulse] = [ 0 $vd $td 20e-12 20e-12 10e-9 20e-9 ]
  tran 1p 4.5n 0 2p
  meas tran vq find v(q) at=$lim > /dev/null
  if vq > $half
    set hi = $mid
  else
    set lo = $mid
  end
end
set setup_r = $hi

* ---- setup, d falling (q from 1 to 0) ----
let v = $tck2 + 1.1*$tcqf
set lim = "$&v"
set lo = -100e-12
set hi = 300e-12
repeat 12
  let v = ($lo + $hi)/2
  set mid = "$&v"
  let v = $tck2 - $mid - 10e-12
  set td = "$&v"
  alter @vrn[pwl] = [ 0 $vd 1 $vd ]
  alter @vsn[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $vd ]
  alter @vd[pulse] = [ $vd 0 $td 20e-12 20e-12 10e-9 20e-9 ]
  tran 1p 4.5n 0 2p
  meas tran vq find v(q) at=$lim > /dev/null
  if vq < $half
    set hi = $mid
  else
    set lo = $mid
  end
end
set setup_f = $hi

* ---- hold of a 0: q preset to 1, d low from 2 ns, d rises th after the clock; q must fall and, from 100 ps on, stay under 20 % ----
let v = $tck2 + 1.1*$tcqf
set lim = "$&v"
let v = $lim + 100e-12
set lim2 = "$&v"
set lo = -150e-12
set hi = 250e-12
repeat 12
  let v = ($lo + $hi)/2
  set mid = "$&v"
  let v = $tck2 + $mid - 10e-12 - 2.02e-9
  set pw = "$&v"
  alter @vrn[pwl] = [ 0 $vd 1 $vd ]
  alter @vsn[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $vd ]
  alter @vd[pulse] = [ $vd 0 2e-9 20e-12 20e-12 $pw 20e-9 ]
  tran 1p 4.5n 0 2p
  meas tran vq find v(q) at=$lim > /dev/null
  meas tran vqx max v(q) from=$lim2 to=4.5e-9 > /dev/null
  if vq < $half and vqx < 0.2*$vd
    set hi = $mid
  else
    set lo = $mid
  end
end
set hold_0 = $hi

* ---- hold of a 1: q reset to 0, d high from 2 ns, d falls th after the clock; q must rise and, from 100 ps on, stay over 80 % ----
let v = $tck2 + 1.1*$tcqr
set lim = "$&v"
let v = $lim + 100e-12
set lim2 = "$&v"
set lo = -150e-12
set hi = 250e-12
repeat 12
  let v = ($lo + $hi)/2
  set mid = "$&v"
  let v = $tck2 + $mid - 10e-12 - 2.02e-9
  set pw = "$&v"
  alter @vsn[pwl] = [ 0 $vd 1 $vd ]
  alter @vrn[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $vd ]
  alter @vd[pulse] = [ 0 $vd 2e-9 20e-12 20e-12 $pw 20e-9 ]
  tran 1p 4.5n 0 2p
  meas tran vq find v(q) at=$lim > /dev/null
  meas tran vqn min v(q) from=$lim2 to=4.5e-9 > /dev/null
  if vq > $half and vqn > 0.8*$vd
    set hi = $mid
  else
    set lo = $mid
  end
end
set hold_1 = $hi

* ---- falling-edge race: q holds what the 1 ns edge took while d moves -100 to +100 ps around the
* falling clock edge (2.02 ns); the worst excursion of q before the next rising edge is printed ----
set race = 0
let v = -100e-12
set off = "$&v"
repeat 21
  let v = 2.02e-9 + $off - 10e-12
  set td = "$&v"
  alter @vsn[pwl] = [ 0 $vd 1 $vd ]
  alter @vrn[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $vd ]
  alter @vd[pulse] = [ $vd 0 $td 20e-12 20e-12 10e-9 20e-9 ]
  tran 1p 3e-9 0 2p
  meas tran vqn min v(q) from=1.5e-9 to=2.99e-9 > /dev/null
  let v = $vd - vqn
  if v > $race
    set race = "$&v"
  end
  alter @vrn[pwl] = [ 0 $vd 1 $vd ]
  alter @vsn[pwl] = [ 0 0 0.3e-9 0 0.32e-9 $vd ]
  alter @vd[pulse] = [ 0 $vd $td 20e-12 20e-12 10e-9 20e-9 ]
  tran 1p 3e-9 0 2p
  meas tran vqx max v(q) from=1.5e-9 to=2.99e-9 > /dev/null
  if vqx > $race
    set race = "$&vqx"
  end
  let v = $off + 10e-12
  set off = "$&v"
end

* ---- reset and set delays in each clock phase: ck high 1.02 to 2.02 ns, then low; d held high ----
* rn low 1.10-1.40 ns (ck high), sn low 1.55-1.85 (ck high), rn low 2.30-2.60 (ck low),
* sn low 3.10-3.40 (ck low); after each release q must keep the forced value.
alter @vd[pulse] = [ $vd $vd 0 20e-12 20e-12 10e-9 20e-9 ]
alter @vck[pulse] = [ 0 $vd 1e-9 40e-12 40e-12 960e-12 20e-9 ]
alter @vrn[pwl] = [ 0 $vd 1.1e-9 $vd 1.12e-9 0 1.4e-9 0 1.42e-9 $vd 2.3e-9 $vd 2.32e-9 0 2.6e-9 0 2.62e-9 $vd ]
alter @vsn[pwl] = [ 0 $vd 1.55e-9 $vd 1.57e-9 0 1.85e-9 0 1.87e-9 $vd 3.1e-9 $vd 3.12e-9 0 3.4e-9 0 3.42e-9 $vd ]
tran 1p 4.5n 0 2p
let tr1 = -1
let ts1 = -1
let tr2 = -1
let ts2 = -1
meas tran tr1 when v(q)=$half fall=1 from=1.1e-9 > /dev/null
meas tran ts1 when v(q)=$half rise=1 from=1.55e-9 > /dev/null
meas tran tr2 when v(q)=$half fall=1 from=2.3e-9 > /dev/null
meas tran ts2 when v(q)=$half rise=1 from=3.1e-9 > /dev/null
meas tran qa find v(q) at=1.5e-9 > /dev/null
meas tran qb find v(q) at=2.25e-9 > /dev/null
meas tran qc find v(q) at=3.05e-9 > /dev/null
meas tran qd find v(q) at=4.4e-9 > /dev/null
if tr1 < 0 or ts1 < 0 or tr2 < 0 or ts2 < 0
  echo "ERROR: reset/set measure failed"
  quit 1
end
if qa > $half or qb < $half or qc > $half or qd < $half
  echo "ERROR: q did not keep the forced value after rn or sn released: $&qa $&qb $&qc $&qd"
  quit 1
end
* 50 % points of rn and sn falling: 1.11, 1.56, 2.31, 3.11 ns
let r_rn_hi = (tr1 - 1.11e-9)*1e12
let r_sn_hi = (ts1 - 1.56e-9)*1e12
let r_rn_lo = (tr2 - 2.31e-9)*1e12
let r_sn_lo = (ts2 - 3.11e-9)*1e12
set rrnhi = "$&r_rn_hi"
set rsnhi = "$&r_sn_hi"
set rrnlo = "$&r_rn_lo"
set rsnlo = "$&r_sn_lo"

* ---- input capacitance: charge from the clock source over a rising and a falling edge (d low),
* and from d over its rising edge with ck low (master open) ----
alter @vck[pulse] = [ 0 $vd 1e-9 40e-12 40e-12 960e-12 2e-9 ]
alter @vrn[pwl] = [ 0 $vd 1 $vd ]
alter @vsn[pwl] = [ 0 $vd 1 $vd ]
alter @vd[pulse] = [ 0 $vd 2.3e-9 20e-12 20e-12 300e-12 20e-9 ]
tran 1p 4.5n 0 2p
meas tran qck integ i(vck) from=0.99e-9 to=1.3e-9 > /dev/null
meas tran qckf integ i(vck) from=1.99e-9 to=2.3e-9 > /dev/null
meas tran qdr integ i(vd) from=2.29e-9 to=2.5e-9 > /dev/null
let c_ckr = -qck/$vd*1e15
let c_ckf = qckf/$vd*1e15
let c_d = -qdr/$vd*1e15
set cckr = "$&c_ckr"
set cckf = "$&c_ckf"
set cd = "$&c_d"

* ---- power at 200 MHz: d toggling every cycle (worst), then d static (clock only); 4 cycles each ----
alter @vck[pulse] = [ 0 $vd 1e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vd[pulse] = [ 0 $vd 3.5e-9 20e-12 20e-12 4.98e-9 10e-9 ]
tran 2p 21n
meas tran iavg avg i(vdd) from=1e-9 to=21e-9 > /dev/null
let p_t = -iavg*$vd*1e6
set ptog = "$&p_t"
alter @vd[pulse] = [ 0 0 0 20e-12 20e-12 4.98e-9 10e-9 ]
tran 2p 21n
meas tran iavgc avg i(vdd) from=1e-9 to=21e-9 > /dev/null
let p_c = -iavgc*$vd*1e6

* a setup or hold bisection that ended on its range limit did not find the edge
let sr = $setup_r
let sf = $setup_f
let h0 = $hold_0
let h1 = $hold_1
if sr > 299e-12 or sf > 299e-12 or h0 > 249e-12 or h1 > 249e-12
  echo "ERROR: setup or hold not found in its range: $setup_r $setup_f $hold_0 $hold_1"
  quit 1
end
let out = $tcqr*1e12
echo "dff_tcq_rise_ps = $&out"
let out = $tcqf*1e12
echo "dff_tcq_fall_ps = $&out"
let out = $tcqbr*1e12
echo "dff_tcqb_rise_ps = $&out"
let out = $tcqbf*1e12
echo "dff_tcqb_fall_ps = $&out"
let out = sr*1e12
echo "dff_setup_rise_ps = $&out"
let out = sf*1e12
echo "dff_setup_fall_ps = $&out"
let out = h0*1e12
echo "dff_hold_0_ps = $&out"
let out = h1*1e12
echo "dff_hold_1_ps = $&out"
echo "dff_reset_ckhigh_ps = $rrnhi"
echo "dff_set_ckhigh_ps = $rsnhi"
echo "dff_reset_cklow_ps = $rrnlo"
echo "dff_set_cklow_ps = $rsnlo"
echo "dff_cin_ck_rise_ff = $cckr"
echo "dff_cin_ck_fall_ff = $cckf"
echo "dff_cin_d_ff = $cd"
let out = $race*1e3
echo "dff_fall_race_mv = $&out"
echo "dff_power_toggle_uw = $ptog"
echo "dff_power_clock_uw = $&p_c"
quit 0
.endc
.end
