Amrift loop bench: the whole transistor loop, band search, start at (1 + start)*T, factor switch
* Amrift specification, "How each row is checked": rows lock_typical, switch_lock, switch_relock,
* switch_min_pulse and switch_false_lock. The whole loop on transistors (cells/amrift.spice) into
* 100 fF. The logic is stimulus here: PWL sources timed off the reference as the 50 MHz logic
* (ticks on reference edges 1, 5, 9, ..., outputs 1 ns after the tick's edge) drives band, sel, en,
* sw_req and retime_rn; a request raised at a tick is applied by the retime on the next edge.
*
* 1. Band search: for N = 8 and for the switched-to N, a successive approximation over the 4 band
*    bits on the sign of (N-stage delay - T) with vctrl held at VDD/2 (the open-loop form of the
*    logic's sign of vctrl - vmid after a settle); the code kept is the one of the last pair whose
*    delay is nearer T. Each trial is a short run with two reference edges: the first applies the
*    code, the second is timed from refd to fb; a trial stops 8 ns + N*1.3 ns in, past the
*    slowest code's edge.
* 2. Start: with the N = na code, vctrl (held through a switch) is found by bisection so that the
*    N-stage delay is (1 + start)*T, within 1 % of T.
* 3. The run: factor (mask ea, N = na) applied at edge 6 = cycle 0 with vctrl held, vctrl released
*    0.5 ns later, once blank holds the PFD; reference edge 6 + c is cycle c. The factor (mask eb,
*    N = nb) is requested at cycle 15 (sw_req at tick 21, edge 21) and applied at the next edge;
*    run to cycle 45 (edge 51).
* Figures: err15_pct, err45_pct (|d - T| / T for the edge that reaches the PFD at cycle 15 or 45,
* d timed from its own refd edge to fb, so that a switch at cycle 15 does not move it), min_pulse_pct
* (shortest clk_out high or low time that begins after the applied switch, from the output edge of
* the tap-8 edge that closes the switching period, up to cycle 45, over the new period T/facb),
* false_lock, and per cycle cycle_err_pct_K (design review DR-5); dn_late
* (1 if the PFD's dn is set between T/2 + 150 ps after the switch and the first t4 capture; DR-1).
* Defaults: factor 4 -> 2.5. make switch-up runs 2.5 -> 1 (na=5 ea=31 nb=8 eb=136 facb=1).
.include $ROOT/cells/amrift.spice

.param start=0.3
.param T=5n tq=1n
.param na=8 ea=255 nb=5 eb=31 facb=2.5
* set by the control section: trial mode, codes, forced vctrl
.param srch=0 ns=8 ca=8 cb=8 vf=0.9
.param nsel={srch > 0.5 ? ns : na}
.param t1={srch > 0.5 ? 0.25*T : T}
.param np={srch > 0.5 ? 2 : 60}
.param trn={srch > 0.5 ? 0.05*T : T+tq}
.param td1={srch > 0.5 ? 0.02*T : T+tq}
.param td2={srch > 0.5 ? 1 : 17*T+tq}
.param tr1={srch > 0.5 ? 0.1*T : 5*T+tq}
.param tr2={srch > 0.5 ? 1 : 9*T+tq}
.param tr3={srch > 0.5 ? 1.1 : 21*T+tq}
.param tr4={srch > 0.5 ? 1.2 : 25*T+tq}
.param trel={srch > 0.5 ? 1.3 : 6*T+0.5n}
.param ena={srch > 0.5 ? 0 : ea}
.param tx=50p

Vdd vdd 0 {vdd}
Vref ref_in 0 PULSE(0 {vdd} {t1-30p} 60p 60p {T/2-60p} {T} {np})
Vrn rn 0 PWL(0 0 {trn} 0 {trn+tx} {vdd})
Vreq req 0 PWL(0 0 {tr1} 0 {tr1+tx} {vdd} {tr2} {vdd} {tr2+tx} 0 {tr3} 0 {tr3+tx} {vdd} {tr4} {vdd} {tr4+tx} 0)
Vrst rst 0 0
Vpd pd 0 0
* the bench's own numbers, read by the control section
Vpna pna 0 {na}
Vpnb pnb 0 {nb}
Vpfb pfb 0 {facb}
Vpst pst 0 {start}
Rpar1 pna 0 1meg
Rpar2 pnb 0 1meg
Rpar3 pfb 0 1meg
Rpar4 pst 0 1meg
* band: reset value 8 until td1, code ca until td2, code cb after
.func bit(c,i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
Vb0 b0 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ca,0)} {td2} {vdd*bit(ca,0)} {td2+tx} {vdd*bit(cb,0)})
Vb1 b1 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ca,1)} {td2} {vdd*bit(ca,1)} {td2+tx} {vdd*bit(cb,1)})
Vb2 b2 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ca,2)} {td2} {vdd*bit(ca,2)} {td2+tx} {vdd*bit(cb,2)})
Vb3 b3 0 PWL(0 {vdd} {td1} {vdd} {td1+tx} {vdd*bit(ca,3)} {td2} {vdd*bit(ca,3)} {td2+tx} {vdd*bit(cb,3)})
* sel: 8 until td1, na until td2, nb after
Vs5 s5 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*(nsel == 5)} {td2} {vdd*(nsel == 5)} {td2+tx} {vdd*(nb == 5)})
Vs6 s6 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*(nsel == 6)} {td2} {vdd*(nsel == 6)} {td2+tx} {vdd*(nb == 6)})
Vs7 s7 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*(nsel == 7)} {td2} {vdd*(nsel == 7)} {td2+tx} {vdd*(nb == 7)})
Vs8 s8 0 PWL(0 {vdd} {td1} {vdd} {td1+tx} {vdd*(nsel == 8)} {td2} {vdd*(nsel == 8)} {td2+tx} {vdd*(nb == 8)})
* enables: 0 until td1, mask ena until td2, mask eb after
Ve1 e1 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,0)} {td2} {vdd*bit(ena,0)} {td2+tx} {vdd*bit(eb,0)})
Ve2 e2 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,1)} {td2} {vdd*bit(ena,1)} {td2+tx} {vdd*bit(eb,1)})
Ve3 e3 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,2)} {td2} {vdd*bit(ena,2)} {td2+tx} {vdd*bit(eb,2)})
Ve4 e4 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,3)} {td2} {vdd*bit(ena,3)} {td2+tx} {vdd*bit(eb,3)})
Ve5 e5 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,4)} {td2} {vdd*bit(ena,4)} {td2+tx} {vdd*bit(eb,4)})
Ve6 e6 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,5)} {td2} {vdd*bit(ena,5)} {td2+tx} {vdd*bit(eb,5)})
Ve7 e7 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,6)} {td2} {vdd*bit(ena,6)} {td2+tx} {vdd*bit(eb,6)})
Ve8 e8 0 PWL(0 0 {td1} 0 {td1+tx} {vdd*bit(ena,7)} {td2} {vdd*bit(ena,7)} {td2+tx} {vdd*bit(eb,7)})

