line_gain unit bench: beta per N at given lock points (RL-4, DR-6), the line's own icp feeding the pump
* The line and pump as in benches/unit/line.sp, with what hangs on them in the loop: the bias block feeds lbias (ibl)
* and the pump (ibc), the line's vctrl IS the pump's output vcp (lbias's input gate loads it, and icp follows it),
* and vcp carries the window comparator's three input gates (as the model's pump deck: nfet W 4 L 1 each, an upper
* bound). The lock points (code, vctrl) and K_dl per N are parameters (code_N, v_N, kdl_N; the defaults are the
* model bench's at tt with the linear-law lbias and the ~0.73 pF loop capacitor), so a change of lbias's icp legs or of cp's
* k_N legs (which move neither the lock points nor K_dl) is checked without the line bench (about 35 min at tt
* for two N; code_N = -1 skips an N). For each N: sel = N, the code,
* vcp held at v_N until 4.8 ns, then free; its move from 5 to 10 ns (the edge pair at 7 ns, a first pair at 2 ns
* with vcp held) for fb - refd = e, e = -25, -10, +10 and +25 ps; dV/de is the least-squares slope over the four,
* and beta_N = dV/de * kdl_N. A single +-20 ps pair read 3.7 % above the pairs at +-5, +-10 and +-25 ps, which
* agree within 1 % (N = 8, tt, build/bw/exp; cause not isolated), hence the fit. icp_lock_N_ua: the pump current
* from the line there; cap_pf: vcp's capacitance (20 uA for 10 ns, edges quiet) at the last N's point. A skipped
* N (code_N < 0) prints -1. Every measure is checked.
.param code_8=6 code_7=3 code_6=1 code_5=0 v_8=0.7942 v_7=0.8910 v_6=0.8790 v_5=0.6495
+ kdl_8=1.8462 kdl_7=1.7292 kdl_6=1.8057 kdl_5=2.3045
Vpc8 pc8 0 {code_8}
Vpc7 pc7 0 {code_7}
Vpc6 pc6 0 {code_6}
Vpc5 pc5 0 {code_5}
Vpv8 pv8 0 {v_8}
Vpv7 pv7 0 {v_7}
Vpv6 pv6 0 {v_6}
Vpv5 pv5 0 {v_5}
Vpk8 pk8 0 {kdl_8}
Vpk7 pk7 0 {kdl_7}
Vpk6 pk6 0 {kdl_6}
Vpk5 pk5 0 {kdl_5}
.param tset=-999
Vtset tsetn 0 {tset}
.include $ROOT/cells/bias.spice
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/vcdl.spice
.include $ROOT/cells/pfd.spice
.include $ROOT/cells/reshaper.spice
.include $ROOT/cells/cp.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
* the bias block (pd low) with a pfet diode on ibw, as the window comparator's input mirror (bias.spice's receivers)
Vpd pd 0 0
Xbias pd ibl ibc ibw vdd vss bias
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5
* pump-side diode on icp (cp.spice: W 12 L 1, four fingers), own supply through a meter
* the pump (pfd, reshaper, cp) on its own supply; its icp pin takes the line's icp through the meter Vim
* (icp = i(Vim)); its refd/fb inputs are ideal edges (refp, fbp), its output vcp (the line's vctrl) held at vset
* through an ideal switch until 4.8 ns
Vddp vddp 0 {vdd}
Vim icpp icp 0
.model hold_sw sw vt=0.5 vh=0.1 ron=1 roff=1e14
Vrp rpx 0 pulse(0 0 2n 30p 30p 2.47n 5n)
Vfp fpx 0 pulse(0 0 2n 30p 30p 2.47n 5n)
Erp refp 0 rpx 0 {vdd}
Efp fbp 0 fpx 0 {vdd}
Vlow low 0 0
Vmid vmid 0 {vdd/2}
Vset vset 0 {vdd/2}
Vhold hold 0 pulse(1 1 4.8n 10p 10p 100n 200n)
Shold vcp vset hold 0 hold_sw
Xpfd refp fbp low low low up dn vddp vss pfd
Xrs up dn rup rupb rdn rdnb vddp vss reshaper
Xcp rup rupb rdn rdnb low icpp ibc low vmid s5 s6 s7 s8 vcp vddp vss cp
* the window comparator's input gates on vcp (nfet W 4 L 1, source and drain on vss) and the capacitance probe
XMw1 vss vcp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
XMw2 vss vcp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
XMw3 vss vcp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
Iinj 0 vcp pwl(0 0 1 0)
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
X1 in vcp ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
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
let tsv = @vtset[dc]
if tsv > -500
  option temp = $&tsv
end
let v = @vdd[dc]/2
set half = "$&v"
* every vector the runs use is made before the first analysis (the const plot outlives each tran)
let lockc = vector(4)
let lockv = vector(4)
let kdl = vector(4)
let lockc[0] = @vpc8[dc]
let lockc[1] = @vpc7[dc]
let lockc[2] = @vpc6[dc]
let lockc[3] = @vpc5[dc]
let lockv[0] = @vpv8[dc]
let lockv[1] = @vpv7[dc]
let lockv[2] = @vpv6[dc]
let lockv[3] = @vpv5[dc]
let kdl[0] = @vpk8[dc]
let kdl[1] = @vpk7[dc]
let kdl[2] = @vpk6[dc]
let kdl[3] = @vpk5[dc]
* N skipped (code_N < 0) print -1
let betav = vector(4)*0 - 1
let icpn = vector(4)*0 - 1
let dq = vector(4)
let ev = vector(4)
let ev[0] = -25e-12
let ev[1] = -10e-12
let ev[2] = 10e-12
let ev[3] = 25e-12
let sev = 0
let see = 0
let ee = 0
let dqv = 0
let c1 = -1e3
let c2 = -1e3
let cap_pf = 0
let nb = 0
let nn = 0
let cc = 0
let vl = 0
let b0v = 0
let b1v = 0
let b2v = 0
let b3v = 0
let vdv = 0
let ie = 0
let td = 0
let va = 0
let vb = 0
let icn = 0
let bb = 0
let ii = 0
* ---- loop gain: at each N's lock point, the pump's charge per cycle against e = -25, -10, +10, +25 ps ----
* sel = N, the lock code, vcp (the line's vctrl) held at lock_v_N until 4.8 ns, then free: its move from 5 to
* 10 ns (the pair at 7 ns) for each e; dV/de = sum(e*dV)/sum(e^2) (the least-squares slope: the e are
* symmetric about 0); beta_N = dV/de * kdl_N (the error's decay per cycle, first order); icp_lock_N_ua: the
* pump current from the line there
let nb = 0
while nb < 4
  let nn = 8 - nb
  let cc = lockc[nb]
  if cc >= 0
    let vl = lockv[nb]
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
    while ie < 4
      let td = 2e-9 + ev[ie]
      alter @vfp[pulse] = [ 0 1 $&td 30e-12 30e-12 2.47e-9 5e-9 ]
      tran 5p 10.1n
      let va = -1e3
      let vb = -1e3
      meas tran va find v(vcp) at=5e-9 > /dev/null
      meas tran vb find v(vcp) at=10e-9 > /dev/null
      if va < -1e2 or vb < -1e2
        echo "Error: pump charge not measured (N = $&nn)"
        quit 1
      end
      let dq[ie] = vb - va
      let ee = ev[ie]*1e12
      let dqv = dq[ie]*1e3
      echo "dv N=$&nn: e $&ee ps, dV $&dqv mV"
      if ie = 0
        let icn = -1
        meas tran icn avg i(Vim) from=1e-9 to=4.5e-9 > /dev/null
        if icn < 0
          echo "Error: icp not measured (N = $&nn)"
          quit 1
        end
        let icpn[nb] = icn*1e6
      end
      let ie = ie + 1
    end
    let sev = ev[0]*dq[0] + ev[1]*dq[1] + ev[2]*dq[2] + ev[3]*dq[3]
    let see = ev[0]^2 + ev[1]^2 + ev[2]^2 + ev[3]^2
    let betav[nb] = sev/see*kdl[nb]*1e-9
    let bb = betav[nb]
    let ii = icpn[nb]
    echo "gain N=$&nn: code $&cc, vctrl $&vl V, icp $&ii uA, beta $&bb"
  end
  let nb = nb + 1
end
* ---- vcp's capacitance at the last N's point: edges quiet, vcp released at 4.8 ns, 20 uA in from 6 to 16 ns ----
alter @vrp[pulse] = [ 0 0 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @vfp[pulse] = [ 0 0 2e-9 30e-12 30e-12 2.47e-9 5e-9 ]
alter @iinj[pwl] = [ 0 0 6e-9 0 6.01e-9 20e-6 16e-9 20e-6 16.01e-9 0 ]
tran 10p 18n
let c1 = -1e3
let c2 = -1e3
meas tran c1 find v(vcp) at=5.9e-9 > /dev/null
meas tran c2 find v(vcp) at=17e-9 > /dev/null
if c1 < -1e2 or c2 < -1e2 or c2 - c1 < 0.02
  echo "Error: vcp's capacitance not measured"
  quit 1
end
let cap_pf = 200e-15/(c2 - c1)*1e12
alter @iinj[pwl] = [ 0 0 1 0 ]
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
print cap_pf
.endc
.end
