pump_range: the pump's up, dn, weak and boost currents into a held vctrl from 0.1 to 1.7 V
* Unit bench of cp alone over the line bias's linear range (0.2 to 1.6 V). The steering inputs are
* driven directly (ideal levels); icp is sunk by a copy of lbias's icp legs (seven leg units W 0.84
* L 2.01, each with its switch finger W 0.5 L 0.15) on a gate line vn from a diode of the same seven
* units carrying iicp (default 20 uA, lbias's value at vmid at tt; 12 and 30 uA bound its range from
* vctrl = 0 to VDD); the current the pump's icp pin really gives is read through Vicp. ibc: ideal
* 10 uA sink; vmid: ideal VDD/2; sel = 8.
* Full and weak currents: DC sweeps of vctrl (0.1 to 1.7 V, 50 mV) with up and dn both on, so
* that every finger of both banks steers to vctrl and none into vrep (a one-sided DC state would
* dump the idle bank's current into vrep, which only a pulse's length of time can hold); the up and
* dn currents are the drain currents of the two vctrl-side steering switches. The boost timer's
* capacitor is charged in DC, so these are the currents without boost.
* Boost: a transient at each vctrl from 0.1 to 1.7 V (100 mV), up and dn on from 1 ns: the boost
* legs' drain currents averaged 1.5 to 2.5 ns after the edges, over the full current there.
* vrep: its error from vctrl with both banks idle (both steered to vrep), full and weak.
* Figures: each current at 0.2, 0.9 (its window value) and 1.6 V over the iicp of the run; the
* low and high vctrl where it is 10 % under its window value (lo10 / hi10, the sweep's end when it
* does not fall so far); up/dn mismatch at 0.7, 0.9, 1.1 V; the largest change of each current
* over 0.7 to 1.1 V from its 0.9 V value; vrep's largest error from 0.2 to 1.6 V and over the window.
* Tables: pump_range_dc.txt (vctrl, I_up, I_dn, I_up weak, I_dn weak, vrep error idle full, weak;
* uA and mV) and pump_range_boost.txt (vctrl, boost up, boost dn in uA, each over its full current).
* Every measure is checked: a failed one prints pump_range_failed = 1 and ends with status 1.
.include $ROOT/cells/cp.spice
.param iicp=20u
.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7

Vdd vdd 0 {vdd}
* steering and mode inputs (0/1 sources scaled to vdd); altered per run
* (DC analyses take the dc value, the boost transients the pwl: both banks on at 1 ns)
Vupx upx 0 dc 1 pwl(0 0 1n 0 1.03n 1)
Vdnx dnx 0 dc 1 pwl(0 0 1n 0 1.03n 1)
Vwkx wkx 0 0
Bup rup 0 v = v(vdd)*v(upx)
Bupb rupb 0 v = v(vdd)*(1 - v(upx))
Bdn rdn 0 v = v(vdd)*v(dnx)
Bdnb rdnb 0 v = v(vdd)*(1 - v(dnx))
Bwk weak 0 v = v(vdd)*v(wkx)
Vrst rst 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Es8 s8 0 vdd 0 1
* icp: seven lbias leg units on vn, the diode of seven more carrying iicp
Iref vdd vn {iicp}
XMds nd vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=7
XMdd vn vn nd 0 sky130_fd_pr__nfet_01v8 L=2.01 W=5.88 nf=7
XMis ni vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=7
XMi icx vn ni 0 sky130_fd_pr__nfet_01v8 L=2.01 W=5.88 nf=7
Vicp icp icx 0
Iibc ibc 0 10u
Vmid vmid 0 {vdd/2}
Vset vctrl 0 0.9

Xcp rup rupb rdn rdnb weak icp ibc rst vmid s5 s6 s7 s8 vctrl vdd 0 cp