Xdut ref_in clk_out clkl b0 b1 b2 b3 s5 s6 s7 s8 e1 e2 e3 e4 e5 e6 e7 e8 req rn rst pd hi mid lo
+ vctrl vdd 0 amrift
* 100 fF clock-tree root; the logic's clock input
Cload clk_out 0 100f
Clogic clkl 0 20f
* the start condition: vctrl held at vf through a switch until trel (bench stimulus, not a block)
Vf vf 0 {vf}
Vhold hold 0 PWL(0 {vdd} {trel} {vdd} {trel+tx} 0)
Sf vctrl vf hold 0 swhold
.model swhold sw vt={vdd/2} vh=0 ron=1 roff=1e12
* the combiner's toggle flop is symmetric: start its slave node low, as a real one resolves
.ic v(xdut.xcomb.y)=0
* KLU: the same figures, several times faster than the default solver here on this many devices
* (bypass=1 is not used: it let the operating point of the whole loop settle on a wrong state)
.options method=trap klu

.control
set noaskquit
* persistent numbers live in the const plot (each analysis makes a plot of its own)
setplot const
let T = 5e-9
let nav = 0
let nbv = 0
let facb = 0
let startv = 0
let vhalf = 0
let codes = vector(2)
let dcode = vector(16)
let nidx = 0
let nn = 0
let code = 0
let try = 0
let up = 0
let target = 0
let v0 = 0
let v1 = 0
let d1 = 0
let vn = 0
let vbest = 0
let dv0 = 0
let dv1 = 0
let dbest = 0
let it = 0
let err15 = 0
let err45 = 0
let tprev = 0
let minp = 0
let npulse = 0
let tsw = 0
let tss = 0
let da = 0
let tend = 0
* ---- the bench's numbers ----
alterparam srch=1
reset
op
let const.nav = v(pna)
let const.nbv = v(pnb)
let const.facb = v(pfb)
let const.startv = v(pst)
let const.vhalf = v(vdd)/2
* ---- 1. band search, for N = na then N = nb ----
while nidx < 2
  if nidx = 0
    let const.nn = nav
  else
    let const.nn = nbv
  end
  alterparam ns=$&nn
  alterparam vf=$&vhalf
  let const.dcode = vector(16)*0
  let const.code = 0
  let const.tss = 8e-9 + nn*1.3e-9
  foreach bit 8 4 2 1
    let const.try = code + $bit
    alterparam ca=$&try
    reset
    tran 10p $&tss 0 25p
    let tsr = 0
    let tsf = 0
    meas tran tsr when v(xdut.refd)=$&vhalf rise=2
    meas tran tsf when v(xdut.fb)=$&vhalf rise=2
    if tsr = 0
      echo "Error: refd did not rise twice in a band-search trial"
    end
