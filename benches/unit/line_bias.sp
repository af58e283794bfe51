line_bias unit bench: the line's V-to-I (lbias inside vcdl): I_u against vctrl from 0 to VDD, its slopes, the floor, the rise-fall replica ratio, lbias's own supply current, and the step response of vn and vp
* The whole vcdl (its ten cells, both muxes and the dummy loads are the bias lines' load), the line idle (in
* low), sel = 8, code 8. ibl: an ideal 10 uA sink. I_u is read as icp/k, icp into a pump-like pfet diode
* (cp.spice's W 12 L 1, four fingers) on its own supply; k = the icp units of lbias (parameter kicp).
* DC: vctrl swept 0 to VDD in 10 mV steps. Figures: iu_0_ua (vctrl = 0, the floor I_0), iu_lo_ua, iu_mid_ua,
* iu_hi_ua (0.39, 0.50, 0.61 VDD), iu_vdd_ua; g_lo_ua_v, g_hi_ua_v (dI_u/dvctrl over the lower and upper half of
* the window) and g_flat_pct (their difference over their mean); iu_min_step_na: the least step of I_u between
* adjacent sweep points over 0 to VDD (negative means I_u falls somewhere: not monotonic, and the bench fails).
* The law over the whole range (RL-9): s10_na_v, s50_na_v, s90_na_v, the slope dI_u/dvctrl at 0.1, 0.5 and
* 0.9 VDD (central difference over +-20 mV); s10_ratio and s90_ratio, each end's slope over the middle's
* (limit: at least 0.5); floor_ratio = I_u(0) / I_u(VDD/2) (RL-2: about 0.55 to 0.65).
* Rise and fall (RL-10): rep_pn_0, rep_pn_mid, rep_pn_vdd: the current of lbias's pfet replica (vp's loop) over
* that of its nfet replica (vn's loop) at vctrl = 0, VDD/2 and VDD (device currents; both replicas are 16 of
* the cells' leg units with their drains at the cells' x and y).
* Power: a second lbias on its own supply (vddl), with its own 10 uA ibl and icp into its own diode, at the
* same vctrl (its gates carry no DC current, so the line's gate load does not change its DC currents):
* lbias_idd_ua (at VDD/2 and the greatest over the sweep, lbias_idd_max_ua) and lbias_mw = VDD * lbias_idd at
* VDD/2. The icp current comes from the pump's supply and is not in it.
* Steps (transient): vctrl steps at 10 ns, (a) vmid to vmid + 20 mV, (b) vmid to vmid - 20 mV, (c) lo to hi,
* (d) hi to lo; for vn and vp, settling times from the step: the last time the node is outside 10 % (2 %) of its
* move around its final value (start value: mean over 7 to 10 ns; final value: mean over 36 to 40 ns), read on
* the 10 ps grid of the transient step, so ringing and overshoot count (a first crossing of 90 % would hide them); worst of the four
* runs: vn_t90_ns, vn_t98_ns, vp_t90_ns, vp_t98_ns, and per run; the greatest overshoot: vn_ov_pct, vp_ov_pct.
* A node that does not move, or is still outside 2 % at 30 ns, fails the bench.
* Parameter tset: a temperature (C) to run at instead of the corner's (option temp before every analysis).
* Every measure is checked.
.param kicp=6.80 tset=-999
Vkicp kicpn 0 {kicp}
Vtset tsetn 0 {tset}
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/vcdl.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc vctrl 0 dc {0.5*vdd} pwl(0 {0.5*vdd} 10n {0.5*vdd} 10.01n {0.5*vdd+0.02})
Ibl ibl 0 10u
Vddp vddp 0 {vdd}
Vim vddp pdd 0
XMpd icp icp pdd pdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
Vin in 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
X1 in vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
* lbias alone on its own supply, for its power
Vddl vddl 0 {vdd}
Ibll ibll 0 10u
Xlbp vctrl ibll vnl vpl icpl vddl vss lbias
XMpdl icpl icpl vddp vddp sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4

.control
let tsv = @vtset[dc]
if tsv > -500
  option temp = $&tsv
end
* vectors made before the first analysis live in the const plot and outlive every dc and tran
let vd = @vdd[dc]
let k = @vkicp[dc]
let vlo = 0.39*vd
let vmi = 0.50*vd
let vhi = 0.61*vd
let res = vector(12)
let fails = 0
* ---- step bookkeeping (before the first analysis: it must live in the const plot) ----
let st = vector(16)
let ovs = vector(8)
let starts = vector(4)
let ends = vector(4)
let starts[0] = vmi
let ends[0] = vmi + 0.02
let starts[1] = vmi
let ends[1] = vmi - 0.02
let starts[2] = vlo
let ends[2] = vhi
let starts[3] = vhi
let ends[3] = vlo
let rn = 0
let c = 0
* ---- DC sweep 0 to VDD ----
let vstop = vd
save all @m.x1.xlb.xmrn.msky130_fd_pr__nfet_01v8[id] @m.x1.xlb.xmrp.msky130_fd_pr__pfet_01v8[id]
dc vc 0 $&vstop 0.01
let iu = i(vim)/k*1e6
let vv = v(vctrl)
let irn = abs(@m.x1.xlb.xmrn.msky130_fd_pr__nfet_01v8[id])
let irp = abs(@m.x1.xlb.xmrp.msky130_fd_pr__pfet_01v8[id])
let idl = -i(vddl)*1e6
let n = length(iu)
let d = iu[1] - iu[0]
let dmin = d
let j = 1
while j < n
  let d = iu[j] - iu[j-1]
  if d < dmin
    let dmin = d
  end
  let j = j + 1
end
let res[0] = iu[0]
let res[1] = iu[n-1]
let res[2] = dmin*1e3
* window points by interpolation on the 10 mV grid
let pts = vector(3)
let pts[0] = vlo
let pts[1] = vmi
let pts[2] = vhi
let ivals = vector(3)
let q = 0
while q < 3
  let x = pts[q]
  let jj = floor(x/0.01)
  let fr = (x - vv[jj])/0.01
  let ivals[q] = iu[jj] + fr*(iu[jj+1] - iu[jj])
  let q = q + 1
end
* slopes at 0.1, 0.5, 0.9 VDD: central differences over +-20 mV, each point interpolated on the grid
let sp = vector(3)
let sp[0] = 0.1*vd
let sp[1] = 0.5*vd
let sp[2] = 0.9*vd
let sl = vector(3)
let q = 0
while q < 3
  let xa = sp[q] - 0.02
  let ja = floor(xa/0.01)
  let fra = (xa - vv[ja])/0.01
  let iua = iu[ja] + fra*(iu[ja+1] - iu[ja])
  let xb = sp[q] + 0.02
  let jb = floor(xb/0.01)
  let frb = (xb - vv[jb])/0.01
  let iub = iu[jb] + frb*(iu[jb+1] - iu[jb])
  let sl[q] = (iub - iua)/0.04*1e3
  let q = q + 1
end
let s10_na_v = sl[0]
let s50_na_v = sl[1]
let s90_na_v = sl[2]
let s10_ratio = sl[0]/sl[1]
let s90_ratio = sl[2]/sl[1]
let floor_ratio = iu[0]/ivals[1]
* replica ratio and lbias's own supply current at 0, VDD/2 and VDD (VDD/2 by interpolation)
let jm = floor(vmi/0.01)
let fm = (vmi - vv[jm])/0.01
let rp = irp/irn
let rep_pn_0 = rp[0]
let rep_pn_mid = rp[jm] + fm*(rp[jm+1] - rp[jm])
let rep_pn_vdd = rp[n-1]
let lbias_idd_ua = idl[jm] + fm*(idl[jm+1] - idl[jm])
let lbias_idd_max_ua = vecmax(idl)
let lbias_mw = lbias_idd_ua*vd*1e-3
if irn[0] < 1e-7 or irp[0] < 1e-7 or lbias_idd_ua < 1
  echo "Error: no replica or supply current"
  let fails = fails + 1
end
print s10_na_v
print s50_na_v
print s90_na_v
print s10_ratio
print s90_ratio
print floor_ratio
print rep_pn_0
print rep_pn_mid
print rep_pn_vdd
print lbias_idd_ua
print lbias_idd_max_ua
print lbias_mw
let g0 = (ivals[1] - ivals[0])/(vmi - vlo)
let g1 = (ivals[2] - ivals[1])/(vhi - vmi)
let res[3] = g0
let res[4] = g1
let res[5] = abs(g1 - g0)/((g1 + g0)/2)*100
let iu_0_ua = res[0]
let iu_lo_ua = ivals[0]
let iu_mid_ua = ivals[1]
let iu_hi_ua = ivals[2]
let iu_vdd_ua = res[1]
let g_lo_ua_v = res[3]
let g_hi_ua_v = res[4]
let g_flat_pct = res[5]
let iu_min_step_na = res[2]
print iu_0_ua
print iu_lo_ua
print iu_mid_ua
print iu_hi_ua
print iu_vdd_ua
print g_lo_ua_v
print g_hi_ua_v
print g_flat_pct
print iu_min_step_na
if res[2] < 0
  echo "Error: I_u falls as vctrl rises somewhere between 0 and VDD (not monotonic)"
  let fails = fails + 1
end

* ---- steps ----
let rn = 0
while rn < 4
  let a = starts[rn]
  let b = ends[rn]
  alter @vc[pwl] = [ 0 $&a 10e-9 $&a 10.01e-9 $&b 40e-9 $&b ]
  tran 10p 40n
  linearize v(x1.vn) v(x1.vp)
  let tg = time
  let c = 0
  foreach nd vn vp
    let v0 = -1e3
    let v1 = -1e3
    meas tran v0 avg v(x1.$nd) from=7e-9 to=10e-9 > /dev/null
    meas tran v1 avg v(x1.$nd) from=36e-9 to=40e-9 > /dev/null
    if v0 < -1e2 or v1 < -1e2
      echo "Error: no level for $nd (run $&rn)"
      let fails = fails + 1
    end
    let mv = v1 - v0
    if abs(mv) < 1e-3
      echo "Error: $nd does not move (run $&rn)"
      let fails = fails + 1
      let mv = 1e-3
    end
    let w = v(x1.$nd)
    let dev = abs(w - v1)/abs(mv)
    let rel = (w - v0)/mv
    let nn = length(tg)
    let t10 = 10e-9
    let t2 = 10e-9
    let ov = 0
    let j = 0
    while j < nn
      if tg[j] > 10e-9
        if dev[j] > 0.1
          let t10 = tg[j]
        end
        if dev[j] > 0.02
          let t2 = tg[j]
        end
        if rel[j] - 1 > ov
          let ov = rel[j] - 1
        end
      end
      let j = j + 1
    end
    if t2 > 30e-9
      echo "Error: $nd still outside 2 % of its move at 30 ns (run $&rn)"
      let fails = fails + 1
    end
    let st[rn*4 + c] = (t10 - 10e-9)*1e9
    let st[rn*4 + c + 1] = (t2 - 10e-9)*1e9
    let ovs[rn*2 + c/2] = ov*100
    let m1 = mv*1e3
    let a90 = st[rn*4 + c]
    let a98 = st[rn*4 + c + 1]
    let aov = ov*100
    echo "step run $&rn: $nd moves $&m1 mV; within 10 % from $&a90 ns, within 2 % from $&a98 ns, overshoot $&aov %"
    let c = c + 2
  end
  let rn = rn + 1
end
let vn_t90_ns = st[0]
let vn_t98_ns = st[1]
let vp_t90_ns = st[2]
let vp_t98_ns = st[3]
let rn = 1
while rn < 4
  if st[rn*4] > vn_t90_ns
    let vn_t90_ns = st[rn*4]
  end
  if st[rn*4 + 1] > vn_t98_ns
    let vn_t98_ns = st[rn*4 + 1]
  end
  if st[rn*4 + 2] > vp_t90_ns
    let vp_t90_ns = st[rn*4 + 2]
  end
  if st[rn*4 + 3] > vp_t98_ns
    let vp_t98_ns = st[rn*4 + 3]
  end
  let rn = rn + 1
end
let vn_ov_pct = ovs[0]
let vp_ov_pct = ovs[1]
let q = 1
while q < 4
  if ovs[q*2] > vn_ov_pct
    let vn_ov_pct = ovs[q*2]
  end
  if ovs[q*2 + 1] > vp_ov_pct
    let vp_ov_pct = ovs[q*2 + 1]
  end
  let q = q + 1
end
let vn_t90_small_ns = st[0]
let vn_t90_big_ns = st[8]
let vp_t90_small_ns = st[2]
let vp_t90_big_ns = st[10]
print vn_t90_ns
print vn_t98_ns
print vp_t90_ns
print vp_t98_ns
print vn_t90_small_ns
print vn_t90_big_ns
print vp_t90_small_ns
print vp_t90_big_ns
print vn_ov_pct
print vp_ov_pct
if fails > 0
  echo "Error: $&fails measures failed"
  quit 1
end
.endc
.end
