lockdet unit bench: lock-detector regions per N at reference duty 45, 50, 55 %, and the force timing
* Ideal taps: tap k is ref delayed by k*d/N (40 ps edges, same duty), for a line delay d = x*T, T = 5 ns.
* For each N and duty: a coarse sweep of x from 0.3 (steps of 0.2 to 2.1, then 0.5 to N/2 + 0.8)
* classifies each point (lower, active, upper) from the outputs over the period that starts 5 ns after
* the last tap's first edge; then the two region edges are bisected (7 steps) to 0.002 T.
* Printed, in units of T: lo (lower below it), hi (upper above it), top (the first coarse point above
* hi that is no longer upper, or the end of the sweep if upper lasts to it). A point with both outputs
* high, an output that moves in steady state, or a region out of order (lower after active, active
* after upper, below top) counts in lockdet_errors, which must be 0.
* For N = 8 and 7 a fine scan (steps of 0.025) from x = 1.6 (N = 8) or 1.5 (N = 7) prints the first
* and last point that is not upper (pocket_lo, pocket_hi; 0 if none): false regions inside upper.
* Then, at N = 8 and x = 1 (active): fup for 2.2 ns, later fdn for 2.2 ns; from x = 0.5 (lower): fup.
.include $ROOT/cells/dff.spice
.include $ROOT/cells/lockdet.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 pulse(0 {vdd} 0 40p 40p 2.46n 5n)
Vt2 t2 0 pulse(0 {vdd} 1.25n 40p 40p 2.46n 5n)
Vt3 t3 0 pulse(0 {vdd} 1.875n 40p 40p 2.46n 5n)
Vt4 t4 0 pulse(0 {vdd} 2.5n 40p 40p 2.46n 5n)
Vt6 t6 0 pulse(0 {vdd} 3.75n 40p 40p 2.46n 5n)
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
* fup presets the flops to the active pattern at the start of every run
Vfup fup 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
Vfdn fdn 0 pwl(0 0 1 0)
X1 ref t2 t3 t4 t6 s5 s6 s7 s8 fup fdn upper lower vdd vss lockdet
* the pfd's upper and lower inputs (estimate)
Cu upper 0 3f
Cl lower 0 3f

