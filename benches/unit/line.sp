line unit bench: band tuning curves of the delay line (vcdl, open loop), lock codes per N, gain, t_b, the longest delay at vctrl = 0, power
* The line (lbias, cells 0..9, both muxes, dummy loads, estimated wires) with its outside loads: the real
* combiner, lockdet, a pfd on refd and fb, retime's t4 inverter and the top assembly's copy on fb.
* ref: 200 MHz, rail to rail, 50 ps edges, rising at 1 ns + k*5 ns. sel = 8. ibl: an ideal 10 uA sink. icp:
* a diode-connected pfet like the pump's, on its own supply, so the power figure is the line's alone.
* Parameter tset: a temperature (C) to run at instead of the corner's (the -40 / 125 C ends of the range).
* Sweep: three runs at vctrl = 0.39, 0.50, 0.61 VDD (each from its own operating point, so the bias is settled);
* in each run the band code steps 0..15 (segments of 25 ns for codes 0-3, 15 ns for 4-15, a 10 ns preroll),
* the code changing 1 ns before a reference edge. For each code the reference edge that enters then is followed
* through the line: c0 after it, t1 after c0, each t_k after t_(k-1), all rising at VDD/2; per-stage delay
* tau = (t8 - t1)/7. An edge that does not reach t8 inside its segment is a dead point (pulses merged).
* Figures (ps, %, ns/V, mW, uA):
*   fastest_ps, slowest_ps: least tau at 0.61 VDD, greatest at 0.39 VDD, over all codes;
*   step_max_pct: greatest tau(c)/tau(c+1) - 1 over codes and the three levels; overlap_pct: least shared part
*   of adjacent codes' ranges over the window, as a share of the narrower range;
*   per code a fit tau = A/I_u + B over the three levels (I_u from icp, measured at each level); lock code for
*   N: the code whose fitted N*tau = T lies inside the window nearest vmid (lock_code_N, lock_v_N; -1 if none,
*   counted in lock_missing); kdl_N = N*|dtau/dvctrl| there (ns/V); tb_ps = B of the N = 8 lock code (the part
*   of tau that does not scale with 1/I_u);
*   RL-2 run: vctrl = 0, code 0, a 45 %-duty reference (2.25 ns high): a rising and a falling edge followed
*   through all ten cells; longest_ps: the greatest single-stage delay of the two (the longest delay the line
*   has), longest_pulse_ps: the high time at t8 (it must stay open: pulses must not merge), icp_v0_ua: the pump
*   current there;
*   a run at the N = 8 lock point: delays from in to refd and to each tap, refd to fb, the two muxes'
*   path difference (mux_skew_ps: (t8 to fb) - (c0 to refd), DR-7), per-stage rising
*   and falling delays (their greatest difference: rf_skew_ps), the systematic tap spacing error without
*   mismatch (tap_sys_ps: max |t_k - t_(k-1) - mean spacing| over t1..t8; the fitted lock point leaves the mean
*   within ~1 % of T/8, which the loop removes), icp, I_u = icp/k, power over four periods.
*   dead_points: sweep points where the followed edge never reaches t8 (pulses merged); they are left out
*   of the figures above and reported.
*   loop gain (RL-4, DR-6): beta_N at each N's lock point, the pump (pfd, reshaper, cp) fed by the line's own
*   icp: dV/de of the pump's output over one cycle for a +-20 ps error, times kdl_N; icp_lock_N_ua.
* Every measure is checked: a missing edge ends the bench with an error.
.param kicp=6.80 tset=-999
Vkicp kicpn 0 {kicp}
Vtset tsetn 0 {tset}
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/vcdl.spice
.include $ROOT/cells/dff.spice
.include $ROOT/cells/combiner.spice
.include $ROOT/cells/lockdet.spice
.include $ROOT/cells/pfd.spice
.include $ROOT/cells/reshaper.spice
.include $ROOT/cells/cp.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc vctrl 0 {0.5*vdd}
Ibl ibl 0 10u
* pump-side diode on icp (cp.spice: W 12 L 1, four fingers), own supply through a meter
* the pump (pfd, reshaper, cp) on its own supply; its icp pin takes the line's icp through the meter Vim
* (icp = i(Vim)); its refd/fb inputs are ideal edges (refp, fbp), its output vcp a node of its own, held at
* vset through an ideal switch except in the gain runs
Vddp vddp 0 {vdd}
Vim icpp icp 0
.model hold_sw sw vt=0.5 vh=0.1 ron=1 roff=1e14
Vrp rpx 0 pulse(0 0 2n 30p 30p 2.47n 5n)
Vfp fpx 0 pulse(0 0 2n 30p 30p 2.47n 5n)
Erp refp 0 rpx 0 {vdd}
Efp fbp 0 fpx 0 {vdd}
Vlow low 0 0
Iibc ibc 0 10u
Vmid vmid 0 {vdd/2}
Vset vset 0 {vdd/2}
Vhold hold 0 pulse(1 1 4.8n 10p 10p 100n 200n)
Shold vcp vset hold 0 hold_sw
Xpfd refp fbp low low low up dn vddp vss pfd
Xrs up dn rup rupb rdn rdnb vddp vss reshaper
Xcp rup rupb rdn rdnb low icpp ibc low vmid s5 s6 s7 s8 vcp vddp vss cp
* reference through a meter (charge into in)
Vin inr 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Vinm inr in 0
* band code schedule (b0 = LSB): codes 0..15 from 10, 35, 60, 85, 110, then every 15 ns to 275 ns (end 290 ns)
Vb0 b0 0 pwl(0 0 35n 0 35.05n {vdd} 60n {vdd} 60.05n 0 85n 0 85.05n {vdd} 110n {vdd} 110.05n 0 125n 0
+ 125.05n {vdd} 140n {vdd} 140.05n 0 155n 0 155.05n {vdd} 170n {vdd} 170.05n 0 185n 0 185.05n {vdd}
+ 200n {vdd} 200.05n 0 215n 0 215.05n {vdd} 230n {vdd} 230.05n 0 245n 0 245.05n {vdd} 260n {vdd} 260.05n 0
+ 275n 0 275.05n {vdd})
Vb1 b1 0 pwl(0 0 60n 0 60.05n {vdd} 110n {vdd} 110.05n 0 140n 0 140.05n {vdd} 170n {vdd} 170.05n 0 200n 0
+ 200.05n {vdd} 230n {vdd} 230.05n 0 260n 0 260.05n {vdd})
Vb2 b2 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 230n 0 230.05n {vdd})
Vb3 b3 0 pwl(0 0 170n 0 170.05n {vdd})
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
X1 in vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
* outside loads, the real blocks that read the line (cells/amrift.spice): the combiner (enables low), lockdet
* (sampling refd on t2 t3 t4 t6, forces off), retime's t4n inverter (n 0.42 / p 1, output open), a pfd on refd
* and fb (upper, lower, blank low), and the top assembly's copy of lockdet's ref input on fb (gate pair n 0.42 / p 1)
Xcmb t1 t2 t3 t4 t5 t6 t7 t8 vss vss vss vss vss vss vss vss cmbout vdd vss combiner
Xldt refd t2 t3 t4 t6 s5 s6 s7 s8 vss vss ldup ldlo vdd vss lockdet
XMr4n r4n t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMr4p r4n t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
Xpfdl refd fb vss vss vss pfup pfdn vdd vss pfd
XMfbn vss fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMfbp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1