* an fb edge that has not come by the trial's end: slower than the slowest code meant, too slow
    let const.dcode[try] = 10*T
    if tsf > tsr
      let const.dcode[try] = tsf - tsr
    end
    if dcode[try] > T
      let const.code = try
    end
  end
* the codes code and code + 1 straddle T: keep the one whose delay is nearer T
  if code < 15
    let const.up = code + 1
    if dcode[up] = 0
      alterparam ca=$&up
      reset
      tran 10p $&tss 0 25p
      let tsr = 0
      let tsf = 0
      meas tran tsr when v(xdut.refd)=$&vhalf rise=2
      meas tran tsf when v(xdut.fb)=$&vhalf rise=2
      if tsr = 0
        echo "Error: refd did not rise twice in a band-search trial"
      end
      let const.dcode[up] = 10*T
      if tsf > tsr
        let const.dcode[up] = tsf - tsr
      end
    end
    if abs(dcode[up] - T) < abs(dcode[code] - T)
      let const.code = up
    end
  end
  let const.codes[nidx] = code
  let dsel = dcode[code]*1e12
  if nidx = 0
    let const.da = dcode[code]
    echo "band_code_a = $&code"
    echo "band_delay_a_ps = $&dsel"
  else
    echo "band_code_b = $&code"
    echo "band_delay_b_ps = $&dsel"
  end
  let const.nidx = nidx + 1
end
* ---- 2. start: vctrl for a delay of (1 + start)*T at N = na, by bisection ----
* The line's delay falls as vctrl rises; the bracket runs from VDD/2 (the band search's own trial)
* to 0.35 V for a slow start and to 1.7 V for a fast one. A trial whose fb edge has not come by its
* end counts as too slow. Six halvings leave under 9 mV; a last trial interpolates between the
* bracket's ends.
let ca0 = codes[0]
alterparam ns=$&nav
alterparam ca=$&ca0
let const.target = (1 + startv)*T
let const.tss = 8e-9 + 2*T
let const.v0 = 0.35
let const.v1 = vhalf
let const.dv0 = 0
let const.dv1 = da
if startv < 0
  let const.v0 = vhalf
  let const.v1 = 1.7
  let const.dv0 = da
  let const.dv1 = 0
end
let const.vbest = vhalf
let const.dbest = da
while it < 6
  let const.vn = (v0 + v1)/2
  alterparam vf=$&vn
  reset
  tran 10p $&tss 0 25p
  let tsr = 0
  let tsf = 0
  meas tran tsr when v(xdut.refd)=$&vhalf rise=2
  meas tran tsf when v(xdut.fb)=$&vhalf rise=2
  if tsr = 0
    echo "Error: refd did not rise twice in a start trial"
  end
  let const.d1 = 10*T
  if tsf > tsr
    let const.d1 = tsf - tsr
  end
  if abs(d1 - target) < abs(dbest - target)
    let const.vbest = vn
    let const.dbest = d1
  end
  if d1 > target
    let const.v0 = vn
    let const.dv0 = d1
  else
    let const.v1 = vn
    let const.dv1 = d1
  end
  let const.it = it + 1
