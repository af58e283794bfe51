Amrift taps bench: adjacent tap spacing error at each N's lock point, one mismatch sample a run
* Amrift specification, "How each row is checked": row tap_spacing (taps.spacing_err_ps), design review
* DR-8. signoff runs it once a sample (fixed seeds) at tt and ss with the kit's mismatch models; each run
* finds its own lock points.
* Transistors: the line (vcdl with lbias, cell 0, cells 1..9, both multiplexers) fed by the bias block;
* its loads outside vcdl are kit gate pairs of the real inputs' widths: a combiner input on t1..t8
* (n 1.26 / p 1.06 um: inverter and NAND3 top pair), a flop clock on t2 t3 t4 t6 (the lock detector's dff:
* n 1.68 / p 1.68 um), the detector's t2d inverter on t2 and retime's t4 inverter (n 0.42 / p 1), the pfd
* inputs on refd and fb (n 0.84 / p 1), the detector's ref buffer on refd and its copy on fb
* (n 0.42 / p 1), and the pump's icp diode. (The line bench, benches/line.sp, carries the real combiner,
* lock detector and pfd and prints the systematic part with them, spacing_sys_ps.)
* Every delay is timed by following an edge through the line: each tap's rising edge is the first one after
* the previous tap's (c0, t1, ..., t8; refd after c0, fb after t_N). Every measure is checked. The
* reference is a 50 % duty PWL rising at te0 + k*T.
*
* Search (three transients, one a setting): each setting from its own operating point (its bias exactly
*   settled), with one wavefront, reference edge 0's, followed from c0 through all eight taps (every stage
*   of this sample, so its mismatch is in the sum): (code 4, vmid), (code 8, vmid), (code 8, hi = 0.61
*   VDD). Each transient stops once t8 has risen (bound: two more reference edges, so that a lost pulse is
*   followed into the next wavefront and reported). From the operating point and one period later the
*   same setting's wavefronts agree within 0.7 ps (tt sample 1) and 3 ps (tt sample 2) over eight stages
*   (build/cost-line/exp/th1, th2: edge 1 against edge 0). icp, the pump diode's current, averaged over
*   each code-8 transient from 0.5 ns to its end: vmid and hi (lbias: linear over the window). For each N
*   the N-stage delay D_N = t_N - c0 is fitted as D_N = a_N*r(c)/icp + b_N: a_N and b_N from code 8's
*   two levels; r(c), the code's current share, L(8)/L(c) from the cell's leg table (L(c): the fixed leg
*   nfix plus the weights lw0..lw3 of c's set bits, benches/lib/legs.inc), with a correction linear in
*   the code set by code 4's wavefront (r(4) as measured). Lock point of N: the code whose vctrl for D_N = T lies nearest vmid, and that vctrl.
*   (Code 4, not 0, anchors the slow end: in mismatch samples at tt the rising edges ran 20 to 35 %
*   slower a stage than the falling ones at codes 0 to 2 near vmid, and the 2.5 ns pulse died inside the
*   line, build/linebench/dbg3 and t3-tt3; pulse_lost reports it.)
* Spacing (one transient): the four lock points in turn (code, vctrl, sel): N = 8 from the
*   operating point, the wavefront of edge 0; N = 7, 6, 5 each from 3.2 ns before edge 2, 4, 6 (the
*   bias lines settle within 1.5 ns, RL-5; a lead of 8.2 ns instead moved single stages by up to 7.5 ps
*   and spacing_err_ps_N by up to 4 ps, build/cost-line/exp/tl8), after the previous N's fb edge
*   (checked). From the operating point and one period later the same setting's wavefronts agree
*   within 0.4 ps a stage at N = 8 (build/cost-line/exp/th1); at N = 5, whose stages take 1 ns, they
*   differ by up to 7 ps a stage (th2), so N = 7, 6, 5 keep the previous wavefronts ahead of them.
*   At each N: d = fb - refd (the loop holds it at T) and max over k = 2..N of
*   |t_k - t_(k-1) - d/N| * T/d: the residual lock error (lock_err_pct) scales every stage delay alike
*   (about as 1/I_u), so d/N and T/d take the spacing to the lock point to first order.
*   spacing_err_ps: worst over N.
* Figures: spacing_err_ps; spacing_err_ps_N; lock_code_N, lock_v_N; lock_err_pct (worst |d - T|/T over
* N: the search's prediction error); lock_outside_window (lock points outside lo..hi); pulse_lost (the
* project's row, design review RL-8: the lock points, one an N, and the search settings whose followed
* edge died in the line, a stage over 0.8 T or no rise by the transient's end; a sample that loses the
* pulse fails that row and stays in the figures: at a lost lock point the spacing error is the largest
* |stage - T/N| measured, at least T/N; a lost code-4 setting leaves the fit without its code
* correction; a lost code-8 setting leaves no fit, and the run fails after printing pulse_lost);
* pulse_lost_search (the search settings' share); mismatch (1 in a mismatch sample, from the kit's MC_MM_SWITCH); and,
* in a run without mismatch, spacing_sys_ps (the systematic part with gate-pair loads; the line bench's
* spacing_sys_ps has the real loads, DR-8); taps_cpu_s and taps_wall_s, the run's CPU and wall seconds.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/dff.spice
.include $ROOT/cells/vcdl.spice
* the delay cell's leg table (nfix, lw0..lw3)
.include $ROOT/benches/lib/legs.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Xbias pd iblm ibc ibw vdd vss bias
Vibl ibl iblm 0
XMdc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
* the pump's icp diode (cp.spice), on its own meter
Vddp vddp 0 {vdd}
Vim vddp pdd 0
XMpd pdr icp pdd pdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
XMpdr icp vss pdr pdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.71
* the kit's mismatch switch, read by the control section
Vmm mm 0 {MC_MM_SWITCH}
Rmm mm 0 1meg
* stimulus: PWL sources written by the control section
Vc vctrl 0 pwl(0 0.9 1 0.9)
Vin in 0 pwl(0 0 1 0)
Vb0 b0 0 pwl(0 0 1 0)
Vb1 b1 0 pwl(0 0 1 0)
Vb2 b2 0 pwl(0 0 1 0)
Vb3 b3 0 pwl(0 0 1 0)
Vs5 s5 0 pwl(0 0 1 0)
Vs6 s6 0 pwl(0 0 1 0)
Vs7 s7 0 pwl(0 0 1 0)
Vs8 s8 0 pwl(0 0 1 0)
X1 in vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
* outside loads (gate pairs, source and drain on their own rail)
.subckt gpair a vdd vss wn=0.42 wp=1
XMn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends gpair
* combiner inputs
Xc1 t1 vdd vss gpair wn=1.26 wp=1.06
Xc2 t2 vdd vss gpair wn=1.26 wp=1.06
Xc3 t3 vdd vss gpair wn=1.26 wp=1.06
Xc4 t4 vdd vss gpair wn=1.26 wp=1.06
Xc5 t5 vdd vss gpair wn=1.26 wp=1.06
Xc6 t6 vdd vss gpair wn=1.26 wp=1.06
Xc7 t7 vdd vss gpair wn=1.26 wp=1.06
Xc8 t8 vdd vss gpair wn=1.26 wp=1.06
* lock detector flop clocks (dff: cn inverter n 0.42 / p 0.84, TG gates n 0.42 + 0.84, p 0.42 + 0.42)
Xf2 t2 vdd vss gpair wn=1.68 wp=1.68
Xf3 t3 vdd vss gpair wn=1.68 wp=1.68
Xf4 t4 vdd vss gpair wn=1.68 wp=1.68
Xf6 t6 vdd vss gpair wn=1.68 wp=1.68
* the detector's t2d inverter on t2, retime's t4 inverter
Xd2 t2 vdd vss gpair
Xr4 t4 vdd vss gpair
* pfd inputs, the detector's ref buffer on refd and its copy on fb
Xpr refd vdd vss gpair wn=0.84 wp=1
Xpf fb vdd vss gpair wn=0.84 wp=1
Xlr refd vdd vss gpair
Xlf fb vdd vss gpair

.control
* only what the measures read
save x1.c0 t1 t2 t3 t4 t5 t6 t7 t8 refd fb mm vibl#branch vim#branch
let vd = @vdd[dc]
let half = vd/2
set half = "$&half"
let stp = 0.9*vd
set stp = "$&stp"
let tper = 5e-9
let te0 = 1e-9
let tre = 50e-12
* the transients' largest step (25 ps: at 50 ps the search's fit and the spacing figures move, see the
* design failures)
let tstp = 25e-12
set taps = ( x1.c0 t1 t2 t3 t4 t5 t6 t7 t8 )
set srcs = ( vc vb0 vb1 vb2 vb3 vs5 vs6 vs7 vs8 )
let vhi = 0.61*vd
let vmid = 0.5*vd
let vlo = 0.39*vd
let nn = 0*vector(4)
let nn[0] = 8
let nn[1] = 7
let nn[2] = 6
let nn[3] = 5
* search settings: code, vctrl
let sc = 0*vector(3)
let sv = 0*vector(3)
let cchk = 4
let sc[0] = cchk
let sc[1] = 8
let sc[2] = 8
let sv[0] = vmid
let sv[1] = vmid
let sv[2] = vhi
* wavefronts: t_k - c0, k = 1..8, of each search setting (index 9*s + k)
let wf = 0*vector(27)
let lockc = 0*vector(4)
let lockv = 0*vector(4)
let spc = 0*vector(4)
let lerr = 0*vector(4)
let ct = 0*vector(8)
let scv = 0*vector(8)
let scd = 0*vector(8)
let snn = 0*vector(8)
* icp of each search setting, and 1 where its followed edge died in the line
let icps = 0*vector(3)
let slost = 0*vector(3)
* each code's legs, from the leg table
let legs = 0*vector(16)
let c = 0
while c < 16
  let legs[c] = cs_nfix + cs_lw0*(floor(c/1) - 2*floor(c/2)) + cs_lw1*(floor(c/2) - 2*floor(c/4)) + cs_lw2*(floor(c/4) - 2*floor(c/8)) + cs_lw3*(floor(c/8) - 2*floor(c/16))
  let c = c + 1
