pump: pfd + reshaper + cp charge per reference cycle Q(e), static phase offset, pump currents, power
* Unit bench of the detector and pump (cells pfd, reshaper, cp) with ideal refd/fb edges (30 ps),
* I_icp from an ideal 25 uA sink, ibc from an ideal 10 uA sink, vmid an ideal 0.9 V, sel = 8.
* Q(e): e = t_fb - t_refd (e > 0: fb late, line too slow, up). Each run holds vctrl at a set level
* through an ideal switch for a first (priming) reference cycle, releases it 2.8 ns after the first
* edges, lets the second cycle act and reads the change of vctrl one period later (5 ns to 10 ns):
* Q = 0.88 pF x dV (fC; the loop capacitor, two MIM W 13 L 13, with the gates on vctrl). Slopes are dQ/de in uA (fC per ns of error). g_r = slope at 0 over the mean
* of the held up and dn currents (g_r_ceff: the same with the capacitance measured from the weak
* current, which the slow and fast corners move by about 10 %). spe: the e of zero net charge, interpolated between -20, 0 and
* +20 ps, at vctrl 0.70, 0.90, 1.10 V. Held currents: upper (lower) forced for 2.6 ns with vctrl
* held, current into the held source before the boost (130 to 190 ps after rup/rdn) and with it
* (1.0 to 1.9 ns); weak currents the same way with weak high. c_eff_pf: the weak up current for
* 2.6 ns into the free vctrl. Force kick: weak rising with upper (lower) held for T/2, as in a factor
* change, charge over the held weak current times 2.5 ns. k_N: the held up current at s7, s6, s5
* over that at s8. Held force of the lock detector (weak low, as the top assembly drives it for upper
* and lower): upper (lower) held 15 ns with vctrl held at 0.9 V: force_boost_ns, the time from rup (rdn)
* to the boost's end (pbst rising, nbst falling: the cell's boost limit, about 5 ns asked), and the
* current before it ends (1.0 to 1.9 ns) and after (10 to 12 ns): force_boost_ua_up, force_ua_up, ...
* rst: vctrl from 0 V to vmid - 10 mV (time) and the error at 200 ns.
* Every measure is checked: a failed one prints pump_failed = 1 and ends ngspice with status 1.
.include $ROOT/cells/pfd.spice
.include $ROOT/cells/reshaper.spice
.include $ROOT/cells/cp.spice
.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7
.model hold_sw sw vt=0.5 vh=0.1 ron=1 roff=1e14

Vdd vdd 0 {vdd}
* reference and feedback edges (0/1 sources scaled to vdd): cycles at 2 ns and 7 ns (+ e for fb)
Vr rx 0 pulse(0 1 2n 30p 30p 2.47n 5n)
Vf fx 0 pulse(0 1 2n 30p 30p 2.47n 5n)
Er refd 0 rx 0 {vdd}
Ef fb 0 fx 0 {vdd}
* forces and modes (0/1, scaled to vdd); altered per run
Vupx upx 0 pulse(0 0 3n 30p 30p 2.6n 100n)
Vlox lox 0 pulse(0 0 3n 30p 30p 2.6n 100n)
Vwkx wkx 0 pwl(0 0 2.9n 0 2.93n 0)
Vbkx bkx 0 0
Vrsx rsx 0 0
Eup upper 0 upx 0 {vdd}
Elo lower 0 lox 0 {vdd}
Ewk weak 0 wkx 0 {vdd}
Ebk blank 0 bkx 0 {vdd}
Ers rst 0 rsx 0 {vdd}
Vs5x s5x 0 0
Vs6x s6x 0 0
Vs7x s7x 0 0
Vs8x s8x 0 1
Es5 s5 0 s5x 0 {vdd}
Es6 s6 0 s6x 0 {vdd}
Es7 s7 0 s7x 0 {vdd}
Es8 s8 0 s8x 0 {vdd}
* bias: the pump's icp and ibc pins sink 25 uA and 10 uA (lbias and bias in the loop); vmid ideal
Iicp icp 0 25u
Iibc ibc 0 10u
Vmid vmid 0 0.9
* vctrl hold: closed while hold is high (until 4.8 ns, or the whole run for the held-current runs)
Vhold hold 0 pulse(1 0 4.8n 10p 10p 100n 200n)
Vset vset 0 0.9
Shold vctrl vset hold 0 hold_sw