end
* one last trial, interpolated between the bracket's ends where both delays are known
if dv0 > 0
  if dv0 < 9*T
    if dv1 > 0
      let const.vn = v1 + (target - dv1)*(v0 - v1)/(dv0 - dv1)
      alterparam vf=$&vn
      reset
      tran 10p $&tss 0 25p
      let tsr = 0
      let tsf = 0
      meas tran tsr when v(xdut.refd)=$&vhalf rise=2
      meas tran tsf when v(xdut.fb)=$&vhalf rise=2
      if tsf > tsr
        let const.d1 = tsf - tsr
        if abs(d1 - target) < abs(dbest - target)
          let const.vbest = vn
          let const.dbest = d1
        end
      end
    end
  end
end
let const.v1 = vbest
let const.d1 = dbest
let startratio = d1/T
echo "start_delay_ratio = $&startratio"
echo "start_vctrl_v = $&v1"
if abs(d1 - target) > 0.01*T
  echo "Error: no vctrl gives a start delay of (1 + start)*T"
end
* ---- 3. the run ----
let ca0 = codes[0]
let cb0 = codes[1]
alterparam srch=0
alterparam ca=$&ca0
alterparam cb=$&cb0
alterparam vf=$&v1
reset
tran 10p 262n 0 25p
wrdata lock.txt v(vctrl)
let k = 1
while k <= 45
  let tw = (k + 5)*T - 0.2*T
  meas tran trr when v(xdut.refd)=$&vhalf rise=1 td=$&tw
  let tw2 = trr + 0.5*T
  meas tran tff when v(xdut.fb)=$&vhalf rise=1 td=$&tw2
  let ek = abs(tff - trr - T)/T*100
  echo "cycle_err_pct_$&k = $&ek"
  if k = 15
    let const.err15 = ek
  end
  if k = 45
    let const.err45 = ek
  end
  let k = k + 1
end
echo "err15_pct = $&err15"
echo "err45_pct = $&err45"
* shortest output high or low time that begins after the switch, up to cycle 45. The switch is
* applied on edge 22 (t0); the line's taps carry cell 0's delay, so the line's own t0 is the tap-8
* edge of the period that ends there (at t0 + cell 0), which the architecture's switch sequence puts
* at t0. Half-periods are counted from the output edge that tap 8 makes: the first is tap 8 to the
* new tap 2 (design review DR-2); the one before it, tap 7 to tap 8, is the old factor's.
let const.tsw = 22*T
let const.tend = 51*T
let tw8 = tsw - 0.25*T
meas tran t8sw when v(xdut.t8)=$&vhalf rise=1 td=$&tw8
let t8c = (t8sw - tsw)*1e12
echo "switch_tap8_after_t0_ps = $&t8c"
let const.tsw = t8sw
meas tran tc when v(clk_out)=$&vhalf cross=1 td=$&tsw
let const.tprev = tc
let const.minp = 1
while tprev < tend
  let tn = tprev + 1e-12
  meas tran tc when v(clk_out)=$&vhalf cross=1 td=$&tn
  if tc > tend
    break
  end
  if tc - tprev < minp
    let const.minp = tc - tprev
  end
  let const.tprev = tc
  let const.npulse = npulse + 1
end
let minpct = minp/(T/facb)*100
echo "min_pulse_pct = $&minpct"
echo "pulses_after_switch = $&npulse"
* false lock: over cycles 35 to 45 vctrl moves under 5 mV while the error exceeds 2 %
let tf1 = 41*T
meas tran vcmax max v(vctrl) from=$&tf1 to=$&tend
meas tran vcmin min v(vctrl) from=$&tf1 to=$&tend
let vcpp = (vcmax - vcmin)*1000
echo "vctrl_pp_35_45_mv = $&vcpp"
let fl = 0
if vcpp < 5
  if err45 > 2
    let fl = 1
  end
end
echo "false_lock = $&fl"
* design review DR-1: is dn set between T/2 after the switch and the first t4 capture after it
let t0 = 22*T
meas tran tt4 when v(xdut.t4)=$&vhalf rise=1 td=$&t0
let th = t0 + 0.5*T + 150e-12
let dnl = 0
if tt4 > th
  meas tran dnmax max v(xdut.dn) from=$&th to=$&tt4
  if dnmax > vhalf
    let dnl = 1
  end
end
echo "dn_late = $&dnl"
.endc
.end