.control
save v(upper) v(lower) v(fup) v(fdn)
let v = @vdd[dc]
set vd = "$&v"
let v = @vdd[dc]/2
set half = "$&v"
set errors = 0
set mmin = 1
set lomax = 0
foreach n 8 7 6 5
  alter @vs5[dc] = 0
  alter @vs6[dc] = 0
  alter @vs7[dc] = 0
  alter @vs8[dc] = 0
  if $n = 8
    alter @vs8[dc] = $vd
  end
  if $n = 7
    alter @vs7[dc] = $vd
  end
  if $n = 6
    alter @vs6[dc] = $vd
  end
  if $n = 5
    alter @vs5[dc] = $vd
  end
  foreach duty 45 50 55
    let v = $duty*0.01*5e-9 - 40e-12
    set pw = "$&v"
    alter @vref[pulse] = [ 0 $vd 0 40e-12 40e-12 $pw 5e-9 ]
    * ---- coarse sweep: state 0 = only lower seen so far, 1 = active seen, 2 = upper seen, 3 = past top ----
    set state = 0
    set b1lo = 0
    set b1hi = 0
    set b2lo = 0
    set b2hi = 0
    set top = 0
    set dx = 0.2
    let v = 0.3
    set x = "$&v"
    let xend = $n/2 + 0.8
    set xe = "$&xend"
    while $x < $xe
      let tau = $x*5e-9/$n
      let v2 = 2*tau
      let v3 = 3*tau
      let v4 = 4*tau
      let v6 = 6*tau
      let vs = 6*tau + 10e-9
      let vl = 6*tau + 5e-9
      set s2 = "$&v2"
      set s3 = "$&v3"
      set s4 = "$&v4"
      set s6 = "$&v6"
      set ts = "$&vs"
      set tl = "$&vl"
      alter @vt2[pulse] = [ 0 $vd $s2 40e-12 40e-12 $pw 5e-9 ]
      alter @vt3[pulse] = [ 0 $vd $s3 40e-12 40e-12 $pw 5e-9 ]
      alter @vt4[pulse] = [ 0 $vd $s4 40e-12 40e-12 $pw 5e-9 ]
      alter @vt6[pulse] = [ 0 $vd $s6 40e-12 40e-12 $pw 5e-9 ]
      tran 5p $ts 0 20p
      meas tran ux max v(upper) from=$tl to=$ts > /dev/null
      meas tran un min v(upper) from=$tl to=$ts > /dev/null
      meas tran lx max v(lower) from=$tl to=$ts > /dev/null
      meas tran ln min v(lower) from=$tl to=$ts > /dev/null
      set ux = "$&ux"
      set un = "$&un"
      set lx = "$&lx"
      set ln = "$&ln"
      destroy all
      * class: -1 lower, 0 active, 1 upper, 9 error
      let cl = 9
      if $un > $half and $lx < $half
        let cl = 1
      end
      if $ln > $half and $ux < $half
        let cl = -1
      end
      if $ux < $half and $lx < $half
        let cl = 0
      end
      if cl = 9
        echo "lockdet: N = $n duty $duty x = $x: both outputs high or moving"
        let v = $errors + 1
        set errors = "$&v"
      end
      if $state = 2 and cl < 1
        set top = $x
        set state = 3
      end
      if $state = 1 and cl = 1
        let v = $x - $dx
        set b2lo = "$&v"
        set b2hi = $x
        set state = 2
      end
      if $state = 1 and cl = -1
        echo "lockdet: N = $n duty $duty x = $x: lower above active"
        let v = $errors + 1
        set errors = "$&v"
      end
      if $state = 0 and cl = 0
        let v = $x - $dx
        set b1lo = "$&v"
        set b1hi = $x
        set state = 1
      end
      if $state = 0 and cl = 1
        echo "lockdet: N = $n duty $duty x = $x: upper straight after lower"
        let v = $errors + 1
        set errors = "$&v"
        set state = 2
      end
      if $x > 2.05
        set dx = 0.5
      end
      let v = $x + $dx
      set x = "$&v"
    end
    if $state < 2
      echo "lockdet: N = $n duty $duty: regions not found in the sweep"
      let v = $errors + 1
      set errors = "$&v"
    end
    if $state = 2
      set top = $x
    end
    * ---- bisect the lower/active edge in [b1lo, b1hi] and the active/upper edge in [b2lo, b2hi] ----
    foreach edge 1 2
      if $edge = 1
        set lo = $b1lo
        set hi = $b1hi
      else
        set lo = $b2lo
        set hi = $b2hi
      end
      repeat 7
        let v = ($lo + $hi)/2
        set x = "$&v"
        let tau = $x*5e-9/$n
        let v2 = 2*tau
        let v3 = 3*tau
        let v4 = 4*tau
        let v6 = 6*tau
        let vs = 6*tau + 10e-9
        let vl = 6*tau + 5e-9
        set s2 = "$&v2"
        set s3 = "$&v3"
        set s4 = "$&v4"
        set s6 = "$&v6"
        set ts = "$&vs"
        set tl = "$&vl"
        alter @vt2[pulse] = [ 0 $vd $s2 40e-12 40e-12 $pw 5e-9 ]
        alter @vt3[pulse] = [ 0 $vd $s3 40e-12 40e-12 $pw 5e-9 ]
        alter @vt4[pulse] = [ 0 $vd $s4 40e-12 40e-12 $pw 5e-9 ]
        alter @vt6[pulse] = [ 0 $vd $s6 40e-12 40e-12 $pw 5e-9 ]
        tran 5p $ts 0 20p
        meas tran ux max v(upper) from=$tl to=$ts > /dev/null
        meas tran un min v(upper) from=$tl to=$ts > /dev/null
        meas tran lx max v(lower) from=$tl to=$ts > /dev/null
        meas tran ln min v(lower) from=$tl to=$ts > /dev/null
        set ux = "$&ux"
        set un = "$&un"
        set lx = "$&lx"
        set ln = "$&ln"
        destroy all
        let cl = 9
        if $un > $half and $lx < $half
          let cl = 1
        end
        if $ln > $half and $ux < $half
          let cl = -1
        end
        if $ux < $half and $lx < $half
          let cl = 0
        end
        if cl = 9
          echo "lockdet: N = $n duty $duty x = $x: both outputs high or moving (edge $edge)"
          let v = $errors + 1
          set errors = "$&v"
        end
        * edge 1: active (0) lies above the edge; edge 2: upper (1) lies above it
        if cl > $edge - 1.5
          set hi = $x
        else
          set lo = $x
        end
      end
      let v = ($lo + $hi)/2
      if $edge = 1
        set elo = "$&v"
      else
        set ehi = "$&v"
      end
    end
    * ---- N = 8, 7: fine scan for non-upper pockets inside the upper region, where the tap-6 sample
    * wraps to 0 before the tap-2 sample does (stage delay near T/4): x from 1.6 (N = 8) or 1.5 (N = 7),
    * 30 steps of 0.025 ----
    set pklo = 0
    set pkhi = 0
    if $n > 6
      let v = 1.6
      if $n = 7
        let v = 1.5
      end
      set x = "$&v"
      repeat 30
        let tau = $x*5e-9/$n
        let v2 = 2*tau
        let v3 = 3*tau
        let v4 = 4*tau
        let v6 = 6*tau
        let vs = 6*tau + 10e-9
        let vl = 6*tau + 5e-9
        set s2 = "$&v2"
        set s3 = "$&v3"
        set s4 = "$&v4"
        set s6 = "$&v6"
        set ts = "$&vs"
        set tl = "$&vl"
        alter @vt2[pulse] = [ 0 $vd $s2 40e-12 40e-12 $pw 5e-9 ]
        alter @vt3[pulse] = [ 0 $vd $s3 40e-12 40e-12 $pw 5e-9 ]
        alter @vt4[pulse] = [ 0 $vd $s4 40e-12 40e-12 $pw 5e-9 ]
        alter @vt6[pulse] = [ 0 $vd $s6 40e-12 40e-12 $pw 5e-9 ]
        tran 5p $ts 0 20p
        meas tran un min v(upper) from=$tl to=$ts > /dev/null
        set un = "$&un"
        destroy all
        if $un < $half
          if $pklo = 0
            set pklo = $x
          end
          set pkhi = $x
        end
        let v = $x + 0.025
        set x = "$&v"
      end
    end
    echo "lockdet_n{$n}_duty{$duty}_lo_t = $elo"
    echo "lockdet_n{$n}_duty{$duty}_hi_t = $ehi"
    echo "lockdet_n{$n}_duty{$duty}_top_t = $top"
    echo "lockdet_n{$n}_duty{$duty}_pocket_lo_t = $pklo"
    echo "lockdet_n{$n}_duty{$duty}_pocket_hi_t = $pkhi"
    let v = 1 - $elo
    if v < $mmin
      set mmin = "$&v"
    end
    let v = $ehi - 1
    if v < $mmin
      set mmin = "$&v"
    end
    if $elo > $lomax
      set lomax = $elo
    end
  end
