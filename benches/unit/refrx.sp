Amrift unit bench: refrx (reference receiver) over temperature: delay, edges, duty error, power, input capacitance
* Run at a corner (benches/unit.sh): its process and supply; the deck steps the temperature over -40, 25 and 125 C.
* Three copies of the block, each fed a 200 MHz rail-to-rail clock with 100 ps linear edges (0 to 100 %),
* at input duty 50 % (X50, own supply for the power), 45 % (X45) and 55 % (X55); ref loaded with 40 fF and
* clkl with 20 fF. Measured on the third cycle (input rise at 11 ns) at VDD/2 (edges 20-80 % and 10-90 %).
* Figures at each temperature T (m40, 25, 125): d_rise_ps_T, d_fall_ps_T (in to ref, rising and falling, X50);
* ref_tr_ps_T, ref_tf_ps_T (20-80 %); ref_tr90_ps_T, ref_tf90_ps_T (10-90 %); clkl_d_rise_ps_T, clkl_d_fall_ps_T,
* clkl_tr_ps_T, clkl_tf_ps_T; duty_err_pct_T (largest |ref duty - input duty| over the three copies, in % of the
* period); clkl_duty_err_pct_T (the same on clkl); p_uw_T (X50 mean supply power over one period); cin_ff_T (input
* charge over one input rise / VDD). Worst over temperature: d_min_ps, d_max_ps (ref, both edges), duty_err_pct,
* clkl_duty_err_pct, edge_max_ps (ref 10-90 %), p_uw (largest).
* Limits (the block's datasheet figures): duty error at most 0.5 % of the period on ref and clkl (25 ps, a tenth of
* the lock detector's margin for input duty 45 to 55 %); ref's 10-90 % edges at most 120 ps. Each measure is preset
* to a sentinel and checked: one that finds nothing, or a figure over its limit, prints an Error and fails the bench.
.include $ROOT/cells/refrx.spice
.param tp=5n tr=100p
Vdd vdd 0 {vdd}
V50 vdd50 0 {vdd}
Vi50 i50 0 pulse(0 {vdd} 1n {tr} {tr} {0.50*tp-tr} {tp})
Vi45 i45 0 pulse(0 {vdd} 1n {tr} {tr} {0.45*tp-tr} {tp})
Vi55 i55 0 pulse(0 {vdd} 1n {tr} {tr} {0.55*tp-tr} {tp})
Vq i50 in50 0
X50 in50 ref50 clkl50 vdd50 0 refrx
X45 i45 ref45 clkl45 vdd 0 refrx
X55 i55 ref55 clkl55 vdd 0 refrx
C50r ref50 0 40f
C50c clkl50 0 20f
C45r ref45 0 40f
C45c clkl45 0 20f
C55r ref55 0 40f
C55c clkl55 0 20f
.options method=trap
.control
set u = _
set errors = 0
set dmin = 1e3
set dmax = 0
set emax = 0
set ecmax = 0
set edmax = 0
set pmax = 0
foreach t -40 25 125
  option temp=$t
  set tn = $t
  if $t < 0
    let a = -$t
    set tn = m$&a
  end
  tran 1p 27n
  let vd = v(vdd)[0]
  let vh = vd/2
  let v1 = vd*0.1
  let v2 = vd*0.2
  let v8 = vd*0.8
  let v9 = vd*0.9
  * delays (trig input at VDD/2, targ output at VDD/2, third edge) and edges (third edge)
  foreach f d_rise d_fall clkl_d_rise clkl_d_fall ref_tr ref_tf ref_tr90 ref_tf90 clkl_tr clkl_tf
    let r = -1
    strcmp sc $f d_rise
    if $sc = 0
      meas tran r trig v(i50) val=$&vh rise=3 targ v(ref50) val=$&vh rise=3 > /dev/null
    end
    strcmp sc $f d_fall
    if $sc = 0
      meas tran r trig v(i50) val=$&vh fall=3 targ v(ref50) val=$&vh fall=3 > /dev/null
    end
    strcmp sc $f clkl_d_rise
    if $sc = 0
      meas tran r trig v(i50) val=$&vh rise=3 targ v(clkl50) val=$&vh rise=3 > /dev/null
    end
    strcmp sc $f clkl_d_fall
    if $sc = 0
      meas tran r trig v(i50) val=$&vh fall=3 targ v(clkl50) val=$&vh fall=3 > /dev/null
    end
    strcmp sc $f ref_tr
    if $sc = 0
      meas tran r trig v(ref50) val=$&v2 rise=3 targ v(ref50) val=$&v8 rise=3 > /dev/null
    end
    strcmp sc $f ref_tf
    if $sc = 0
      meas tran r trig v(ref50) val=$&v8 fall=3 targ v(ref50) val=$&v2 fall=3 > /dev/null
    end
    strcmp sc $f ref_tr90
    if $sc = 0
      meas tran r trig v(ref50) val=$&v1 rise=3 targ v(ref50) val=$&v9 rise=3 > /dev/null
    end
    strcmp sc $f ref_tf90
    if $sc = 0
      meas tran r trig v(ref50) val=$&v9 fall=3 targ v(ref50) val=$&v1 fall=3 > /dev/null
    end
    strcmp sc $f clkl_tr
    if $sc = 0
      meas tran r trig v(clkl50) val=$&v2 rise=3 targ v(clkl50) val=$&v8 rise=3 > /dev/null
    end
    strcmp sc $f clkl_tf
    if $sc = 0
      meas tran r trig v(clkl50) val=$&v8 fall=3 targ v(clkl50) val=$&v2 fall=3 > /dev/null
    end
    if r = -1
      echo "Error: measure $f found nothing at $t C"
      set errors = 1
    end
    let q = r*1e12
    let $f = q
    echo $f$u$tn = $&q
  end
  * duty: high time over the period, cycle 3 to 4, for the input and both outputs of each copy
  foreach x i50 i45 i55 ref50 ref45 ref55 clkl50 clkl45 clkl55
    let h = -1
    meas tran h trig v($x) val=$&vh rise=3 targ v($x) val=$&vh fall=3 > /dev/null
    let p = -1
    meas tran p trig v($x) val=$&vh rise=3 targ v($x) val=$&vh rise=4 > /dev/null
    if h = -1
      echo "Error: no high time on $x at $t C"
      set errors = 1
    end
    if p = -1
      echo "Error: no period on $x at $t C"
      set errors = 1
    end
    let d_$x = h/p*100
  end
  let e1 = max(abs(d_ref50 - d_i50), max(abs(d_ref45 - d_i45), abs(d_ref55 - d_i55)))
  let e2 = max(abs(d_clkl50 - d_i50), max(abs(d_clkl45 - d_i45), abs(d_clkl55 - d_i55)))
  echo duty_err_pct$u$tn = $&e1
  echo clkl_duty_err_pct$u$tn = $&e2
  let r = 1
  meas tran r avg i(V50) from=16n to=21n > /dev/null
  if r = 1
    echo "Error: no supply current at $t C"
    set errors = 1
  end
  let pw = -r*vd*1e6
  echo p_uw$u$tn = $&pw
  let r = 1
  meas tran r integ i(Vq) from=10.9n to=11.4n > /dev/null
  if r = 1
    echo "Error: no input charge at $t C"
    set errors = 1
  end
  let c = abs(r)/vd*1e15
  echo cin_ff$u$tn = $&c
  * worst over temperature
  foreach x d_rise d_fall
    let q = $x
    if q < $dmin
      set dmin = $&q
    end
    if q > $dmax
      set dmax = $&q
    end
  end
  if e1 > $emax
    set emax = $&e1
  end
  if e2 > $ecmax
    set ecmax = $&e2
  end
  let q = max(ref_tr90, ref_tf90)
  if q > $edmax
    set edmax = $&q
  end
  if pw > $pmax
    set pmax = $&pw
  end
end
echo d_min_ps = $dmin
echo d_max_ps = $dmax
echo duty_err_pct = $emax
echo clkl_duty_err_pct = $ecmax
echo edge_max_ps = $edmax
echo p_uw = $pmax
if $emax > 0.5
  echo "Error: ref duty error above 0.5 %"
end
if $ecmax > 0.5
  echo "Error: clkl duty error above 0.5 %"
end
if $edmax > 120
  echo "Error: ref 10-90 % edge above 120 ps"
end
if $errors > 0
  echo "Error: a measure found nothing"
end
.endc
.end
