Amrift unit bench: wincmp (window comparator) fed by bias, over temperature: thresholds, hysteresis, response
* Run at a corner (benches/unit.sh): its process and supply; the deck steps the temperature over -40, 25 and 125 C.
* Four copies of the block, each with its ibw from a bias block of its own (cells/bias.spice; the bias's other two
* sinks into their receivers' diodes, lbias W 8 L 1 in two fingers and cp W 5 L 1), so the comparators run on the
* reference's current at each temperature (8.5 to 11.4 uA over the corners, bias bench):
*   XW: vctrl ramps 0.55 to 1.25 V in 35 us (20 mV/us) and back: rising and falling thresholds of lo, mid, hi
*       (vctrl where the output crosses VDD/2; a 50 ns response is 1 mV of ramp);
*   XS: vctrl steps 0.45 -> 0.55 VDD (10 ns edge) at 1 us and back at 3 us: mid's response time;
*   XL: vctrl at 0.8 V, 3 uA drawn from vmid: vmid's shift;
*   XP: vctrl at 0.8 V on its own supply: power (the ibw current included; the bias blocks are on vdd) and vctrl's
*       DC current.
* Figures at each temperature T (m40, 25, 125): K_rise_v_T, K_fall_v_T (K = lo, mid, hi), K_hyst_mv_T (rise -
* fall), K_frac_T (mean threshold / VDD), K_err_mv_T (mean threshold - target: 0.39, 0.50, 0.61 VDD);
* resp_rise_ns_T, resp_fall_ns_T (vctrl step to mid at VDD/2); vmid_err_mv_T (vmid - VDD/2, unloaded);
* vmid_3ua_mv_T (vmid shift under 3 uA); p_uw_T; vctrl_dc_pa_T; cin_ff_T (XP: vctrl's small-signal capacitance at
* 0.8 V, 1 MHz); cstep_ff_T (XS: vctrl's charge over the 0.1 VDD step that flips mid, Miller and kickback
* included, / 0.1 VDD); ibw_ua_T (XP's bias current). Worst over temperature and comparators: err_max_mv (largest
* |K_err_mv|), hyst_min_mv, hyst_max_mv, resp_max_ns, p_uw (largest).
* Limits (the block's datasheet figures): every threshold within 10 mV of its target; hysteresis 5 to 20 mV; mid's
* response at most 20 ns (the logic samples at 50 MHz through two flops). Each measure is preset to a sentinel and
* checked: one that finds nothing, or a figure outside its limit, prints an Error and fails the bench.
.include $ROOT/cells/wincmp.spice
.include $ROOT/cells/bias.spice
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vw vw 0 pwl(0 0.55 1u 0.55 36u 1.25 37u 1.25 72u 0.55)
Vs vs0 0 pwl(0 {0.45*vdd} 1u {0.45*vdd} 1.01u {0.55*vdd} 3u {0.55*vdd} 3.01u {0.45*vdd})
Vq vs0 vs 0
Vl vl 0 0.8
Vp vp0 0 dc 0.8 ac 1
Vpq vp0 vp 0
Vpd pd 0 0
* the four references: ibw to the comparator, ibl and ibc into their receivers' diodes
XBW pd wbl wbc iw vdd 0 bias
XBS pd sbl sbc is vdd 0 bias
XBL pd lbl lbc il vdd 0 bias
XBP pd pbl pbc ip vdd 0 bias
XRW1 wbl wbl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XRW2 wbc wbc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XRS1 sbl sbl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XRS2 sbc sbc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XRL1 lbl lbl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XRL2 lbc lbc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XRP1 pbl pbl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XRP2 pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
* XP's ibw through Vib (its current printed)
Vib ip0 ip 0
XW vw iw whi wmid wlo wvmid vdd 0 wincmp
XS vs is shi smid slo svmid vdd 0 wincmp
XL vl il lhi lmid llo lvmid vdd 0 wincmp
XP vp ip0 phi pmid plo pvmid vddp 0 wincmp
Ild lvmid 0 3u
* output loads: a synchroniser flop's D input and wire, ~5 fF
Cwh whi 0 5f
Cwm wmid 0 5f
Cwl wlo 0 5f
Csm smid 0 5f
.options method=trap
.control
set u = _
set errors = 0
set emax = 0
set hmin = 1e3
set hmax = 0
set rmax = 0
set pmax = 0
set s1 = _rise_v
set s2 = _fall_v
set s3 = _hyst_mv
set s4 = _frac
set s5 = _err_mv
foreach t -40 25 125
  option temp=$t
  set tn = $t
  if $t < 0
    let a = -$t
    set tn = m$&a
  end
  op
  let vd = v(vdd)
  let e = (v(pvmid) - vd/2)*1e3
  echo vmid_err_mv$u$tn = $&e
  let e = (v(pvmid) - v(lvmid))*1e3
  echo vmid_3ua_mv$u$tn = $&e
  let p = -i(Vddp)*vd*1e6
  echo p_uw$u$tn = $&p
  if p > $pmax
    set pmax = $&p
  end
  let q = abs(i(Vpq))*1e12
  echo vctrl_dc_pa$u$tn = $&q
  let q = i(Vib)*1e6
  echo ibw_ua$u$tn = $&q
  set vdv = $&vd
  tran 2n 72u 0 20n
  let vh = $vdv/2
  let tg_lo = 0.39
  let tg_mid = 0.50
  let tg_hi = 0.61
  foreach k lo mid hi
    let r = -1
    meas tran r find v(vw) when v(w$k)=$&vh rise=1 > /dev/null
    let f = -1
    meas tran f find v(vw) when v(w$k)=$&vh fall=1 > /dev/null
    if r = -1
      echo "Error: $k never rose at $t C"
      set errors = 1
    end
    if f = -1
      echo "Error: $k never fell at $t C"
      set errors = 1
    end
    echo $k$s1$u$tn = $&r
    echo $k$s2$u$tn = $&f
    let h = (r - f)*1e3
    echo $k$s3$u$tn = $&h
    let m = (r + f)/2/$vdv
    echo $k$s4$u$tn = $&m
    let er = ((r + f)/2 - tg_$k*$vdv)*1e3
    echo $k$s5$u$tn = $&er
    if abs(er) > $emax
      let a = abs(er)
      set emax = $&a
    end
    if h < $hmin
      set hmin = $&h
    end
    if h > $hmax
      set hmax = $&h
    end
  end
  let r = -1
  meas tran r trig v(vs) val=$&vh rise=1 targ v(smid) val=$&vh rise=1 > /dev/null
  if r = -1
    echo "Error: no mid rise after the step at $t C"
    set errors = 1
  end
  let r = r*1e9
  echo resp_rise_ns$u$tn = $&r
  if r > $rmax
    set rmax = $&r
  end
  let r = -1
  meas tran r trig v(vs) val=$&vh fall=1 targ v(smid) val=$&vh fall=1 > /dev/null
  if r = -1
    echo "Error: no mid fall after the step at $t C"
    set errors = 1
  end
  let r = r*1e9
  echo resp_fall_ns$u$tn = $&r
  if r > $rmax
    set rmax = $&r
  end
  * charge taken by vctrl over the 100 mV step that flips mid (XS), Miller and kickback included, per volt
  let r = 1
  meas tran r integ i(Vq) from=0.99u to=1.5u > /dev/null
  if r = 1
    echo "Error: no vctrl charge at $t C"
    set errors = 1
  end
  let c = abs(r)/(0.1*$vdv)*1e15
  echo cstep_ff$u$tn = $&c
  * small-signal input capacitance of vctrl at 0.8 V (XP), 1 MHz
  ac lin 1 1meg 1meg
  let c = abs(imag(i(Vpq)))/(2*pi*1e6)*1e15
  echo cin_ff$u$tn = $&c
end
echo err_max_mv = $emax
echo hyst_min_mv = $hmin
echo hyst_max_mv = $hmax
echo resp_max_ns = $rmax
echo p_uw = $pmax
if $emax > 10
  echo "Error: a threshold is more than 10 mV from its target"
end
if $hmin < 5
  echo "Error: hysteresis under 5 mV"
end
if $hmax > 20
  echo "Error: hysteresis over 20 mV"
end
if $rmax > 20
  echo "Error: mid's response over 20 ns"
end
if $errors > 0
  echo "Error: a measure found nothing"
end
.endc
.end