end
let res = 0*vector(16)

* runs 1, 2, 3: the search settings, each from its operating point; run 4: the spacing run
foreach run 1 2 3 4
  if $run < 4
    let ss = $run - 1
    let ncv = 1
    let ct[0] = 0
    let scv[0] = sv[ss]
    let scd[0] = sc[ss]
    let snn[0] = 8
    * the bound: reference edges 0, 1 and 2 (the run stops once t8 has risen)
    let tend = te0 + 2*tper + 8e-9
  else
    * N's lock point from 3.2 ns before edge q = 2i (N = 8 from the operating point), whose wavefront is
    * followed
    let ncv = 4
    let i = 0
    while i < 4
      let ct[i] = te0 + 2*i*tper - 3.2e-9
      if i = 0
        let ct[i] = 0
      end
      let scv[i] = lockv[i]
      let scd[i] = lockc[i]
      let snn[i] = nn[i]
      let i = i + 1
    end
    let tend = te0 + 6*tper + 7.5e-9
  end
  * ---- sources: reference at 50 % duty; vctrl, band and sel from the schedule ----
  let nref = floor((tend - te0)/tper) + 1
  let pw = 0*vector(8*nref + 2)
  let k = 0
  while k < nref
    let te = te0 + k*tper
    let pw[8*k + 2] = te - tre/2
    let pw[8*k + 3] = 0
    let pw[8*k + 4] = te + tre/2
    let pw[8*k + 5] = vd
    let pw[8*k + 6] = te + tper/2 - tre/2
    let pw[8*k + 7] = vd
    let pw[8*k + 8] = te + tper/2 + tre/2
    let pw[8*k + 9] = 0
    let k = k + 1
  end
  alter @vin[pwl] = pw
  let k = 1
  while k < 10
    set sn = $srcs[$&k]
    let pw = 0*vector(4*ncv)
    let i = 0
    while i < ncv
      let val = 0
      if k = 1
        let val = scv[i]
      end
      if k > 1 and k < 6
        let c = scd[i]
        let val = vd*(floor(c/2^(k - 2)) - 2*floor(c/2^(k - 1)))
      end
      if k > 5
        if snn[i] = k - 1
          let val = vd
        end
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
    alter @{$sn}[pwl] = pw
    let k = k + 1
  end
  if $run < 4
    stop when v(t8) > $stp
  end
  tran $&tstp $&tend
  delete all
  let ib = -1
  meas tran ib avg i(vibl) from=0 to=1e-9 > /dev/null
  if ib < 5e-6
    echo "taps: the bias block gives ibl = $&ib A, not 10 uA"
  end
  if $run = 1
    let res[15] = ib
    meas tran mmx find v(mm) at=1e-9 > /dev/null
    let res[5] = mmx
  end
  if $run < 4
    * ---- the search setting's wavefront followed from c0 through t8 ----
    let s = $run - 1
    let te = te0
    let tprev = -1
    meas tran tprev when v(x1.c0)=$half rise=1 from=$&te > /dev/null
    if tprev < 0
      echo "ERROR: no c0 edge after $&te s (search setting $&s)"
      quit 1
    end
    let t0x = tprev
    let kk = 2
    while kk < 10
      set nb = $taps[$&kk]
      let tx = -1
      meas tran tx when v($nb)=$half rise=1 from=$&tprev > /dev/null
      * no rise on the tap after c0's (by the bound, two more reference edges), or the next wavefront's (a stage
      * over 0.8 T): the followed edge died in the line
      if tx < 0 or tx - tprev > 0.8*tper
        echo "taps: search setting $&s: the edge followed from c0 died before $nb (the pulse died in the line)"
        let slost[s] = 1
        break
      end
      let ix = 9*s + kk - 1
      let wf[ix] = tx - t0x
      let tprev = tx
      let kk = kk + 1
    end
    * icp over the transient, from 0.5 ns to its end
    let b = time[length(time) - 1]
    let icpx = -1
    meas tran icpx avg i(vim) from=0.5e-9 to=$&b > /dev/null
    if icpx < 1e-9
      echo "ERROR: no pump diode current (search setting $&s)"
      quit 1
    end
    let icps[s] = icpx
  else
    let i = 0
    while i < 4
      let n = nn[i]
      let te = te0 + 2*i*tper
      let tk = 0*vector(9)
      let nmeas = n
      let tprev = -1
      meas tran tprev when v(x1.c0)=$half rise=1 from=$&te > /dev/null
      if tprev < 0
        echo "ERROR: no c0 edge (N = $&n)"
        quit 1
      end
      let tk[0] = tprev
      let trefd = -1
      meas tran trefd when v(refd)=$half rise=1 from=$&tprev > /dev/null
      let kk = 2
      while kk < n + 2
        set nb = $taps[$&kk]
        let tx = -1
        meas tran tx when v($nb)=$half rise=1 from=$&tprev > /dev/null
        if tx < 0
          * c0 rose, and the edge never reached this tap by the run's end: it died in the line
          echo "taps: N = $&n: no rise on $nb after the previous tap's by the run's end: the pulse died in the line"
          let nmeas = kk - 2
          break
        end
        let tk[kk - 1] = tx
        let tprev = tx
        let kk = kk + 1
      end
      * a stage "delay" over 0.8 T is the next wavefront's edge: this one died in the line
      let lost = 0
      if nmeas < n
        let lost = 1
      end
      let kk = 1
      while kk < nmeas + 1
        if tk[kk] - tk[kk - 1] > 0.8*tper
          let lost = 1
          let x = (tk[kk] - tk[kk - 1])*1e12
          echo "taps: N = $&n: the edge followed from c0 was lost before tap $&kk (the next edge came $&x ps after the previous tap's): the pulse died in the line"
        end
        let kk = kk + 1
      end
      let tfb = -1
      if lost = 0
        meas tran tfb when v(fb)=$half rise=1 from=$&tprev > /dev/null
        if trefd < 0 or tfb < 0
          echo "ERROR: no refd or fb edge (N = $&n)"
          quit 1
        end
      end
      let res[6] = res[6] + lost
      if i < 3 and lost = 0
        * the followed wavefront must have reached fb before the next N's change
        let tn = te0 + (2 + 2*i)*tper - 3.2e-9
        if tfb > tn
          echo "ERROR: N = $&n: fb at $&tfb s, after the next change at $&tn s"
          quit 1
        end
      end
      let d = tper
      if lost = 0
        let d = tfb - trefd
        let lerr[i] = abs(d - tper)/tper
      end
      let e = 0
      let kk = 2
      while kk < nmeas + 1
        let x = abs(tk[kk] - tk[kk - 1] - d/n)
        if x > e
          let e = x
        end
        let kk = kk + 1
      end
      let spc[i] = e*tper/d
      if lost > 0
        * no lock point to scale to: the largest stage error against T/N as measured, and at least T/N (a
        * stage whose edge is gone)
        let e = tper/n
        let kk = 1
        while kk < nmeas + 1
          let x = abs(tk[kk] - tk[kk - 1] - tper/n)
          if x > e
            let e = x
          end
          let kk = kk + 1
        end
        let spc[i] = e
      end
      set row = "  stage count $&n: fb - refd, then each stage delay t_k - t_(k-1), k from 1 to N (ps):"
      let x = d*1e12
      set row = "$row $&x :"
      let kk = 1
      while kk < nmeas + 1
        let x = (tk[kk] - tk[kk - 1])*1e12
        set row = "$row $&x"
        let kk = kk + 1
      end
      echo "$row"
      let i = i + 1
    end
  end
  destroy all
  if $run = 3
    * ---- lock points: D_N = a_N*r(c)/icp + b_N ----
    if slost[1] > 0 or slost[2] > 0
      * no fit without both code-8 wavefronts: the sample's figure is printed, and the run fails
      let x = slost[1] + slost[2]
      echo "pulse_lost = $&x"
      echo "ERROR: the pulse died in the line at code 8 (vmid or 0.61 VDD): no lock points"
      quit 1
    end
    if slost[0] > 0
      echo "taps: code $&cchk lost the pulse: the fit takes no code correction"
    end
    let icpm = icps[1]
    let icphi = icps[2]
    if icpm < 1e-9 or icphi < icpm
      echo "ERROR: icp does not rise with vctrl (vmid $&icpm A, hi $&icphi A)"
      quit 1
    end
    let res[1] = icphi
    let res[2] = icpm
    let gi = (icphi - icpm)/(vhi - vmid)
    echo "search wavefronts, t_k - c0 for k = 1..8 (ps): code 4 at vmid, code 8 at vmid, code 8 at hi"
    let s = 0
    while s < 3
      set row = " "
      let kk = 1
      while kk < 9
        let x = wf[9*s + kk]*1e12
        set row = "$row $&x"
        let kk = kk + 1
      end
      echo "$row"
      let s = s + 1
    end
    let i = 0
    while i < 4
      let n = nn[i]
      let dc = wf[n]
      let db = wf[9 + n]
      let da = wf[18 + n]
      let an = (db - da)/(1/icpm - 1/icphi)
      let bn = da - an/icphi
      if an <= 0
        echo "ERROR: N = $&n: the N-stage delay does not fall with vctrl (hi $&da s, vmid $&db s)"
        quit 1
      end
      let kap = 0
      if slost[0] = 0
        let kap = (dc - bn)*icpm/an/(legs[8]/legs[cchk]) - 1
      end
      let best = 10
      let c = 0
      while c < 16
        let r = legs[8]/legs[c]*(1 + kap*(8 - c)/(8 - cchk))
        if tper > bn
          let ic = an*r/(tper - bn)
          let v = vmid + (ic - icpm)/gi
          if abs(v - vmid) < best
            let best = abs(v - vmid)
            let lockc[i] = c
            let lockv[i] = v
          end
        end
        let c = c + 1
      end
      if best > 9
        echo "ERROR: N = $&n: no code reaches T (b_N = $&bn s)"
        quit 1
      end
      let x = kap*100
      let x2 = bn*1e12/n
      echo "  stage count $&n: a_N $&an, b_N/N $&x2 ps, code-$&cchk correction $&x %"
      let i = i + 1
    end
  end