.control
set noaskquit
let fails = 0
let pts = 33
let r = vector(8)
let tab = vector(33)
let vg = 0.1 + 0.05*vector(33)
let iu = vector(33)
let idn = vector(33)
let iwu = vector(33)
let iwd = vector(33)
let erf = vector(33)
let erw = vector(33)
let icpv = 0
let j = 0
let k = 0
let y0 = 0
let lo = 0
let hi = 0
save all @m.xcp.xmpo.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmno.msky130_fd_pr__nfet_01v8[id]
save @m.xcp.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmnb.msky130_fd_pr__nfet_01v8[id]
* ---------------- full and weak, both banks on vctrl ----------------
foreach wk 0 1
  alter Vwkx dc = $wk
  alter Vupx dc = 1
  alter Vdnx dc = 1
  dc Vset 0.1 1.7 0.05
  if length(v(vctrl)) <> 33
    let fails = fails + 1
  else
    if $wk = 0
      let const.iu = abs(@m.xcp.xmpo.msky130_fd_pr__pfet_01v8[id])*1e6
      let const.idn = abs(@m.xcp.xmno.msky130_fd_pr__nfet_01v8[id])*1e6
      let const.icpv = i(Vicp)[16]*1e6
    else
      let const.iwu = abs(@m.xcp.xmpo.msky130_fd_pr__pfet_01v8[id])*1e6
      let const.iwd = abs(@m.xcp.xmno.msky130_fd_pr__nfet_01v8[id])*1e6
    end
  end
  * idle: both banks on vrep; vrep's error from vctrl
  alter Vupx dc = 0
  alter Vdnx dc = 0
  dc Vset 0.1 1.7 0.05
  if length(v(vctrl)) <> 33
    let fails = fails + 1
  else
    if $wk = 0
      let const.erf = (v(xcp.vrep) - v(vctrl))*1e3
    else
      let const.erw = (v(xcp.vrep) - v(vctrl))*1e3
    end
  end