.control
let tsv = @vtset[dc]
if tsv > -500
  option temp = $&tsv
end
let v = @vdd[dc]
set vd = "$&v"
let v = @vdd[dc]/2
set half = "$&v"
* vectors made before the first analysis live in the const plot and outlive every tran
let tref = 5e-9
let ts = vector(16)
let te = vector(16)
let lev = vector(3)
let tau = vector(48)
let icpl = vector(3)
let fita = vector(16)
let fitb = vector(16)
let lockc = vector(4)
let lockv = vector(4)
let kdl = vector(4)
* res: 0 fastest, 1 slowest, 2 step max, 3 overlap min, 4 missing, 5 tb, 6 dead points
let res = vector(8)
let res[6] = 0
* gain-run bookkeeping (made here, before the first analysis, so it lives in the const plot)
let betav = vector(4)*0
let icpn = vector(4)*0
let dq = vector(2)*0
let nb = 0
let nn = 0
let cc = 0
let vl = 0
let ie = 0
let td = 0
let vdv = 0
let bb = 0
let ii = 0
let k = 0
let t0 = 10e-9
while k < 16
  let ts[k] = t0
  if k < 4
    let t0 = t0 + 25e-9
  else
    let t0 = t0 + 15e-9
  end
  let te[k] = t0
  let k = k + 1