end
let sw = 0
let lw = 0
let nout = 0
let i = 0
while i < 4
  let n = nn[i]
  let x = spc[i]*1e12
  echo "spacing_err_ps_$&n = $&x"
  let c = lockc[i]
  let v = lockv[i]
  echo "lock_code_$&n = $&c"
  echo "lock_v_$&n = $&v"
  if v < vlo or v > vhi
    let nout = nout + 1
  end
  if spc[i] > sw
    let sw = spc[i]
  end
  if lerr[i] > lw
    let lw = lerr[i]
  end
  let i = i + 1
end
let x = sw*1e12
echo "spacing_err_ps = $&x"
let x = lw*100
echo "lock_err_pct = $&x"
echo "lock_outside_window = $&nout"
* the row pulse_lost: lock points and search settings whose followed edge died in the line
let x = res[6] + slost[0] + slost[1] + slost[2]
echo "pulse_lost = $&x"
let x = slost[0] + slost[1] + slost[2]
echo "pulse_lost_search = $&x"
let x = res[5]
echo "mismatch = $&x"
let x = res[15]*1e6
echo "ibl_ua = $&x"
if res[5] < 0.5
  let x = sw*1e12
  echo "spacing_sys_ps = $&x"
end
shell sh $ROOT/benches/lib/cputime.sh taps
quit 0
.endc
.end