end
setplot const
echo "icp_ua = $&icpv"
* ---------------- figures of each current ----------------
foreach q iu idn iwu iwd
  let y = $q
  let y0 = y[16]
  let a = y[2]/y0
  let b = y[30]/y0
  * lowest vctrl still within 10 % under y0, scanning down from 0.9 V (0.1 = the sweep's end)
  let lo = 0.1
  let j = 16
  let k = 0
  while j > 0
    if k = 0
      if y[j-1] < 0.9*y0
        let lo = vg[j] - 0.05*(y[j] - 0.9*y0)/(y[j] - y[j-1])
        let k = 1
      end
    end
    let j = j - 1
  end
  let hi = 1.7
  let j = 16
  let k = 0
  while j < 32
    if k = 0
      if y[j+1] < 0.9*y0
        let hi = vg[j] + 0.05*(y[j] - 0.9*y0)/(y[j] - y[j+1])
        let k = 1
      end
    end
    let j = j + 1
  end
  * largest change over 0.7 to 1.1 V (points 12 to 20) from y0, percent
  let w = 100*(y[12,20] - y0)/y0
  let wm = vecmax(abs(w))
  let yn = y0/icpv
  echo "{$q}_win_ua = $&y0"
  echo "{$q}_win_over_icp = $&yn"
  echo "{$q}_rel_020 = $&a"
  echo "{$q}_rel_160 = $&b"
  echo "{$q}_lo10_v = $&lo"
  echo "{$q}_hi10_v = $&hi"
  echo "{$q}_win_dev_pct = $&wm"
end
* up/dn mismatch at 0.7, 0.9, 1.1 V (points 12, 16, 20), full and weak
let m1 = 200*(iu[12] - idn[12])/(iu[12] + idn[12])
let m2 = 200*(iu[16] - idn[16])/(iu[16] + idn[16])
let m3 = 200*(iu[20] - idn[20])/(iu[20] + idn[20])
let m4 = 200*(iwu[16] - iwd[16])/(iwu[16] + iwd[16])
echo "dc_mismatch_pct_070 = $&m1"
echo "dc_mismatch_pct_090 = $&m2"
echo "dc_mismatch_pct_110 = $&m3"
echo "dc_mismatch_weak_pct_090 = $&m4"
let e1 = vecmax(abs(erf[2,30]))
let e2 = vecmax(abs(erf[12,20]))
let e3 = vecmax(abs(erw[2,30]))
echo "vrep_err_mv_range = $&e1"
echo "vrep_err_mv_window = $&e2"
echo "vrep_err_weak_mv_range = $&e3"
let e4 = erf[2]
let e5 = erf[30]
echo "vrep_err_mv_020 = $&e4"
echo "vrep_err_mv_160 = $&e5"
echo "vctrl iup idn iup_weak idn_weak vrep_err_mv vrep_err_weak_mv" > pump_range_dc.txt
let j = 0
while j < 33
  let c1 = vg[j]
  let c2 = iu[j]
  let c3 = idn[j]
  let c4 = iwu[j]
  let c5 = iwd[j]
  let c6 = erf[j]
  let c7 = erw[j]
  echo "$&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7" >> pump_range_dc.txt
  let j = j + 1
end
* ---------------- boost: up and dn on from 1 ns, vctrl held ----------------
let bv = 0.1 + 0.1*vector(17)
let bu = vector(17)
let bd = vector(17)
let bur = vector(17)
let bdr = vector(17)
alter Vwkx dc = 0
alter Vupx dc = 0
alter Vdnx dc = 0
let j = 0
while j < 17
  let vv = bv[j]
  alter Vset dc = $&vv
  tran 5p 3.6n
  let a1 = -1e30
  let a2 = -1e30
  let a3 = -1e30
  let a4 = -1e30
  meas tran a1 avg @m.xcp.xmpb.msky130_fd_pr__pfet_01v8[id] from=2.5n to=3.5n
  meas tran a2 avg @m.xcp.xmnb.msky130_fd_pr__nfet_01v8[id] from=2.5n to=3.5n
  meas tran a3 avg @m.xcp.xmpo.msky130_fd_pr__pfet_01v8[id] from=2.5n to=3.5n
  meas tran a4 avg @m.xcp.xmno.msky130_fd_pr__nfet_01v8[id] from=2.5n to=3.5n
  * a current that is not saved averages to 0: count it as a failed measure
  if abs(a1*a2*a3*a4) = 0
    let fails = fails + 1
  end
  if a1 < -1e29
    let fails = fails + 1
  end
  if a2 < -1e29
    let fails = fails + 1
  end
  if a3 < -1e29
    let fails = fails + 1
  end
  if a4 < -1e29
    let fails = fails + 1
  end
  let const.bu[j] = abs(a1)*1e6
  let const.bd[j] = abs(a2)*1e6
  let const.bur[j] = abs(a1/a3)
  let const.bdr[j] = abs(a2/a4)
  let j = j + 1
end
setplot const
foreach q bu bd
  let y = $q
  let y0 = y[8]
  let a = y[1]/y0
  let b = y[15]/y0
  echo "boost_{$q}_win_ua = $&y0"
  echo "boost_{$q}_rel_020 = $&a"
  echo "boost_{$q}_rel_160 = $&b"
end
let e6 = bur[8]
let e7 = bdr[8]
echo "boost_over_full_up_090 = $&e6"
echo "boost_over_full_dn_090 = $&e7"
echo "vctrl boost_up boost_dn boost_up_over_full boost_dn_over_full" > pump_range_boost.txt
let j = 0
while j < 17
  let c1 = bv[j]
  let c2 = bu[j]
  let c3 = bd[j]
  let c4 = bur[j]
  let c5 = bdr[j]
  echo "$&c1 $&c2 $&c3 $&c4 $&c5" >> pump_range_boost.txt
  let j = j + 1
end
echo "meas_failures = $&fails"
if fails > 0
  echo "pump_range_failed = 1"
  quit 1
end
echo "pump_range_failed = 0"
quit 0
.endc
.end
