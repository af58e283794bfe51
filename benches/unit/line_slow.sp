line_slow unit bench: the line's slow end (RL-2: vctrl = 0, code 0) and the band cover's two extremes, per condition, following edges through the line
* The line as in benches/unit/line.sp (vcdl with its outside loads: the real combiner, lockdet and a pfd;
* ideal 10 uA ibl, the pump on its own supply), three short runs at one condition (corner, and tset for the -40 / 125 C ends):
*   RL-2: vctrl = 0, code 0, a 45 %-duty reference (2.25 ns high at VDD/2, 5 ns period): the rising edge of
*   11 ns and the falling edge of 13.25 ns are each followed through c0, t1 .. t8 (each crossing searched from
*   the previous node's crossing, so an edge can neither be skipped nor taken a period late); longest_ps: the
*   greatest single-stage delay of the two; longest_pulse_ps: the high time left at t8 (a merged pulse loses
*   an edge and fails the bench); icp_v0_ua: the pump's icp current there.
*   slow end: code 0 at vctrl = 0.39 VDD; fast end: code 15 at vctrl = 0.61 VDD; per-stage delay of the rising
*   edge of 21 ns followed from c0 to t8: (t8 - t1)/7 (slow_ps, fast_ps).
* Every measure is checked: a lost edge in the RL-2 run fails the bench, after the extremes are measured.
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
let v = @vdd[dc]/2
set half = "$&v"
let vd = @vdd[dc]
* every vector the runs use is made before the first analysis (the const plot outlives each tran)
let res = vector(3)
let q = 0
let vl = 0
let bv = 0
let prv = 0
let t1v = 0
let k = 0
let tn = 0
let tr = 0
let tf = 0
let dr = 0
let df = 0
let lmax = 0
let rl2ok = 1
let prr = 0
let prf = 0
* ---- RL-2 ----
alter vc dc = 0
alter @vb0[pwl] = [ 0 0 1 0 ]
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vb2[pwl] = [ 0 0 1 0 ]
alter @vb3[pwl] = [ 0 0 1 0 ]
alter @vin[pulse] = [ 0 $&vd 1e-9 50e-12 50e-12 2.2e-9 5e-9 ]
tran 25p 45n 0 50p
let prr = 11.025e-9
let prf = 13.275e-9
foreach nd x1.c0 t1 t2 t3 t4 t5 t6 t7 t8
  let tr = -1
  let tf = -1
  meas tran tr when v($nd)=$half rise=1 from=$&prr > /dev/null
  meas tran tf when v($nd)=$half fall=1 from=$&prf > /dev/null
  if rl2ok > 0
  if tr < 0 or tf < 0
    echo "Error: at vctrl = 0, code 0, the edge is lost at $nd (pulses merged or the line stopped)"
    let rl2ok = 0
  end
  end
  if rl2ok > 0
  if tf < tr
    echo "Error: at vctrl = 0, code 0, the falling edge overtook the rising one at $nd (pulse merged)"
    let rl2ok = 0
  end
  end
  if rl2ok > 0
  let dr = (tr - prr)*1e12
  let df = (tf - prf)*1e12
  echo "RL-2 $nd: rising stage $&dr ps, falling stage $&df ps"
  if tr - prr > lmax
    let lmax = tr - prr
  end
  if tf - prf > lmax
    let lmax = tf - prf
  end
  let prr = tr
  let prf = tf
  end
end
let icp0 = -1
meas tran icp0 avg i(Vim) from=20e-9 to=45e-9
if icp0 < -0.5
  echo "Error: no icp measure"
  quit 1
end
let longest_ps = lmax*1e12
let longest_pulse_ps = (prf - prr)*1e12
let icp_v0_ua = icp0*1e6
if rl2ok > 0
  print longest_ps
  print longest_pulse_ps
end
print icp_v0_ua
* ---- slow end: code 0 at 0.39 VDD; fast end: code 15 at 0.61 VDD ----
alter @vin[pulse] = [ 0 $&vd 1e-9 50e-12 50e-12 2.45e-9 5e-9 ]
let q = 0
while q < 2
  if q = 0
    let vl = 0.39*vd
    let bv = 0
  else
    let vl = 0.61*vd
    let bv = vd
  end
  alter vc dc = $&vl
  alter @vb0[pwl] = [ 0 $&bv 1 $&bv ]
  alter @vb1[pwl] = [ 0 $&bv 1 $&bv ]
  alter @vb2[pwl] = [ 0 $&bv 1 $&bv ]
  alter @vb3[pwl] = [ 0 $&bv 1 $&bv ]
  tran 25p 45n 0 50p
  let prv = 21.025e-9
  let t1v = -1
  let k = 0
  foreach nd x1.c0 t1 t2 t3 t4 t5 t6 t7 t8
    let tn = -1
    meas tran tn when v($nd)=$half rise=1 from=$&prv > /dev/null
    if tn < 0
      echo "Error: edge lost at $nd (extreme run, 0 = slow end, 1 = fast end)"
      quit 1
    end
    if k = 1
      let t1v = tn
    end
    let prv = tn
    let k = k + 1
  end
  let res[q] = (prv - t1v)/7*1e12
  let q = q + 1
end
let slow_ps = res[0]
let fast_ps = res[1]
print slow_ps
print fast_ps
if rl2ok < 1
  echo "Error: RL-2 run failed (pulse lost at vctrl = 0, code 0); the extremes above are still measured"
  quit 1
end
.endc
.end
