Amrift band bench: the band's cover of every N about vmid, pulse loss in the control window, and the line's pulse at its tuning ends
* Design review RL-14 (every N has a code whose lock point lies within 30 mV of vmid, at every corner and
* over -40 to 125 C), RL-10 (rise-fall skew at the floor and at vmid) and RL-2 (the line passes the
* 45 %-duty reference pulse at every tuning point). A short deck, so that it runs at the temperature ends
* as well as at the corners; the line bench keeps the tuning over the window, the lock points and the
* factors. The line is the one the loop holds (benches/lib/lineload.spice: bias, refrx, vcdl and the tap
* loads as gate pairs), on the run's own models and cells. The reference has 45 % duty throughout (the
* receiver must pass 45 to 55 %).
* Every delay is timed by following one reference pulse through the line: its rising edge and its falling
* edge, from cell 0's output c0 through t1 ... t8, each searched from the same edge at the previous tap (at
* c0, from the reference's own edge) and taken only within 0.8 T of it (a later edge is not the same
* wavefront). Every measure that a figure uses is set to -1 before it and checked; at a pulse point, no pulse
* at c0 ends the run with an error.
*
* 1. Window points (one transient): the 16 codes at vctrl = lo 0.39 VDD, vmid 0.50 VDD and hi 0.61 VDD (the
*    window comparator's thresholds and its middle), codes 0..15 at lo, 15..0 at vmid, 0..15 at hi, so that
*    the code moves one step at a time and vctrl takes each level once. Each point's code is set wlead = 1 ns
*    before a reference rising edge and held hold = 4 periods; the pulse that edge launches is followed. A
*    level's first point starts one period after the vctrl step (the settle sset = 2 ns rounded up to the
*    period; a step inside the window settles within 1.5 ns, RL-5), so the followed edge comes 6 ns after
*    the step.
*    Why 4 periods: the falling edge leaves t8 wlead + 0.45 T + refrx + 9 stages (cell 0 and eight more)
*    after the change, ~17 ns at 1.5 ns a stage, inside the 20 ns hold (3 periods hold up to ~1.3 ns).
*    tau(code, level): the rising edge's (t8 - c0)/8, the stage delay the loop locks, where that edge
*    reached t8 within the rules and before the next change; else absent (-1; dead_points counts them,
*    and every figure that needs one skips it and says so).
*    A point is lost where its rising or its falling edge is missing at a tap, comes more than 0.8 T after
*    the same edge at the previous tap, reaches a tap only after the next change, or (the falling edge)
*    reaches a tap before the rising edge: window_lost, the count over the 48 points (a note names each
*    lost point's code, level and tap). window_skew_max_ps: the largest |rise - fall| stage delay over
*    the points that passed.
*    Figures: overlap_pct (least shared part of adjacent codes' ranges [tau(hi), tau(lo)] over the
*    narrower range, as the line bench's band_overlap), nonmonotonic (adjacent codes whose delays do not
*    fall with the code, at any level), step_max_pct, fastest_ps (least tau at hi), slowest_ps (greatest
*    tau at lo), dead_points, window_lost, window_skew_max_ps.
* 2. Band cover about vmid, for N = 8, 7, 6, 5 (a stage delay of T/N at lock): per code, the quadratic
*    through its three levels gives the vctrl where tau = T/N (the root nearest vmid; exact at vmid, a few
*    mV within 50 mV of it, an extrapolation beyond the window). band_dev_mv_N: the least |v - vmid| over
*    the codes (band_code_N that code, band_v_N its lock point; not printed where no code has tau at all
*    three levels); band_vmid_dev_mv the worst over N.
*    vmid_uncrossed: the count of N whose codes do not bracket T/N at vmid itself (the slowest code,
*    0, faster than T/N there: it locks below vmid; or the fastest, 15, slower: above vmid).
*    lock_outside_window: the count of N for which no code's lock point lies in [lo, hi] (N = 5 where
*    code 0 at lo is faster than T/5 = 1000 ps).
* 3. Pulse points (one transient after the window points): (vctrl, code) = (VDD, 15), (VDD, 0),
*    (0, 15), (vmid, 0), (0, 0), each from lead before a reference edge, the wavefront of the next edge
*    followed (one period of settling: the bias lines settle within 4 ns): its rising and falling edges and
*    the next period's rising edge, from c0 to t8. At each: merged_P (1 if a tap stops toggling from that
*    edge to the next change, or a followed edge is lost: no next tap edge, one over 0.8 T later, or one
*    after the next change); line_merged, their sum (0: the high and the low phase pass every stage). rf_skew_v0_ps (vctrl 0, code 0)
*    and rf_skew_vmid_ps (vmid, code 0): a stage's rising-edge delay less its falling-edge delay, the
*    mean over the eight stages c0 -> t8 that both followed edges passed; rise_stage_*_ps the rising
*    edge's mean stage delay there. Code 0 at vmid: the slowest stage at the window's middle, where the
*    pulse is shortest against the stage, and the same code as the floor's, so the two figures differ by
*    lbias's law alone.
* 4. band_cpu_s, band_wall_s.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/refrx.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/dff.spice
.include $ROOT/cells/vcdl.spice
.include $ROOT/benches/lib/lineload.spice