end
let lev[0] = 0.39*@vdd[dc]
let lev[1] = 0.50*@vdd[dc]
let lev[2] = 0.61*@vdd[dc]

* ---- sweep: one run per level, codes 0..15 in each ----
let l = 0
while l < 3
  let v = lev[l]
  alter vc dc = $&v
  tran 25p 290n 0 50p
  let ic = i(Vim)
  let icpl[l] = ic[0]
  let c = 0
  while c < 16
    let a = ts[c]
    let b = te[c]
    let tc0 = -1
    let ta = -1
    let tb = -1
    let tz = -1
    meas tran tc0 when v(x1.c0)=$half rise=1 from=$&a > /dev/null
    if tc0 < 0
      echo "ERROR: no c0 edge (level $&l code $&c)"
      quit 1
    end
    meas tran ta when v(t1)=$half rise=1 from=$&tc0 > /dev/null
    if ta < 0
      echo "ERROR: no t1 edge (level $&l code $&c)"
      quit 1
    end
    meas tran tb when v(t2)=$half rise=1 from=$&ta > /dev/null
    if tb < 0
      echo "ERROR: no t2 edge (level $&l code $&c)"
      quit 1
    end
    let prv = tb
    let tz = -1
    let dead = 0
    foreach nd t3 t4 t5 t6 t7 t8
      let tn = -1
      if dead = 0
        meas tran tn when v($nd)=$half rise=1 from=$&prv > /dev/null
        if tn < 0 or tn > b
          let dead = 1
        else
          let prv = tn
        end
      end
    end
    if dead > 0
      echo "DEAD: the followed edge does not reach t8 inside its segment (level $&l code $&c): pulses merged"
      let tau[l*16 + c] = -1
      let res[6] = res[6] + 1
    else
      let tau[l*16 + c] = (prv - ta)/7
    end
    let c = c + 1
  end
  let l = l + 1
end

* ---- band cover, steps, overlap (tau[c] at lo, tau[16+c] at mid, tau[32+c] at hi) ----
let res[0] = 1
let res[1] = 0
let res[2] = 0
let res[3] = 100
echo "tuning (ps): code, tau at 0.39, 0.50, 0.61 VDD (-1e12: dead, pulses merged)"
let c = 0
while c < 16
  let hi1 = tau[c]
  let lo1 = tau[32 + c]
  if lo1 > 0 and lo1 < res[0]
    let res[0] = lo1
  end
  if hi1 > res[1]
    let res[1] = hi1
  end
  let a = tau[c]*1e12
  let b = tau[16 + c]*1e12
  let d = tau[32 + c]*1e12
  echo "  code $&c  $&a  $&b  $&d"
  if c < 15
    let l = 0
    while l < 3
      if tau[l*16 + c] > 0 and tau[l*16 + c + 1] > 0
        let s = tau[l*16 + c]/tau[l*16 + c + 1] - 1
        if s > res[2]
          let res[2] = s
        end
        if s < 0
          echo "ERROR: band code $&c is faster than the next code at level $&l (not monotonic)"
          quit 1
        end
      end
      let l = l + 1
    end
    let hi2 = tau[c + 1]
    let lo2 = tau[32 + c + 1]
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
      if ov < res[3]
        let res[3] = ov
      end
    end
  end
  let c = c + 1
end

* ---- fit tau = A/I + B per code (least squares in x = 1/icp, icp = k I_u measured at each level), lock codes ----
* icp is linear in vctrl (G flat): icp = g*v + h by least squares over the three levels
let x0 = 1/icpl[0]
let x1 = 1/icpl[1]
let x2 = 1/icpl[2]
let xm = (x0 + x1 + x2)/3
let sxx = (x0 - xm)^2 + (x1 - xm)^2 + (x2 - xm)^2
let vm = (lev[0] + lev[1] + lev[2])/3
let im = (icpl[0] + icpl[1] + icpl[2])/3
let gi = ((lev[0] - vm)*(icpl[0] - im) + (lev[1] - vm)*(icpl[1] - im) + (lev[2] - vm)*(icpl[2] - im))/((lev[0] - vm)^2 + (lev[1] - vm)^2 + (lev[2] - vm)^2)
let hi0 = im - gi*vm
let c = 0
while c < 16
  let y0 = tau[c]
  let y1 = tau[16 + c]
  let y2 = tau[32 + c]
  let ym = (y0 + y1 + y2)/3
  let fita[c] = ((x0 - xm)*(y0 - ym) + (x1 - xm)*(y1 - ym) + (x2 - xm)*(y2 - ym))/sxx
  let fitb[c] = ym - fita[c]*xm
  if y0 < 0 or y1 < 0 or y2 < 0
    let fita[c] = 0
    let fitb[c] = 1
  end
  let fa = fita[c]*1e12*1e6/@vkicp[dc]
  let fb = fitb[c]*1e12
  echo "fit code $&c: A $&fa ps*uA (per unit leg finger current I_u), t_b $&fb ps"
  let c = c + 1