end

* ---- force: N = 8, duty 50 %, x = 1 (active). fup 15.30 to 17.50 ns, fdn 25.30 to 27.50 ns ----
alter @vs5[dc] = 0
alter @vs6[dc] = 0
alter @vs7[dc] = 0
alter @vs8[dc] = $vd
alter @vref[pulse] = [ 0 $vd 0 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vt2[pulse] = [ 0 $vd 1.25e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vt3[pulse] = [ 0 $vd 1.875e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vt4[pulse] = [ 0 $vd 2.5e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vt6[pulse] = [ 0 $vd 3.75e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vfup[pwl] = [ 0 $vd 0.3e-9 $vd 0.32e-9 0 15.29e-9 0 15.31e-9 $vd 17.49e-9 $vd 17.51e-9 0 ]
alter @vfdn[pwl] = [ 0 0 25.29e-9 0 25.31e-9 $vd 27.49e-9 $vd 27.51e-9 0 ]
save v(upper) v(lower) i(vref) i(vt2) i(vt4) i(vfup) i(vdd)
tran 2p 35n 0 5p
* power in the active state (taps at 200 MHz, N = 8, x = 1), before the force
meas tran ild avg i(vdd) from=5e-9 to=15e-9 > /dev/null
let v = -ild*$vd*1e6
set pwr = "$&v"
* input capacitance: charge drawn over one rising edge, over vdd
meas tran qr integ i(vref) from=4.99e-9 to=5.3e-9 > /dev/null
meas tran q2 integ i(vt2) from=6.24e-9 to=6.55e-9 > /dev/null
meas tran q4 integ i(vt4) from=7.49e-9 to=7.8e-9 > /dev/null
meas tran qf integ i(vfup) from=15.28e-9 to=15.6e-9 > /dev/null
let v = -1e15*qr/$vd
set cref = "$&v"
let v = -1e15*q2/$vd
set ctap = "$&v"
let v = -1e15*q4/$vd
set ctap4 = "$&v"
let v = -1e15*qf/$vd
set cfup = "$&v"
let tu1 = -1
let tu2 = -1
let tl1 = -1
let tl2 = -1
meas tran tu1 when v(upper)=$half rise=1 from=15e-9 > /dev/null
meas tran tu2 when v(upper)=$half fall=1 from=17e-9 > /dev/null
meas tran tl1 when v(lower)=$half rise=1 from=25e-9 > /dev/null
meas tran tl2 when v(lower)=$half fall=1 from=27e-9 > /dev/null
meas tran lmx1 max v(lower) from=10e-9 to=25e-9 > /dev/null
meas tran umx2 max v(upper) from=17.8e-9 to=35e-9 > /dev/null
meas tran lmx3 max v(lower) from=27.8e-9 to=35e-9 > /dev/null
if tu1 < 0 or tu2 < 0 or tl1 < 0 or tl2 < 0
  echo "ERROR: force measure failed"
  quit 1
end
if lmx1 > 0.1*$vd or umx2 > 0.1*$vd or lmx3 > 0.1*$vd
  echo "ERROR: an output moved that the force must hold low (or not active after a force)"
  quit 1
end
let fu_on = (tu1 - 15.3e-9)*1e12
let fu_off = (tu2 - 17.5e-9)*1e12
let fd_on = (tl1 - 25.3e-9)*1e12
let fd_off = (tl2 - 27.5e-9)*1e12
set fuon = "$&fu_on"
set fuoff = "$&fu_off"
set fdon = "$&fd_on"
set fdoff = "$&fd_off"

* ---- fup from lower (x = 0.5): lower must fall; the overlap of upper and lower both high is printed ----
alter @vt2[pulse] = [ 0 $vd 0.625e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vt3[pulse] = [ 0 $vd 0.9375e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vt4[pulse] = [ 0 $vd 1.25e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vt6[pulse] = [ 0 $vd 1.875e-9 40e-12 40e-12 2.46e-9 5e-9 ]
alter @vfdn[pwl] = [ 0 0 1 0 ]
tran 2p 25n 0 5p
let tl3 = -1
let tu3 = -1
meas tran lpre find v(lower) at=15e-9 > /dev/null
meas tran tl3 when v(lower)=$half fall=1 from=15e-9 > /dev/null
meas tran tu3 when v(upper)=$half rise=1 from=15e-9 > /dev/null
if tl3 < 0 or tu3 < 0 or lpre < $half
  echo "ERROR: fup from lower measure failed"
  quit 1
end
let ov = (tl3 - tu3)*1e12
if ov < 0
  let ov = 0
end
let lw_off = (tl3 - 15.3e-9)*1e12

echo "lockdet_margin_min_t = $mmin"
echo "lockdet_lo_max_t = $lomax"
echo "lockdet_fup_upper_on_ps = $fuon"
echo "lockdet_fup_upper_off_ps = $fuoff"
echo "lockdet_fdn_lower_on_ps = $fdon"
echo "lockdet_fdn_lower_off_ps = $fdoff"
echo "lockdet_fup_lower_off_ps = $&lw_off"
echo "lockdet_force_overlap_ps = $&ov"
echo "lockdet_cin_ref_ff = $cref"
echo "lockdet_cin_t2_ff = $ctap"
echo "lockdet_cin_t4_ff = $ctap4"
echo "lockdet_power_uw = $pwr"
echo "lockdet_cin_fup_ff = $cfup"
echo "lockdet_errors = $errors"
if $errors > 0
  echo "ERROR: lockdet regions have errors"
  quit 1
end
quit 0
.endc
.end