Xpfd refd fb upper lower blank up dn vdd 0 pfd
Xrs up dn rup rupb rdn rdnb vdd 0 reshaper
Xcp rup rupb rdn rdnb weak icp ibc rst vmid s5 s6 s7 s8 vctrl vdd 0 cp

.tran 5p 10.1n

.control
set noaskquit
* bookkeeping vectors live in the const plot (created before the first run)
let fails = 0
let cl = 0.88e-12
let s0 = 0
let sp = 0
let sn = 0
let sm = 0
let spev = vector(3)
let qs = vector(3)
let iv = vector(9)
let j = 0
let k = 0
let ez = 0
let q0 = 0
let icpm = 0
let iwu = 0
let iwd = 0
let iuh = 0
let iubh = 0
let tstart = 0
* ---------------- Q(e) at vctrl 0.9 V ----------------
let ev = vector(15)
let ev[0] = -1500
let ev[1] = -1000
let ev[2] = -500
let ev[3] = -250
let ev[4] = -100
let ev[5] = -50
let ev[6] = -20
let ev[7] = 0
let ev[8] = 20
let ev[9] = 50
let ev[10] = 100
let ev[11] = 250
let ev[12] = 500
let ev[13] = 1000
let ev[14] = 1500
let qv = vector(15)
let i = 0
foreach lab n1500 n1000 n500 n250 n100 n50 n20 0 p20 p50 p100 p250 p500 p1000 p1500
  let td = 2e-9 + ev[i]*1e-12
  alter @vf[pulse] = [ 0 1 $&td 30p 30p 2.47n 5n ]
  run
  let va = -1e30
  let vb = -1e30
  meas tran va find v(vctrl) at=5n
  meas tran vb find v(vctrl) at=10n
  if va < -1e29
    let fails = fails + 1
  end
  if vb < -1e29
    let fails = fails + 1
  end
  let qv[i] = (vb - va)*cl*1e15
  let qq = qv[i]
  echo "q_$lab = $&qq"
  if i = 7
    let ia = -1e30
    meas tran ia avg i(Vdd) from=5n to=10n
    if ia < -1e29
      let fails = fails + 1
    end
    let vv = -1e30
    meas tran vv find v(vdd) at=5n
    if vv < -1e29
      let fails = fails + 1
    end
    let ima = -ia*1e3
    let pwr = -ia*vv*1e3
    echo "supply_ma = $&ima"
    echo "power_mw = $&pwr"
  end
  let i = i + 1
end
* slopes in uA (fC/ns): small signal over -20..+20 ps, large error over 0.1T..0.3T each side
let s0 = (qv[8] - qv[6])/40e-3
let sp = (qv[14] - qv[12])/1000e-3
let sn = (qv[2] - qv[0])/1000e-3
let sm = (qv[11] - qv[9])/200e-3
echo "slope0_ua = $&s0"
echo "slope_large_pos_ua = $&sp"
echo "slope_large_neg_ua = $&sn"
echo "slope_50_250_ua = $&sm"
* ---------------- static phase offset at 0.70, 0.90, 1.10 V ----------------
let j = 0
foreach vs 0.70 0.90 1.10
  alter Vset dc = $vs
  let k = 0
  foreach eps -20 0 20
    let td = 2e-9 + $eps*1e-12
    alter @vf[pulse] = [ 0 1 $&td 30p 30p 2.47n 5n ]
    run
    let va = -1e30
    let vb = -1e30
    meas tran va find v(vctrl) at=5n
    meas tran vb find v(vctrl) at=10n
    if va < -1e29
      let fails = fails + 1
    end
    if vb < -1e29
      let fails = fails + 1
    end
    let qs[k] = (vb - va)*cl*1e15
    let k = k + 1
  end
  * zero crossing: the segment with the sign change, else the end slope (extrapolated)
  if qs[1]*qs[2] <= 0
    let ez = 0 - qs[1]*20/(qs[2] - qs[1])
  else
    let ez = -20 - qs[0]*20/(qs[1] - qs[0])
  end
  let spev[j] = ez
  let q0 = qs[1]
  if j = 0
    echo "spe_ps_070 = $&ez"
    echo "q0_fc_070 = $&q0"
  end
  if j = 1
    echo "spe_ps_090 = $&ez"
    echo "q0_fc_090 = $&q0"
  end
  if j = 2
    echo "spe_ps_110 = $&ez"
    echo "q0_fc_110 = $&q0"
  end
  let j = j + 1