end
let res[4] = 0
let n = 8
while n > 4
  let j = 8 - n
  let lockc[j] = -1
  let lockv[j] = 0
  let kdl[j] = 0
  let best = 1
  let tt = tref/n
  let c = 0
  while c < 16
    if tt > fitb[c] and fita[c] > 0
      let ii = fita[c]/(tt - fitb[c])
      let vv = (ii - hi0)/gi
      if vv >= lev[0] and vv <= lev[2]
        let dist = abs(vv - lev[1])
        if dist < best
          let best = dist
          let lockc[j] = c
          let lockv[j] = vv
          let kdl[j] = n*fita[c]*gi/ii^2*1e9
        end
      end
    end
    let c = c + 1
  end
  if lockc[j] < 0
    let res[4] = res[4] + 1
  end
  let n = n - 1
end
if lockc[0] < 0
  echo "ERROR: no lock code for N = 8"
  quit 1
end
let c8 = lockc[0]
let res[5] = fitb[c8]

* ---- lock point of N = 8: a fourth run at that code and vctrl ----
let v = lockv[0]
alter vc dc = $&v
let b0v = 0
let b1v = 0
let b2v = 0
let b3v = 0
if c8 - 2*floor(c8/2) > 0.5
  let b0v = @vdd[dc]
end
if floor(c8/2) - 2*floor(c8/4) > 0.5
  let b1v = @vdd[dc]
end
if floor(c8/4) - 2*floor(c8/8) > 0.5
  let b2v = @vdd[dc]
end
if floor(c8/8) > 0.5
  let b3v = @vdd[dc]
end
alter @vb0[pwl] = [ 0 $&b0v 1 $&b0v ]
alter @vb1[pwl] = [ 0 $&b1v 1 $&b1v ]
alter @vb2[pwl] = [ 0 $&b2v 1 $&b2v ]
alter @vb3[pwl] = [ 0 $&b3v 1 $&b3v ]
tran 10p 45n
* the timed wavefront: the reference edge at 31 ns (50 % point 31.025 ns)
let tin = 31.025e-9
let tq = -1
meas tran tq when v(refd)=$half rise=1 from=$&tin > /dev/null
if tq < 0
  echo "ERROR: no refd edge at lock"
  quit 1
end
let tap = vector(9)
let tapf = vector(9)
let tap[0] = tin
let tapf[0] = tin + 2.5e-9
let prev = tin
let prevf = tin + 2.5e-9
let k = 1
foreach nd t1 t2 t3 t4 t5 t6 t7 t8
  let tt = -1
  let tf = -1
  meas tran tt when v($nd)=$half rise=1 from=$&prev > /dev/null
  meas tran tf when v($nd)=$half fall=1 from=$&prevf > /dev/null
  if tt < 0 or tf < 0
    echo "ERROR: tap $nd edge missing at lock"
    quit 1
  end
  let tap[k] = tt
  let tapf[k] = tf
  let prev = tt
  let prevf = tf
  let k = k + 1
end
let tc0l = -1
meas tran tc0l when v(x1.c0)=$half rise=1 from=$&tin > /dev/null
if tc0l < 0
  echo "ERROR: no c0 edge at lock"
  quit 1
end
let tfb = -1
let from = tap[8]
meas tran tfb when v(fb)=$half rise=1 from=$&from > /dev/null
if tfb < 0
  echo "ERROR: no fb edge at lock"
  quit 1
