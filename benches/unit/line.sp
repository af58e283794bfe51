line unit bench: band tuning curves of the delay line (vcdl, open loop), lock codes per N, gain, t_b, power
* The line (lbias, cells 0..9, both muxes, dummy loads, estimated wires) with its outside loads: a combiner
* input on t1..t8, flop clocks on t2 t3 t4 t4 t6, a pfd input on fb and refd (kit gate pairs of those sizes).
* ref: 200 MHz, rail to rail, 50 ps edges, rising at 1 ns + k*5 ns. sel = 8. ibl: an ideal 10 uA sink. icp:
* a diode-connected pfet like the pump's, on its own supply, so the power figure is the line's alone.
* Sweep: three runs at vctrl = 0.39, 0.50, 0.61 VDD (each from its own operating point, so the bias is settled);
* in each run the band code steps 0..15 (segments of 25 ns for codes 0-3, 15 ns for 4-15, a 10 ns preroll),
* the code changing 1 ns before a reference edge. For each code the wavefront that enters then
* is timed at t1 and t8 (50 % of VDD, rising): per-stage delay tau = (t8 - t1)/7.
* Figures (ps, %, ns/V, mW, uA, fF):
*   fastest_ps, slowest_ps: least tau at 0.61 VDD, greatest at 0.39 VDD, over all codes;
*   step_max_pct: greatest tau(c)/tau(c+1) - 1 over codes and the three levels; overlap_pct: least shared part
*   of adjacent codes' ranges over the window, as a share of the narrower range;
*   per code a fit tau = A/I_u + B over the three levels (I_u from icp, measured at each level); lock code for
*   N: the code whose fitted N*tau = T lies inside the window nearest vmid (lock_code_N, lock_v_N; -1 if none,
*   counted in lock_missing); kdl_N = N*|dtau/dvctrl| there (ns/V); tb_ps = B of the N = 8 lock code (the part
*   of tau that does not scale with 1/I_u);
*   a fourth run at the N = 8 lock point: delays from in to refd and to each tap, refd to fb, per-stage rising
*   and falling delays (their greatest difference: rf_skew_ps), the systematic tap spacing error without
*   mismatch (tap_sys_ps: max |t_k - t_(k-1) - mean spacing| over t1..t8; the fitted lock point leaves the mean
*   within ~1 % of T/8, which the loop removes), icp, I_u = icp/12, power over four periods, input
*   capacitance of in (charge drawn from the ref source on one rising edge, over VDD).
*   dead_points: sweep points where the timed wavefront never reaches t8 (pulses merged); they are left out
*   of the figures above and reported.
* Every measure is checked: a missing edge ends the bench with an error.
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/vcdl.spice
.options method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc vctrl 0 {0.5*vdd}
Ibl ibl 0 10u
* pump-side diode on icp (cp.spice: W 12 L 1, four fingers), own supply through a meter
Vddp vddp 0 {vdd}
Vim vddp pdd 0
XMpd icp icp pdd pdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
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
* outside loads: combiner inputs (n 1.26 / p 1.06), flop clocks (n 0.42 / p 0.42), pfd inputs (n 0.84 / p 1)
.subckt gpair a vdd vss wn=0.42 wp=0.42
XMn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn}
XMp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp}
.ends gpair
Xc1 t1 vdd vss gpair wn=1.26 wp=1.06
Xc2 t2 vdd vss gpair wn=1.26 wp=1.06
Xc3 t3 vdd vss gpair wn=1.26 wp=1.06
Xc4 t4 vdd vss gpair wn=1.26 wp=1.06
Xc5 t5 vdd vss gpair wn=1.26 wp=1.06
Xc6 t6 vdd vss gpair wn=1.26 wp=1.06
Xc7 t7 vdd vss gpair wn=1.26 wp=1.06
Xc8 t8 vdd vss gpair wn=1.26 wp=1.06
Xf2 t2 vdd vss gpair
Xf3 t3 vdd vss gpair
Xf4a t4 vdd vss gpair
Xf4b t4 vdd vss gpair
Xf6 t6 vdd vss gpair
Xpr refd vdd vss gpair wn=0.84 wp=1
Xpf fb vdd vss gpair wn=0.84 wp=1

.control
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
  tran 25p 290n
  let ic = -i(Vim)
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
    let tfrom = ta + 6*(tb - ta) - 1.5e-9
    meas tran tz when v(t8)=$half rise=1 from=$&tfrom > /dev/null
    if tz < 0 or tz > b
      echo "DEAD: the timed wavefront does not reach t8 inside its segment (level $&l code $&c): pulses merged"
      let tau[l*16 + c] = -1
      let res[6] = res[6] + 1
    else
      let tau[l*16 + c] = (tz - ta)/7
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

* ---- fit tau = A/I + B per code (least squares in x = 1/icp, icp = 12 I_u measured at each level), lock codes ----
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
let tfb = -1
let from = tap[8] - 0.5e-9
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
let tap_sys_ps = sysmax
let rf_skew_ps = rfmax
let power_mw = -ivdd*@vdd[dc]*1e3
let icp_lock_ua = icpa*1e6
let iu_lock_ua = icp_lock_ua/12
let icp_vmid_code0_ua = -icpl[1]*1e6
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
print tap_sys_ps
print rf_skew_ps
print power_mw
print icp_lock_ua
print iu_lock_ua
print icp_vmid_code0_ua
print cin_ff
.endc
.end