Vdd vdd 0 {vdd}
* stimulus: every source is a PWL that the control section writes before the transient
Vin ref_in 0 pwl(0 0 1 0)
Vc vctrl 0 pwl(0 0.9 1 0.9)
Vb0 b0 0 pwl(0 0 1 0)
Vb1 b1 0 pwl(0 0 1 0)
Vb2 b2 0 pwl(0 0 1 0)
Vb3 b3 0 pwl(0 0 1 0)
* sel: N = 8 (the stage delays do not depend on it)
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
Xdut ref_in vctrl b0 b1 b2 b3 s5 s6 s7 s8 clkl vdd 0 lineload
* the logic's clock input, as in the loop
Clogic clkl 0 20f

.control
save xdut.xline.c0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8
* ================================================================ settings
let vd = @vdd[dc]
let half = vd/2
set half = "$&half"
let vmid = vd/2
let tper = 5e-9
let te0 = 1e-9
let tre = 50e-12
* the reference's duty, throughout
let duty = 0.45
* the band: 16 codes on b0..b3 (b3 the MSB)
let ncode = 16
let nlev = 3
let levf = vector(3)
let levf[0] = 0.39
let levf[1] = 0.5
let levf[2] = 0.61
let lev = levf*vd
* window points: a code is set wlead before a reference edge (its bits ramp in tre, well before that edge
* reaches cell 0) and held hold periods: the pulse that edge launches leaves t8 by wlead + duty*T + refrx + 9
* stages, ~17 ns at 1.5 ns a stage; 3 periods hold up to ~1.3 ns a stage
let wlead = 1e-9
let hold = 4
* settle after a vctrl step: sset rounded up to whole periods (nset), so a level's first point keeps the code
* set wlead before an edge; its followed edge then comes wlead + nset*T after the step
let sset = 2e-9
let nset = ceil(sset/tper - 1e-6)
* pulse points: a change comes lead before a reference edge; the next edge's wavefront is followed
let lead = 2.5e-9
set taps = ( xdut.xline.c0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 )
set pname = ( vdd_c15 vdd_c0 v0_c15 vmid_c0 v0_c0 )
* pulse points: vctrl, code, periods held (enough for the three followed edges to pass t8 before the next
* change at the slowest stage that point can have; the last runs to the end)
let pv = vector(5)
let pc = vector(5)
let ph = vector(5)
let pv[0] = vd
let pc[0] = 15
let ph[0] = 4
let pv[1] = vd
let pc[1] = 0
let ph[1] = 5
let pv[2] = 0
let pc[2] = 15
let ph[2] = 5
let pv[3] = vmid
let pc[3] = 0
let ph[3] = 5
let pv[4] = 0
let pc[4] = 0
let ph[4] = 7
let np = 5
* ================================================================ schedule
* window point m: its followed reference edge's index wk (the edge at te0 + wk*T), its code and level, and
* snx, the time of the next change (code, vctrl or the pulse points' first)
let nseg = nlev*ncode
let wk = vector(nseg)
let snx = vector(nseg)
let scode = vector(nseg)
let slev = vector(nseg)
let ncv = 0
let ct = vector(nseg + np)
let cv = vector(nseg + np)
let cc = vector(nseg + np)
let k = 0
let l = 0
while l < nlev
  if l > 0
    let k = k + nset
  end
  let i = 0
  while i < ncode
    let m = l*ncode + i
    let c = i
    if l = 1
      let c = ncode - 1 - i
    end
    let wk[m] = k
    let ct[ncv] = te0 + k*tper - wlead
    if i = 0 and l > 0
      let ct[ncv] = te0 + (k - nset)*tper - wlead
    end
    let cv[ncv] = lev[l]
    let cc[ncv] = c
    let ncv = ncv + 1
    let scode[m] = c
    let slev[m] = l
    let snx[m] = te0 + (k + hold)*tper - wlead
    let k = k + hold
    let i = i + 1
  end
  let l = l + 1
end
* pulse points from the first reference edge q with te0 + q*T - lead after the window points' end
let q = k + ceil((lead - wlead)/tper - 1e-6)
let snx[nseg - 1] = te0 + q*tper - lead
let pq = vector(np)
let p = 0
while p < np
  let pq[p] = q
  let ct[ncv] = te0 + q*tper - lead
  let cv[ncv] = pv[p]
  let cc[ncv] = pc[p]
  let ncv = ncv + 1
  let q = q + ph[p]
  let p = p + 1
end
let tend = te0 + q*tper - lead
* ================================================================ sources
let nref = floor((tend - te0)/tper) + 1
let pw = vector(8*nref + 2)
let pw[0] = 0
let pw[1] = 0
let k = 0
while k < nref
  let te = te0 + k*tper
  let pw[8*k + 2] = te - tre/2
  let pw[8*k + 3] = 0
  let pw[8*k + 4] = te + tre/2
  let pw[8*k + 5] = vd
  let pw[8*k + 6] = te + duty*tper - tre/2
  let pw[8*k + 7] = vd
  let pw[8*k + 8] = te + duty*tper + tre/2
  let pw[8*k + 9] = 0
  let k = k + 1
end
alter @vin[pwl] = pw
set srcs = ( vc vb0 vb1 vb2 vb3 )
let k = 1
while k < 6
  set src = $srcs[$&k]
  let pw = vector(4*ncv)
  let i = 0
  while i < ncv
    let val = cv[i]
    let c = cc[i]
    if k > 1
      let val = vd*(floor(c/2^(k - 2)) - 2*floor(c/2^(k - 1)))
    end
    let pw[4*i] = ct[i] + tre/2
    if i = 0
      let pw[4*i] = 0
    end
    let pw[4*i + 1] = val
    let pw[4*i + 2] = ct[i] + 2*tre
    if i < ncv - 1
      let pw[4*i + 2] = ct[i + 1] - tre/2
    end
    let pw[4*i + 3] = val
    let i = i + 1
  end
  alter @{$src}[pwl] = pw
  let k = k + 1
end
* ================================================================ transient
tran 25p $&tend
* ---------------------------------------------------------------- 1. window points
* tt[l*ncode + c]: tau (rising edge) of code c at level l, -1 where absent; tf8: the falling edge's stage
* delay where the point passed
let tt = vector(nseg)
let tf8 = vector(nseg)
let rr = vector(9)
let ff = vector(9)
let dead = 0
let wlost = 0
let npass = 0
let skwmax = 0
let m = 0
while m < nseg
  let te = te0 + wk[m]*tper
  let tnx = snx[m]
  let c = scode[m]
  let l = slev[m]
  let ix = l*ncode + c
  let xl = levf[l]
  * the rising edge: at c0 from the reference's edge te, then tap by tap; rl the tap (1 = c0 .. 9 = t8)
  * where it was lost, rw why (1 missing, 2 over 0.8 T after the previous tap's, 3 after the next change)
  let rl = 0
  let rw = 0
  let rd = 0
  let trp = te
  let kk = 1
  while kk < 10
    set nb = $taps[$&kk]
    let tr = -1
    meas tran tr when v($nb)=$half rise=1 from=$&trp > /dev/null
    if tr < 0 or tr - trp > 0.8*tper or tr > tnx
      let rl = kk
      let rw = 1
      if tr > 0
        let rw = 2
        let rd = (tr - trp)*1e12
        if tr - trp <= 0.8*tper
          let rw = 3
        end
      end
      let kk = 10
    else
      let rr[kk - 1] = tr
      let trp = tr
      let kk = kk + 1
    end
  end
  * the falling edge: at c0 from the reference's falling edge, then tap by tap; fw as rw, and 4 where it
  * reaches the tap before the rising edge does (the pulse closed)
  let fl = 0
  let fw = 0
  let fd = 0
  let tfp = te + duty*tper
  let kk = 1
  while kk < 10
    set nb = $taps[$&kk]
    let tf = -1
    meas tran tf when v($nb)=$half fall=1 from=$&tfp > /dev/null
    let ovt = 0
    if rl = 0 or kk < rl
      if tf > 0 and tf < rr[kk - 1]
        let ovt = 1
      end
    end
    if tf < 0 or tf - tfp > 0.8*tper or tf > tnx or ovt > 0
      let fl = kk
      let fw = 1
      if tf > 0
        let fw = 2
        let fd = (tf - tfp)*1e12
        if tf - tfp <= 0.8*tper
          let fw = 3
          if ovt > 0
            let fw = 4
          end
        end
      end
      let kk = 10
    else
      let ff[kk - 1] = tf
      let tfp = tf
      let kk = kk + 1
    end
  end
  let tt[ix] = -1
  let tf8[ix] = -1
  if rl = 0
    let tt[ix] = (rr[8] - rr[0])/8
  else
    let dead = dead + 1
    echo "band: code $&c at $&xl VDD has no stage delay (its rising edge did not reach t8): the figures that need it skip it"
  end
  if rl > 0 or fl > 0
    let wlost = wlost + 1
    if rl > 0 and (fl = 0 or rl <= fl)
      set nl = $taps[$&rl]
      if rw = 1
        echo "band: window point code $&c at $&xl VDD lost at $nl: no rising edge"
      end
      if rw = 2
        echo "band: window point code $&c at $&xl VDD lost at $nl: its rising edge $&rd ps after the previous tap's"
      end
      if rw = 3
        echo "band: window point code $&c at $&xl VDD lost at $nl: its rising edge there only after the next change"
      end
    else
      set nl = $taps[$&fl]
      if fw = 1
        echo "band: window point code $&c at $&xl VDD lost at $nl: no falling edge"
      end
      if fw = 2
        echo "band: window point code $&c at $&xl VDD lost at $nl: its falling edge $&fd ps after the previous tap's"
      end
      if fw = 3
        echo "band: window point code $&c at $&xl VDD lost at $nl: its falling edge there only after the next change"
      end
      if fw = 4
        echo "band: window point code $&c at $&xl VDD lost at $nl: its falling edge there before its rising edge"
      end
    end
  else
    let npass = npass + 1
    let tf8[ix] = (ff[8] - ff[0])/8
    let sk = abs(tt[ix] - tf8[ix])
    if sk > skwmax
      let skwmax = sk
    end
  end
  let m = m + 1
end
* ---------------------------------------------------------------- 3. pulse points
let mrg = 0*vector(np)
let skw = vector(np)
let rst = vector(np)
let p = 0
while p < np
  let q = pq[p]
  let te = te0 + (q + 1)*tper
  let tnx = te0 + (q + ph[p])*tper - lead
  if p = np - 1
    let tnx = tend
  end
  let p1 = p + 1
  set nm = $pname[$&p1]
  * every tap toggles from the followed edge to the next change
  let kk = 1
  while kk < 10
    set nb = $taps[$&kk]
    meas tran vmx max v($nb) from=$&te to=$&tnx > /dev/null
    meas tran vmn min v($nb) from=$&te to=$&tnx > /dev/null
    if vmx < 0.8*vd or vmn > 0.2*vd
      let mrg[p] = 1
      echo "band: $nm: $nb stops toggling"
    end
    let kk = kk + 1
  end
  * the pulse launched at te (its rising edge, then its falling edge) and the next rising edge, launched a
  * period later, followed from c0 to t8: the high and the low phase must both pass every stage
  let tr0 = -1
  meas tran tr0 when v(xdut.xline.c0)=$half rise=1 from=$&te > /dev/null
  let tf0 = -1
  meas tran tf0 when v(xdut.xline.c0)=$half fall=1 from=$&tr0 > /dev/null
  let tn0 = -1
  meas tran tn0 when v(xdut.xline.c0)=$half rise=1 from=$&tf0 > /dev/null
  if tr0 < 0 or tf0 < 0 or tn0 < 0 or tn0 > tnx
    echo "ERROR: no c0 pulse after $&te s ($nm)"
    quit 1
  end
  let nst = 0
  let trp = tr0
  let tfp = tf0
  let tnp = tn0
  let kk = 2
  while kk < 10
    set nb = $taps[$&kk]
    let tr = -1
    meas tran tr when v($nb)=$half rise=1 from=$&trp > /dev/null
    let tf = -1
    let tn = -1
    if tr > 0
      meas tran tf when v($nb)=$half fall=1 from=$&tr > /dev/null
    end
    if tf > 0
      meas tran tn when v($nb)=$half rise=1 from=$&tf > /dev/null
    end
    if tn > tnx
      echo "band: $nm: the followed edges reach $nb only after the next change (lost there, or the point's hold too short)"
    end
    * each edge within 0.8 T of the same edge at the previous tap, and after it: else a phase was lost
    if tr < 0 or tf < 0 or tn < 0 or tr - trp > 0.8*tper or tf < tfp or tf - tfp > 0.8*tper or tn < tnp or tn - tnp > 0.8*tper or tn > tnx
      let mrg[p] = 1
      let x1 = (tr - trp)*1e12
      let x2 = (tf - tfp)*1e12
      let x3 = (tn - tnp)*1e12
      echo "band: $nm: the followed pulse was lost before $nb (its rising, falling and next rising edges $&x1, $&x2, $&x3 ps after the previous tap's)"
      let kk = 10
    else
      let nst = nst + 1
      let trp = tr
      let tfp = tf
      let tnp = tn
      let kk = kk + 1
    end
  end
  let skw[p] = -1e-6
  let rst[p] = -1e-6
  if nst > 0
    let skw[p] = ((trp - tr0) - (tfp - tf0))/nst
    let rst[p] = (trp - tr0)/nst
  end
  let x1 = rst[p]*1e12
  let x2 = skw[p]*1e12
  echo "  pulse point $nm: stages passed $&nst, rising stage $&x1 ps, rise less fall $&x2 ps a stage"
  let p = p + 1
end
* ================================================================ analysis
echo "window points (ps a stage): code, rising / falling at lo, vmid, hi (rising -1: absent; falling -1: lost)"
let c = 0
while c < ncode
  let xv = vector(6)
  let l = 0
  while l < nlev
    let xv[2*l] = -1
    let xv[2*l + 1] = -1
    if tt[l*ncode + c] > 0
      let xv[2*l] = tt[l*ncode + c]*1e12
    end
    if tf8[l*ncode + c] > 0
      let xv[2*l + 1] = tf8[l*ncode + c]*1e12
    end
    let l = l + 1
  end
  let x0 = xv[0]
  let x1 = xv[1]
  let x2 = xv[2]
  let x3 = xv[3]
  let x4 = xv[4]
  let x5 = xv[5]
  echo "  code $&c: $&x0 / $&x1, $&x2 / $&x3, $&x4 / $&x5"
  let c = c + 1
end
let fast = 1
let slow = 0
let stepmax = 0
let nonmono = 0
let ovmin = 1000
let c = 0
while c < ncode
  let x = tt[2*ncode + c]
  if x > 0 and x < fast
    let fast = x
  end
  if tt[c] > slow
    let slow = tt[c]
  end
  if c < ncode - 1
    let l = 0
    while l < nlev
      let x1 = tt[l*ncode + c]
      let x2 = tt[l*ncode + c + 1]
      if x1 > 0 and x2 > 0
        let s = x1/x2 - 1
        if s > stepmax
          let stepmax = s
        end
        if s < 0
          let nonmono = nonmono + 1
        end
      end
      let l = l + 1
    end
    let hi1 = tt[c]
    let lo1 = tt[2*ncode + c]
    let hi2 = tt[c + 1]
    let lo2 = tt[2*ncode + c + 1]
    if hi1 > 0 and lo1 > 0 and hi2 > 0 and lo2 > 0
      let top = hi1
      if hi2 < hi1
        let top = hi2
      end
      let bot = lo1
      if lo2 > lo1
        let bot = lo2
      end
      let span = hi1 - lo1
      if hi2 - lo2 < span
        let span = hi2 - lo2
      end
      let ov = (top - bot)/span*100
      if ov < ovmin
        let ovmin = ov
      end
    end
  end
  let c = c + 1
end
* band cover about vmid: tau(u) = t1 + b*u + a*u^2, u = (v - vmid)/dl, through the three levels; the root of
* tau(u) = T/N nearest u = 0 is c/qq with qq = (sqrt(b^2 - 4*a*c) - b)/2 (b < 0: tau falls with vctrl),
* c = t1 - T/N; the linear root -c/b where the quadratic has none. The lock point lies in the window where
* |u| <= 1 (lo and hi are vmid -/+ dl).
let dl = lev[2] - lev[1]
let nn = vector(4)
let nn[0] = 8
let nn[1] = 7
let nn[2] = 6
let nn[3] = 5
let devw = 0
let nlp = 0
let nunc = 0
let nout = 0
let j = 0
while j < 4
  let n = nn[j]
  let tn = tper/n
  let best = 10
  let bc = -1
  let bv = -1
  let c = 0
  while c < ncode
    let y0 = tt[c]
    let y1 = tt[ncode + c]
    let y2 = tt[2*ncode + c]
    if y0 > 0 and y1 > 0 and y2 > 0
      let bq = (y2 - y0)/2
      let aq = (y2 + y0)/2 - y1
      let cq = y1 - tn
      if bq < 0
        let u = -cq/bq
        let disc = bq^2 - 4*aq*cq
        if disc >= 0
          let qq = (sqrt(disc) - bq)/2
          let u = cq/qq
        end
        if abs(u*dl) < best
          let best = abs(u*dl)
          let bc = c
          let bv = vmid + u*dl
        end
      end
    end
    let c = c + 1
  end
  let x1 = tn*1e12
  if bc > -0.5
    let x = best*1e3
    echo "band_code_$&n = $&bc"
    echo "band_v_$&n = $&bv"
    echo "band_dev_mv_$&n = $&x"
    if best > devw
      let devw = best
    end
  else
    let nlp = nlp + 1
    echo "band: N = $&n: band_code_$&n, band_v_$&n and band_dev_mv_$&n not measured: no code has tau at all three levels, falling with vctrl"
  end
  if best > dl
    let nout = nout + 1
    if bc > -0.5
      echo "band: N = $&n: no code's lock point (tau = $&x1 ps) lies inside the window (nearest: code $&bc at $&bv V)"
    else
      echo "band: N = $&n: no code's lock point (tau = $&x1 ps) lies inside the window (no code has one)"
    end
  end
  * codes 0 and 15 at vmid bracket T/N, or the band search cannot cross vmid
  let ts = tt[ncode]
  let tf = tt[2*ncode - 1]
  if ts < 0 or tf < 0 or ts < tn or tf > tn
    let nunc = nunc + 1
    let x1 = -1
    if ts > 0
      let x1 = ts*1e12
    end
    let x2 = -1
    if tf > 0
      let x2 = tf*1e12
    end
    let x3 = tn*1e12
    echo "band: N = $&n: codes 0 and 15 at vmid give $&x1 and $&x2 ps (-1: absent), not about T/N = $&x3 ps"
  end
  let j = j + 1
end
* ================================================================ figures
if nlp = 0
  let x = devw*1e3
  echo "band_vmid_dev_mv = $&x"
else
  echo "band: band_vmid_dev_mv not measured: an N has no lock point"
end
echo "vmid_uncrossed = $&nunc"
echo "lock_outside_window = $&nout"
let x = mrg[0] + mrg[1] + mrg[2] + mrg[3] + mrg[4]
echo "line_merged = $&x"
let p = 0
while p < np
  let p1 = p + 1
  set nm = $pname[$&p1]
  let x = mrg[p]
  echo "merged_$nm = $&x"
  let p = p + 1
end
* the skew and the rising stage delay exist only where the pulse passed a stage (the sentinel is -1 us):
* otherwise a note says so and no figure is printed
if skw[4] > -1e-7
  let x = skw[4]*1e12
  echo "rf_skew_v0_ps = $&x"
  let x = rst[4]*1e12
  echo "rise_stage_v0_ps = $&x"
else
  echo "band: rf_skew_v0_ps and rise_stage_v0_ps not measured: the pulse was lost before it passed a stage"
end
if skw[3] > -1e-7
  let x = skw[3]*1e12
  echo "rf_skew_vmid_ps = $&x"
  let x = rst[3]*1e12
  echo "rise_stage_vmid_ps = $&x"
else
  echo "band: rf_skew_vmid_ps and rise_stage_vmid_ps not measured: the pulse was lost before it passed a stage"
end
if ovmin < 999
  echo "overlap_pct = $&ovmin"
else
  echo "band: overlap_pct not measured: no two adjacent codes have tau at both lo and hi"
end
echo "nonmonotonic = $&nonmono"
let x = stepmax*100
echo "step_max_pct = $&x"
* the window's ends exist only where a code's rising edge reached t8 at that level: otherwise a note says so
if fast < 0.9
  let x = fast*1e12
  echo "fastest_ps = $&x"
else
  echo "band: fastest_ps not measured: no code's rising edge reached t8 at hi"
end
if slow > 1e-12
  let x = slow*1e12
  echo "slowest_ps = $&x"
else
  echo "band: slowest_ps not measured: no code's rising edge reached t8 at lo"
end
echo "dead_points = $&dead"
echo "window_lost = $&wlost"
if npass > 0
  let x = skwmax*1e12
  echo "window_skew_max_ps = $&x"
else
  echo "band: window_skew_max_ps not measured: no window point passed"
end
shell sh $ROOT/benches/lib/cputime.sh band
quit 0
.endc
.end
