Amrift band bench: the band's cover of every N about vmid, and the line's pulse at its tuning ends
* Design review RL-14 (every N has a code whose lock point lies within 30 mV of vmid, at every corner and
* over -40 to 125 C), RL-10 (rise-fall skew at the floor and at vmid) and RL-2 (the line passes the
* 45 %-duty reference pulse at every tuning point). A short deck, so that it runs at the temperature ends
* as well as at the corners; the line bench keeps the tuning over the window, the lock points and the
* factors. The line is the one the loop holds (benches/lib/lineload.spice: bias, refrx, vcdl and the tap
* loads as gate pairs), on the run's own models and cells.
* Every delay is timed by following an edge through the line: in a tuning segment, a rising edge that
* leaves a cell and reaches the next inside the segment is a stage sample (a next edge over 0.8 T later
* is not the same wavefront); at a pulse point one rising and one falling edge are followed from c0 to t8.
* Every measure that a figure uses is checked; a missing edge that the bench needs ends it with an error.
*
* 1. Tuning (one transient, 50 % duty): vctrl at lo = 0.39 VDD, vmid = 0.50 VDD and hi = 0.61 VDD (the
*    window comparator's thresholds and its middle), each after a settle of sset, held for 16 code
*    segments, codes 0..15 at lo, 15..0 at vmid, 0..15 at hi (the code moves one step at a time); tau(code,
*    level) is the mean stage delay of the segment's samples after a guard gseg.
*    Figures: overlap_pct (least shared part of adjacent codes' ranges [tau(hi), tau(lo)] over the
*    narrower range, as the line bench's band_overlap), nonmonotonic (adjacent codes whose delays do not
*    fall with the code, at any level), step_max_pct, fastest_ps (at hi), slowest_ps (at lo), dead_points.
* 2. Band cover about vmid, for N = 8, 7, 6, 5 (a stage delay of T/N at lock): per code, the quadratic
*    through its three levels gives the vctrl where tau = T/N (the root nearest vmid; exact at vmid, a few
*    mV within 50 mV of it, an extrapolation beyond the window). band_dev_mv_N: the least |v - vmid| over
*    the codes (band_code_N that code, band_v_N its lock point); band_vmid_dev_mv the worst over N.
*    vmid_uncrossed: the count of N whose codes do not bracket T/N at vmid itself (the slowest code,
*    0, faster than T/N there: it locks below vmid; or the fastest, 15, slower: above vmid).
* 3. Pulse points (one transient after the tuning, 45 % duty): (vctrl, code) = (VDD, 15), (VDD, 0),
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
* the band: 16 codes on b0..b3 (b3 the MSB)
let ncode = 16
let nlev = 3
let lev = vector(3)
let lev[0] = 0.39*vd
let lev[1] = 0.5*vd
let lev[2] = 0.61*vd
* code segment: dsl for codes 0..3 at lo (the slowest), dfast for codes 8..15 at hi (the fastest: a wavefront
* leaves the line idle for T - 9 tau, so a sample needs a window longer than T - 6 tau), dseg for the
* others; guard gseg after a code change (the legs switch at the cell); settle sset after a vctrl step
let dseg = 3.6e-9
let dsl = 4.2e-9
let dfast = 4e-9
let gseg = 0.4e-9
let sset = 2e-9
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
let nseg = nlev*ncode
let sst = vector(nseg)
let sen = vector(nseg)
let scode = vector(nseg)
let slev = vector(nseg)
let ncv = 0
let ct = vector(nseg + np)
let cv = vector(nseg + np)
let cc = vector(nseg + np)
let t0 = 0
let l = 0
while l < nlev
  if l > 0
    let t0 = t0 + sset
  end
  let i = 0
  while i < ncode
    let m = l*ncode + i
    let c = i
    if l = 1
      let c = ncode - 1 - i
    end
    let sst[m] = t0
    let sen[m] = t0 + dseg
    if c < 3.5 and l = 0
      let sen[m] = t0 + dsl
    end
    if c > 7.5 and l = 2
      let sen[m] = t0 + dfast
    end
    let ct[ncv] = t0
    if i = 0 and l > 0
      let ct[ncv] = t0 - sset
    end
    let cv[ncv] = lev[l]
    let cc[ncv] = c
    let ncv = ncv + 1
    let scode[m] = c
    let slev[m] = l
    let t0 = sen[m]
    let i = i + 1
  end
  let l = l + 1
end
* pulse points from the first reference edge q with te0 + q*T - lead after the tuning's end
let q = ceil((t0 + lead - te0)/tper)
let qt = q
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
  let du = 0.5
  if k > qt - 0.5
    let du = 0.45
  end
  let pw[8*k + 2] = te - tre/2
  let pw[8*k + 3] = 0
  let pw[8*k + 4] = te + tre/2
  let pw[8*k + 5] = vd
  let pw[8*k + 6] = te + du*tper - tre/2
  let pw[8*k + 7] = vd
  let pw[8*k + 8] = te + du*tper + tre/2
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
* ---------------------------------------------------------------- 1. tuning samples
let tau = vector(nseg)
let tt = vector(nseg)
let dead = 0
let m = 0
while m < nseg
  let ws = sst[m] + gseg
  let we = sen[m]
  let sum = 0
  let cnt = 0
  let kk = 0
  while kk < 8
    let kb = kk + 1
    set na = $taps[$&kb]
    let kb2 = kk + 2
    set nb = $taps[$&kb2]
    let ta = -1
    meas tran ta when v($na)=$half rise=1 from=$&ws > /dev/null
    if ta < 0
      echo "ERROR: no rising edge on $na after $&ws s (tuning)"
      quit 1
    end
    if ta < we
      let tb = -1
      meas tran tb when v($nb)=$half rise=1 from=$&ta > /dev/null
      if tb < 0
        echo "ERROR: no rising edge on $nb after $&ta s (tuning)"
        quit 1
      end
      if tb < we
        if tb - ta > 0.8*tper
          echo "band: $na -> $nb from $&ta s took $&tb s: not one wavefront"
        else
          let sum = sum + tb - ta
          let cnt = cnt + 1
        end
      end
    end
    let kk = kk + 1
  end
  let tau[m] = -1
  if cnt > 0
    let tau[m] = sum/cnt
  else
    let dead = dead + 1
  end
  let ix = slev[m]*ncode + scode[m]
  let tt[ix] = tau[m]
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
echo "tuning (ps): code, tau at lo, vmid, hi"
let c = 0
while c < ncode
  let x0 = tt[c]*1e12
  let x1 = tt[ncode + c]*1e12
  let x2 = tt[2*ncode + c]*1e12
  echo "  code $&c: $&x0 $&x1 $&x2"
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
if fast > 0.9 or slow < 1e-12
  echo "ERROR: no tuning point measured"
  quit 1
end
* band cover about vmid: tau(u) = t1 + b*u + a*u^2, u = (v - vmid)/dl, through the three levels; the root of
* tau(u) = T/N nearest u = 0 is c/qq with qq = (sqrt(b^2 - 4*a*c) - b)/2 (b < 0: tau falls with vctrl),
* c = t1 - T/N; the linear root -c/b where the quadratic has none
let dl = lev[2] - lev[1]
let nn = vector(4)
let nn[0] = 8
let nn[1] = 7
let nn[2] = 6
let nn[3] = 5
let devw = 0
let nunc = 0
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
  let x = best*1e3
  echo "band_code_$&n = $&bc"
  echo "band_v_$&n = $&bv"
  echo "band_dev_mv_$&n = $&x"
  if best > devw
    let devw = best
  end
  * codes 0 and 15 at vmid bracket T/N, or the band search cannot cross vmid
  let ts = tt[ncode]
  let tf = tt[2*ncode - 1]
  if ts < 0 or tf < 0 or ts < tn or tf > tn
    let nunc = nunc + 1
    let x1 = ts*1e12
    let x2 = tf*1e12
    let x3 = tn*1e12
    echo "band: N = $&n: codes 0 and 15 at vmid give $&x1 and $&x2 ps, not about T/N = $&x3 ps"
  end
  let j = j + 1
end
* ================================================================ figures
let x = devw*1e3
echo "band_vmid_dev_mv = $&x"
echo "vmid_uncrossed = $&nunc"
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
let x = skw[4]*1e12
echo "rf_skew_v0_ps = $&x"
let x = skw[3]*1e12
echo "rf_skew_vmid_ps = $&x"
let x = rst[4]*1e12
echo "rise_stage_v0_ps = $&x"
let x = rst[3]*1e12
echo "rise_stage_vmid_ps = $&x"
echo "overlap_pct = $&ovmin"
echo "nonmonotonic = $&nonmono"
let x = stepmax*100
echo "step_max_pct = $&x"
let x = fast*1e12
echo "fastest_ps = $&x"
let x = slow*1e12
echo "slowest_ps = $&x"
echo "dead_points = $&dead"
shell sh $ROOT/benches/lib/cputime.sh band
quit 0
.endc
.end
