Amrift unit bench: wincmp (window comparator), thresholds, hysteresis, response, vmid, power, vctrl load
* Four copies of the block, each with an ideal 10 uA sink at ibw (the bias block's output):
*   XW: vctrl ramps 0.55 to 1.25 V in 35 us (20 mV/us) and back: rising and falling thresholds of lo, mid, hi
*       (vctrl where the output crosses VDD/2; a 50 ns response is 1 mV of ramp);
*   XS: vctrl steps 0.45 -> 0.55 VDD (10 ns edge) at 1 us and back at 3 us: mid's response time;
*   XL: vctrl at 0.8 V, 3 uA drawn from vmid: vmid's shift;
*   XP: vctrl at 0.8 V on its own supply: power (the 10 uA from ibw included) and vctrl's DC current.
* Figures: K_rise_v, K_fall_v (K = lo, mid, hi), K_hyst_mv (rise - fall), K_frac (mean threshold / VDD),
* K_err_mv (mean threshold - target: 0.39, 0.50, 0.61 VDD); resp_rise_ns, resp_fall_ns (vctrl step to mid at
* VDD/2); vmid_err_mv (vmid - VDD/2, unloaded); vmid_3ua_mv (vmid shift under 3 uA); p_uw; vctrl_dc_pa;
* cin_ff (XP: vctrl's small-signal capacitance at 0.8 V, 1 MHz); cstep_ff (XS: vctrl's charge over the
* 0.1 VDD step that flips mid, Miller and kickback included, / 0.1 VDD). A failed measure fails the bench.
.include $ROOT/cells/wincmp.spice
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vw vw 0 pwl(0 0.55 1u 0.55 36u 1.25 37u 1.25 72u 0.55)
Vs vs0 0 pwl(0 {0.45*vdd} 1u {0.45*vdd} 1.01u {0.55*vdd} 3u {0.55*vdd} 3.01u {0.45*vdd})
Vq vs0 vs 0
Vl vl 0 0.8
Vp vp0 0 dc 0.8 ac 1
Vpq vp0 vp 0
Iw iw 0 10u
Is is 0 10u
Il il 0 10u
Ip ip 0 10u
XW vw iw whi wmid wlo wvmid vdd 0 wincmp
XS vs is shi smid slo svmid vdd 0 wincmp
XL vl il lhi lmid llo lvmid vdd 0 wincmp
XP vp ip phi pmid plo pvmid vddp 0 wincmp
Ild lvmid 0 3u
* output loads: a synchroniser flop's D input and wire, ~5 fF
Cwh whi 0 5f
Cwm wmid 0 5f
Cwl wlo 0 5f
Csm smid 0 5f
.options method=trap
.control
op
let vd = v(vdd)
let e = (v(pvmid) - vd/2)*1e3
echo vmid_err_mv = $&e
let e = (v(pvmid) - v(lvmid))*1e3
echo vmid_3ua_mv = $&e
let p = -i(Vddp)*vd*1e6
echo p_uw = $&p
let q = abs(i(Vpq))*1e12
echo vctrl_dc_pa = $&q
set vdv = $&vd
tran 2n 72u 0 20n
let vh = $vdv/2
set u = _
set s1 = _rise_v
set s2 = _fall_v
set s3 = _hyst_mv
set s4 = _frac
set s5 = _err_mv
let tg_lo = 0.39
let tg_mid = 0.50
let tg_hi = 0.61
foreach k lo mid hi
  let r = -1
  meas tran r find v(vw) when v(w$k)=$&vh rise=1
  let f = -1
  meas tran f find v(vw) when v(w$k)=$&vh fall=1
  echo $k$s1 = $&r
  echo $k$s2 = $&f
  let h = (r - f)*1e3
  echo $k$s3 = $&h
  let m = (r + f)/2/$vdv
  echo $k$s4 = $&m
  let er = ((r + f)/2 - tg_$k*$vdv)*1e3
  echo $k$s5 = $&er
end
let r = -1
meas tran r trig v(vs) val=$&vh rise=1 targ v(smid) val=$&vh rise=1
let r = r*1e9
echo resp_rise_ns = $&r
let r = -1
meas tran r trig v(vs) val=$&vh fall=1 targ v(smid) val=$&vh fall=1
let r = r*1e9
echo resp_fall_ns = $&r
* charge taken by vctrl over the 100 mV step that flips mid (XS), Miller and kickback included, per volt
let r = -1
meas tran r integ i(Vq) from=0.99u to=1.5u
let c = abs(r)/(0.1*$vdv)*1e15
echo cstep_ff = $&c
* small-signal input capacitance of vctrl at 0.8 V (XP), 1 MHz
ac lin 1 1meg 1meg
let c = abs(imag(i(Vpq)))/(2*pi*1e6)*1e15
echo cin_ff = $&c
.endc
.end