end
echo "lock N=8, code and vctrl:"
print c8 v
echo "  delays from in (ps): refd, t1..t8"
let d = (tq - tin)*1e12
echo "  refd $&d"
let sysmax = 0
let rfmax = 0
let k = 1
while k < 9
  let d = (tap[k] - tin)*1e12
  echo "  t$&k $&d"
  if k > 1
    let e = abs(tap[k] - tap[k-1] - (tap[8] - tap[1])/7)*1e12
    if e > sysmax
      let sysmax = e
    end
    let rf = abs((tapf[k] - tapf[k-1]) - (tap[k] - tap[k-1]))*1e12
    if rf > rfmax
      let rfmax = rf
    end
  end
  let k = k + 1
end
meas tran ivdd avg i(Vdd) from=25e-9 to=45e-9
meas tran icpa avg i(Vim) from=25e-9 to=45e-9
meas tran qin integ i(Vinm) from=30.9e-9 to=31.6e-9
let fastest_ps = res[0]*1e12
let slowest_ps = res[1]*1e12
let step_max_pct = res[2]*100
let overlap_pct = res[3]
let lock_missing = res[4]
let dead_points = res[6]
let lock_code_8 = lockc[0]
let lock_code_7 = lockc[1]
let lock_code_6 = lockc[2]
let lock_code_5 = lockc[3]
let lock_v_8 = lockv[0]
let lock_v_7 = lockv[1]
let lock_v_6 = lockv[2]
let lock_v_5 = lockv[3]
let kdl_8 = kdl[0]
let kdl_7 = kdl[1]
let kdl_6 = kdl[2]
let kdl_5 = kdl[3]
let tb_ps = res[5]*1e12
let refd_delay_ps = (tq - tin)*1e12
let refd_to_fb_ps = (tfb - tq)*1e12
let mux_skew_ps = ((tfb - tap[8]) - (tq - tc0l))*1e12
let tap_sys_ps = sysmax
let rf_skew_ps = rfmax
let power_mw = -ivdd*@vdd[dc]*1e3
let icp_lock_ua = icpa*1e6
let iu_lock_ua = icp_lock_ua/@vkicp[dc]
let icp_vmid_code0_ua = icpl[1]*1e6
let cin_ff = abs(qin)/@vdd[dc]*1e15
print fastest_ps
print slowest_ps
print step_max_pct
print overlap_pct
print lock_missing
print dead_points
print lock_code_8
print lock_code_7
print lock_code_6
print lock_code_5
print lock_v_8
print lock_v_7
print lock_v_6
print lock_v_5
print kdl_8
print kdl_7
print kdl_6
print kdl_5
print tb_ps
print refd_delay_ps
print refd_to_fb_ps
print mux_skew_ps
print tap_sys_ps
print rf_skew_ps
print power_mw
print icp_lock_ua
print iu_lock_ua
print icp_vmid_code0_ua
print cin_ff
* ---- loop gain: at each N's lock point, the pump's charge per cycle against a +-20 ps error ----
* sel = N, the lock code, the line's vctrl at lock_v_N (so the line's own icp feeds the pump), the pump's output
* vcp held at the same level until 4.8 ns, then free: its move from 5 to 10 ns (the cycle at 7 ns) for
* fb - refd = +20 ps and -20 ps gives dV/de; beta_N = dV/de * kdl_N (the error's decay per cycle, first order);
* icp_lock_N_ua: the pump current from the line there
let nb = 0
while nb < 4
  let nn = 8 - nb
  let cc = lockc[nb]
  if cc >= 0
    let vl = lockv[nb]
    alter vc dc = $&vl
    alter vset dc = $&vl
    let b0v = 0
    let b1v = 0
    let b2v = 0
    let b3v = 0
    if cc - 2*floor(cc/2) > 0.5
      let b0v = @vdd[dc]
    end
    if floor(cc/2) - 2*floor(cc/4) > 0.5
      let b1v = @vdd[dc]
    end
    if floor(cc/4) - 2*floor(cc/8) > 0.5
      let b2v = @vdd[dc]
    end
    if floor(cc/8) > 0.5
      let b3v = @vdd[dc]
    end
    alter @vb0[pwl] = [ 0 $&b0v 1 $&b0v ]
    alter @vb1[pwl] = [ 0 $&b1v 1 $&b1v ]
    alter @vb2[pwl] = [ 0 $&b2v 1 $&b2v ]
    alter @vb3[pwl] = [ 0 $&b3v 1 $&b3v ]
    let vdv = @vdd[dc]
    alter vs5 dc = 0
    alter vs6 dc = 0
    alter vs7 dc = 0
    alter vs8 dc = 0
    if nn = 8
      alter vs8 dc = $&vdv
    end
    if nn = 7
      alter vs7 dc = $&vdv
    end
    if nn = 6
      alter vs6 dc = $&vdv
    end
    if nn = 5
      alter vs5 dc = $&vdv
    end
    alter @vrp[pulse] = [ 0 1 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
    alter @vhold[pulse] = [ 1 0 4.8e-9 10e-12 10e-12 100e-9 200e-9 ]
    let ie = 0
    while ie < 2
      let td = 2e-9 + 20e-12*(1 - 2*ie)
      alter @vfp[pulse] = [ 0 1 $&td 30e-12 30e-12 2.47e-9 5e-9 ]
      tran 5p 10.1n
      let va = -1e3
      let vb = -1e3
      meas tran va find v(vcp) at=5e-9 > /dev/null
      meas tran vb find v(vcp) at=10e-9 > /dev/null
      if va < -1e2 or vb < -1e2
        echo "ERROR: pump charge not measured (N = $&nn)"
        quit 1
      end
      let dq[ie] = vb - va
      if ie = 0
        meas tran icn avg i(Vim) from=1e-9 to=4.5e-9 > /dev/null
        let icpn[nb] = icn*1e6
      end
      let ie = ie + 1
    end
    let betav[nb] = (dq[0] - dq[1])/40e-12*kdl[nb]*1e-9
    let bb = betav[nb]
    let ii = icpn[nb]
    echo "gain N=$&nn: code $&cc, vctrl $&vl V, icp $&ii uA, beta $&bb"
  end
  let nb = nb + 1
end
alter @vrp[pulse] = [ 0 0 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @vfp[pulse] = [ 0 0 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @vhold[pulse] = [ 1 1 4.8e-9 10e-12 10e-12 100e-9 200e-9 ]
alter vs5 dc = 0
alter vs6 dc = 0
alter vs7 dc = 0
let vdv = @vdd[dc]
alter vs8 dc = $&vdv
let beta_8 = betav[0]
let beta_7 = betav[1]
let beta_6 = betav[2]
let beta_5 = betav[3]
let icp_lock_8_ua = icpn[0]
let icp_lock_7_ua = icpn[1]
let icp_lock_6_ua = icpn[2]
let icp_lock_5_ua = icpn[3]
print beta_8
print beta_7
print beta_6
print beta_5
print icp_lock_8_ua
print icp_lock_7_ua
print icp_lock_6_ua
print icp_lock_5_ua
* ---- RL-2: vctrl = 0, code 0, a 45 %-duty reference; a rising and a falling edge followed through all cells ----
alter vc dc = 0
alter @vb0[pwl] = [ 0 0 1 0 ]
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vb2[pwl] = [ 0 0 1 0 ]
alter @vb3[pwl] = [ 0 0 1 0 ]
let v = @vdd[dc]
alter @vin[pulse] = [ 0 $&v 1e-9 50e-12 50e-12 2.2e-9 5e-9 ]
tran 25p 45n 0 50p
let prr = 11.025e-9
let prf = 13.275e-9
let lmax = 0
let k = 0
foreach nd x1.c0 t1 t2 t3 t4 t5 t6 t7 t8
  let tr = -1
  let tf = -1
  meas tran tr when v($nd)=$half rise=1 from=$&prr > /dev/null
  meas tran tf when v($nd)=$half fall=1 from=$&prf > /dev/null
  if tr < 0 or tf < 0
    echo "ERROR: at vctrl = 0, code 0, the edge is lost at $nd (pulses merged or the line stopped)"
    quit 1
  end
  if tf < tr
    echo "ERROR: at vctrl = 0, code 0, the falling edge overtook the rising one at $nd (pulse merged)"
    quit 1
  end
  if tr - prr > lmax
    let lmax = tr - prr
  end
  if tf - prf > lmax
    let lmax = tf - prf
  end
  let prr = tr
  let prf = tf
  let k = k + 1
end
meas tran icp0 avg i(Vim) from=20e-9 to=45e-9
let longest_ps = lmax*1e12
let longest_pulse_ps = (prf - prr)*1e12
let icp_v0_ua = icp0*1e6
print longest_ps
print longest_pulse_ps
print icp_v0_ua
.endc
.end