end
let spemax = vecmax(abs(spev))
echo "spe_max_ps = $&spemax"
* ---------------- held currents (vctrl held the whole run, e = 0) ----------------
alter @vf[pulse] = [ 0 1 2n 30p 30p 2.47n 5n ]
alter @vhold[pulse] = [ 1 1 4.8n 10p 10p 100n 200n ]
let j = 0
foreach vs 0.70 0.90 1.10
  alter Vset dc = $vs
  * up forced: upper high 1.6 to 3.6 ns
  alter @vupx[pulse] = [ 0 1 3n 30p 30p 2.6n 100n ]
  alter @vlox[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
  run
  let ton = -1e30
  meas tran ton when v(rup)=0.9 rise=1 td=2.95n
  if ton < -1e29
    let fails = fails + 1
  end
  let t1 = ton + 130p
  let t2 = ton + 190p
  let t3 = ton + 1.0n
  let t4 = ton + 1.9n
  let iu = -1e30
  let iub = -1e30
  meas tran iu avg i(Vset) from=$&t1 to=$&t2
  meas tran iub avg i(Vset) from=$&t3 to=$&t4
  if iu < -1e29
    let fails = fails + 1
  end
  if iub < -1e29
    let fails = fails + 1
  end
  let iuh = iu*1e6
  let iubh = iub*1e6
  * dn forced: lower high 1.6 to 3.6 ns
  alter @vupx[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
  alter @vlox[pulse] = [ 0 1 3n 30p 30p 2.6n 100n ]
  run
  let ton = -1e30
  meas tran ton when v(rdn)=0.9 rise=1 td=2.95n
  if ton < -1e29
    let fails = fails + 1
  end
  let t1 = ton + 130p
  let t2 = ton + 190p
  let t3 = ton + 1.0n
  let t4 = ton + 1.9n
  let id = -1e30
  let idb = -1e30
  meas tran id avg i(Vset) from=$&t1 to=$&t2
  meas tran idb avg i(Vset) from=$&t3 to=$&t4
  if id < -1e29
    let fails = fails + 1
  end
  if idb < -1e29
    let fails = fails + 1
  end
  let iu = iuh
  let id = -id*1e6
  let mm = 200*(iu - id)/(iu + id)
  let bu = 100*(iubh - iu)/iu
  let bd = 100*(-idb*1e6 - id)/id
  let iv[j] = iu
  let iv[j+3] = id
  let iv[j+6] = mm
  if j = 0
    echo "i_up_ua_070 = $&iu"
    echo "i_dn_ua_070 = $&id"
    echo "mismatch_pct_070 = $&mm"
  end
  if j = 1
    echo "i_up_ua_090 = $&iu"
    echo "i_dn_ua_090 = $&id"
    echo "mismatch_pct_090 = $&mm"
    echo "boost_up_pct = $&bu"
    echo "boost_dn_pct = $&bd"
    let icpm = (iu + id)/2
    echo "icp_ua = $&icpm"
    let gr = s0/icpm
    echo "g_r = $&gr"
    let glarge = sp/icpm
    echo "large_over_icp = $&glarge"
  end
  if j = 2
    echo "i_up_ua_110 = $&iu"
    echo "i_dn_ua_110 = $&id"
    echo "mismatch_pct_110 = $&mm"
  end
  let j = j + 1
end
* ---------------- weak currents at 0.9 V ----------------
alter Vset dc = 0.9
alter @vwkx[pwl] = [ 0 1 2.9n 1 2.93n 1 ]
alter @vupx[pulse] = [ 0 1 3n 30p 30p 2.6n 100n ]
alter @vlox[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
run
let iw = -1e30
meas tran iw avg i(Vset) from=3.7n to=5.2n
if iw < -1e29
  let fails = fails + 1
end
let iwu = iw*1e6
alter @vupx[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
alter @vlox[pulse] = [ 0 1 3n 30p 30p 2.6n 100n ]
run
let iw = -1e30
meas tran iw avg i(Vset) from=3.7n to=5.2n
if iw < -1e29
  let fails = fails + 1
end
let iwd = -iw*1e6
echo "i_weak_up_ua = $&iwu"
echo "i_weak_dn_ua = $&iwd"
let wr = (iwu + iwd)/(iv[1] + iv[4])
echo "weak_over_icp = $&wr"
* effective loop capacitance: the weak up current for 2.6 ns into the free vctrl (hold opens at
* 2.9 ns, after the first cycle's pulses); g_r_ceff is g_r with this capacitance instead of 0.88 pF
alter @vupx[pulse] = [ 0 1 3n 30p 30p 2.6n 100n ]
alter @vlox[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
alter @vhold[pulse] = [ 1 0 2.9n 10p 10p 100n 200n ]
run
let va = -1e30
let vb = -1e30
meas tran va find v(vctrl) at=2.95n
meas tran vb find v(vctrl) at=6.8n
if va < -1e29
  let fails = fails + 1
end
if vb < -1e29
  let fails = fails + 1
end
let ceff = iwu*1e-6*2.6e-9/(vb - va)*1e12
echo "c_eff_pf = $&ceff"
let grc = s0*ceff/0.88/icpm
echo "g_r_ceff = $&grc"
* force kick as in a factor change: weak rises with the force (2.9 ns), the force lasts T/2
* (3.0 to 5.5 ns) into the free vctrl; charge over that expected from the held weak current
alter @vwkx[pwl] = [ 0 0 2.9n 0 2.93n 1 ]
alter @vupx[pulse] = [ 0 1 3n 30p 30p 2.47n 100n ]
alter @vlox[pulse] = [ 0 0 3n 30p 30p 2.47n 100n ]
run
let va = -1e30
let vb = -1e30
meas tran va find v(vctrl) at=2.95n
meas tran vb find v(vctrl) at=6.8n
if va < -1e29
  let fails = fails + 1
end
if vb < -1e29
  let fails = fails + 1
end
let qku = (vb - va)*cl*1e15
let qkr = qku/(iwu*2.5)
echo "q_kick_up_fc = $&qku"
echo "kick_up_over_weak = $&qkr"
alter @vupx[pulse] = [ 0 0 3n 30p 30p 2.47n 100n ]
alter @vlox[pulse] = [ 0 1 3n 30p 30p 2.47n 100n ]
run
let va = -1e30
let vb = -1e30
meas tran va find v(vctrl) at=2.95n
meas tran vb find v(vctrl) at=6.8n
if va < -1e29
  let fails = fails + 1
end
if vb < -1e29
  let fails = fails + 1
end
let qkd = (vb - va)*cl*1e15
let qkr = -qkd/(iwd*2.5)
echo "q_kick_dn_fc = $&qkd"
echo "kick_dn_over_weak = $&qkr"
alter @vwkx[pwl] = [ 0 0 2.9n 0 2.93n 0 ]
alter @vhold[pulse] = [ 1 1 4.8n 10p 10p 100n 200n ]
* ---------------- k_N: held up current at s7, s6, s5 over s8 ----------------
alter @vupx[pulse] = [ 0 1 3n 30p 30p 2.6n 100n ]
alter @vlox[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
alter Vs8x dc = 0
foreach sk 7 6 5
  alter Vs7x dc = 0
  alter Vs6x dc = 0
  alter Vs5x dc = 0
  if $sk = 7
    alter Vs7x dc = 1
  end
  if $sk = 6
    alter Vs6x dc = 1
  end
  if $sk = 5
    alter Vs5x dc = 1
  end
  run
  let ton = -1e30
  meas tran ton when v(rup)=0.9 rise=1 td=2.95n
  if ton < -1e29
    let fails = fails + 1
  end
  let t1 = ton + 130p
  let t2 = ton + 190p
  let ik = -1e30
  meas tran ik avg i(Vset) from=$&t1 to=$&t2
  if ik < -1e29
    let fails = fails + 1
  end
  let kn = ik*1e6/iv[1]
  echo "k_$sk = $&kn"
end
* ---------------- held force: the boost limit (vctrl held at 0.9 V, weak low, sel = 8) ----------------
alter Vs8x dc = 1
alter Vs7x dc = 0
alter Vs6x dc = 0
alter Vs5x dc = 0
alter Vset dc = 0.9
alter @vhold[pulse] = [ 1 1 4.8n 10p 10p 100n 200n ]
foreach fd up dn
  if $fd = up
    alter @vupx[pulse] = [ 0 1 3n 30p 30p 15n 100n ]
    alter @vlox[pulse] = [ 0 0 3n 30p 30p 15n 100n ]
  else
    alter @vupx[pulse] = [ 0 0 3n 30p 30p 15n 100n ]
    alter @vlox[pulse] = [ 0 1 3n 30p 30p 15n 100n ]
  end
  tran 10p 19n
  let ton = -1e30
  let tbe = -1e30
  if $fd = up
    meas tran ton when v(rup)=0.9 rise=1 td=2.95n
    meas tran tbe when v(xcp.pbst)=0.9 rise=1 td=3.5n
  else
    meas tran ton when v(rdn)=0.9 rise=1 td=2.95n
    meas tran tbe when v(xcp.nbst)=0.9 fall=1 td=3.5n
  end
  if ton < -1e29
    let fails = fails + 1
  end
  if tbe < -1e29
    let fails = fails + 1
  end
  let t3 = ton + 1.0n
  let t4 = ton + 1.9n
  let t5 = ton + 10n
  let t6 = ton + 12n
  let ib = -1e30
  let ia = -1e30
  meas tran ib avg i(Vset) from=$&t3 to=$&t4
  meas tran ia avg i(Vset) from=$&t5 to=$&t6
  if ib < -1e29
    let fails = fails + 1
  end
  if ia < -1e29
    let fails = fails + 1
  end
  let fbn = (tbe - ton)*1e9
  let ibu = abs(ib)*1e6
  let iau = abs(ia)*1e6
  echo "force_boost_ns_$fd = $&fbn"
  echo "force_boost_ua_$fd = $&ibu"
  echo "force_ua_$fd = $&iau"
end
* ---------------- rst: precharge of vctrl from 0 V to vmid ----------------
* vctrl held at 0 V until 5 ns with rst high, then released: time from release to within 10 mV of
* vmid, and the error at 200 ns
alter @vupx[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
alter @vlox[pulse] = [ 0 0 3n 30p 30p 2.6n 100n ]
alter Vs8x dc = 1
alter Vs7x dc = 0
alter Vs6x dc = 0
alter Vs5x dc = 0
alter Vset dc = 0
alter Vrsx dc = 1
alter @vhold[pulse] = [ 1 0 5n 10p 10p 1u 2u ]
tran 20p 200n
let tp = -1e30
let vf = -1e30
meas tran tp when v(vctrl)=0.89 rise=1
meas tran vf find v(vctrl) at=199n
if tp < -1e29
  let fails = fails + 1
end
if vf < -1e29
  let fails = fails + 1
end
let tpre = (tp - 5e-9)*1e9
let vpe = (vf - 0.9)*1e3
echo "rst_settle_ns = $&tpre"
echo "rst_error_mv = $&vpe"
echo "meas_failures = $&fails"
if fails > 0
  echo "pump_failed = 1"
  quit 1
end
echo "pump_failed = 0"
quit 0
.endc
.end
