Amrift unit bench: edge combiner + output buffer into 100 fF, all eight factor patterns, ideal taps
* Ideal taps: tap k rises at k*T/N (50 % points), 50 % duty, 60 ps rise and fall; taps past N run
* on as the line's later cells do (k*T/N, k > N). Eight combiner+outbuf instances, one per factor
* pattern (f4, f2, f1, f05 on N = 8; f35 on 7; f3, f15 on 6; f25 on 5), run side by side in one
* transient. Figures, from 6 ns (one reference period of start-up skipped) to 38 ns, 12*factor output
* edges each:
*   <f>_perr_ps    worst |output period - T/factor| over all rising-to-rising and falling-to-falling periods
*   <f>_duty_pct   mean high time / (mean high + mean low)
*   <f>_min_high_ps, <f>_min_low_ps   shortest high and low time
*   <f>_pulse_ps   shortest detector pulse at the toggle flop's clock node (p), at vdd/2
*   perr_worst_ps, duty_dev_worst_pct (|duty - 50|), min_half_pct (shortest high or low time over
*   T/factor), pulse_min_ps: worst over the eight patterns
*   power_comb_mw, power_outbuf_mw (outbuf and its 100 fF), power_mw: the factor-4 instance
*   tap_cin_ff, tap_cin_disabled_ff: charge into tap 1 over its rising edge / vdd, enabled and disabled
*   out_rise_ps, out_fall_ps: 20-80 % edges at the 100 fF root (factor 4)
* A failed measure stops the bench with exit code 1 (and its "Error:" line fails benches/unit.sh).
.include $ROOT/cells/combiner.spice
.include $ROOT/cells/outbuf.spice

.param T=5n tr=60p
Vdd vdd 0 {vdd}
Vc4 vc4 0 {vdd}
Vo4 vo4 0 {vdd}
Ven hi 0 {vdd}

* tap sources: nK_j is tap j of an N = K line
Vn8t1 n8t1 0 PULSE(0 {vdd} {1*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn8t2 n8t2 0 PULSE(0 {vdd} {2*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn8t3 n8t3 0 PULSE(0 {vdd} {3*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn8t4 n8t4 0 PULSE(0 {vdd} {4*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn8t5 n8t5 0 PULSE(0 {vdd} {5*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn8t6 n8t6 0 PULSE(0 {vdd} {6*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn8t7 n8t7 0 PULSE(0 {vdd} {7*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn8t8 n8t8 0 PULSE(0 {vdd} {8*T/8-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t1 n7t1 0 PULSE(0 {vdd} {1*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t2 n7t2 0 PULSE(0 {vdd} {2*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t3 n7t3 0 PULSE(0 {vdd} {3*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t4 n7t4 0 PULSE(0 {vdd} {4*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t5 n7t5 0 PULSE(0 {vdd} {5*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t6 n7t6 0 PULSE(0 {vdd} {6*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t7 n7t7 0 PULSE(0 {vdd} {7*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn7t8 n7t8 0 PULSE(0 {vdd} {8*T/7-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t1 n6t1 0 PULSE(0 {vdd} {1*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t2 n6t2 0 PULSE(0 {vdd} {2*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t3 n6t3 0 PULSE(0 {vdd} {3*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t4 n6t4 0 PULSE(0 {vdd} {4*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t5 n6t5 0 PULSE(0 {vdd} {5*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t6 n6t6 0 PULSE(0 {vdd} {6*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t7 n6t7 0 PULSE(0 {vdd} {7*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn6t8 n6t8 0 PULSE(0 {vdd} {8*T/6-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t1 n5t1 0 PULSE(0 {vdd} {1*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t2 n5t2 0 PULSE(0 {vdd} {2*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t3 n5t3 0 PULSE(0 {vdd} {3*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t4 n5t4 0 PULSE(0 {vdd} {4*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t5 n5t5 0 PULSE(0 {vdd} {5*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t6 n5t6 0 PULSE(0 {vdd} {6*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t7 n5t7 0 PULSE(0 {vdd} {7*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
Vn5t8 n5t8 0 PULSE(0 {vdd} {8*T/5-tr/2} {tr} {tr} {T/2-tr} {T})
* 0 V current probes on tap 1 of the factor-4 (enabled) and factor-0.5 (disabled) instances
Vsen n8t1 sen 0
Vsdis n8t1 sdis 0

* factor 4: N = 8, all taps (own supplies for the power figures)
Xc_f4 sen n8t2 n8t3 n8t4 n8t5 n8t6 n8t7 n8t8 hi hi hi hi hi hi hi hi c_f4 vc4 0 combiner
Xb_f4 c_f4 o_f4 vo4 0 outbuf
C_f4 o_f4 0 100f
* factor 2: N = 8, even taps
Xc_f2 n8t1 n8t2 n8t3 n8t4 n8t5 n8t6 n8t7 n8t8 0 hi 0 hi 0 hi 0 hi c_f2 vdd 0 combiner
Xb_f2 c_f2 o_f2 vdd 0 outbuf
C_f2 o_f2 0 100f
* factor 1: N = 8, taps 4 and 8
Xc_f1 n8t1 n8t2 n8t3 n8t4 n8t5 n8t6 n8t7 n8t8 0 0 0 hi 0 0 0 hi c_f1 vdd 0 combiner
Xb_f1 c_f1 o_f1 vdd 0 outbuf
C_f1 o_f1 0 100f
* factor 0.5: N = 8, tap 8
Xc_f05 sdis n8t2 n8t3 n8t4 n8t5 n8t6 n8t7 n8t8 0 0 0 0 0 0 0 hi c_f05 vdd 0 combiner
Xb_f05 c_f05 o_f05 vdd 0 outbuf
C_f05 o_f05 0 100f
* factor 3.5: N = 7, taps 1 to 7
Xc_f35 n7t1 n7t2 n7t3 n7t4 n7t5 n7t6 n7t7 n7t8 hi hi hi hi hi hi hi 0 c_f35 vdd 0 combiner
Xb_f35 c_f35 o_f35 vdd 0 outbuf
C_f35 o_f35 0 100f
* factor 3: N = 6, taps 1 to 6
Xc_f3 n6t1 n6t2 n6t3 n6t4 n6t5 n6t6 n6t7 n6t8 hi hi hi hi hi hi 0 0 c_f3 vdd 0 combiner
Xb_f3 c_f3 o_f3 vdd 0 outbuf
C_f3 o_f3 0 100f
* factor 1.5: N = 6, taps 2, 4, 6
Xc_f15 n6t1 n6t2 n6t3 n6t4 n6t5 n6t6 n6t7 n6t8 0 hi 0 hi 0 hi 0 0 c_f15 vdd 0 combiner
Xb_f15 c_f15 o_f15 vdd 0 outbuf
C_f15 o_f15 0 100f
* factor 2.5: N = 5, taps 1 to 5
Xc_f25 n5t1 n5t2 n5t3 n5t4 n5t5 n5t6 n5t7 n5t8 hi hi hi hi hi 0 0 0 c_f25 vdd 0 combiner
Xb_f25 c_f25 o_f25 vdd 0 outbuf
C_f25 o_f25 0 100f

* the toggle flop has no reset; start each instance's slave node low (its power-up state is either)
.ic v(xc_f4.y)=0 v(xc_f2.y)=0 v(xc_f1.y)=0 v(xc_f05.y)=0 v(xc_f35.y)=0 v(xc_f3.y)=0 v(xc_f15.y)=0 v(xc_f25.y)=0

.options method=trap
.tran 5p 38n 0 10p

.control
set noaskquit
run
let vh = v(vdd)[0]/2
let bad = 0
let worst_perr = 0
let worst_duty_dev = 0
let worst_half_pct = 100
let worst_pulse = 1
compose facs values 4 2 1 0.5 3.5 3 1.5 2.5
let i = 0
foreach f f4 f2 f1 f05 f35 f3 f15 f25
  let fac = facs[i]
  let tt = 5e-9/fac
  let m = 12*fac
  * polarity of the first crossing after 6 ns
  let v0 = -1e3
  meas tran v0 find v(o_$f) at=6n
  if v0 < -1
    let bad = bad + 1
  end
  let rise1 = 0
  if v0 < vh
    let rise1 = 1
  end
  let k = 1
  let cp1 = 0
  let cp2 = 0
  let perr = 0
  let sh = 0
  let nh = 0
  let sl = 0
  let nl = 0
  let minh = 1
  let minl = 1
  while k <= m
    let c = -1
    meas tran c when v(o_$f)=$&vh cross=$&k td=6n
    if c < 0
      let bad = bad + 1
      break
    end
    * crossing k rises when k is odd and the first one rises, or k is even and it falls
    let isrise = rise1
    if k % 2 = 0
      let isrise = 1 - rise1
    end
    if k > 1
      let h = c - cp1
      if isrise = 1
        let sl = sl + h
        let nl = nl + 1
        if h < minl
          let minl = h
        end
      else
        let sh = sh + h
        let nh = nh + 1
        if h < minh
          let minh = h
        end
      end
    end
    if k > 2
      let e = abs(c - cp2 - tt)
      if e > perr
        let perr = e
      end
    end
    let cp2 = cp1
    let cp1 = c
    let k = k + 1
  end
  let perr_ps = perr*1e12
  let duty = 100*(sh/nh)/((sh/nh) + (sl/nl))
  let minh_ps = minh*1e12
  let minl_ps = minl*1e12
  echo {$f}_perr_ps = $&perr_ps
  echo {$f}_duty_pct = $&duty
  echo {$f}_min_high_ps = $&minh_ps
  echo {$f}_min_low_ps = $&minl_ps
  if perr_ps > worst_perr
    let worst_perr = perr_ps
  end
  if abs(duty - 50) > worst_duty_dev
    let worst_duty_dev = abs(duty - 50)
  end
  let hp = 100*minh/tt
  if hp < worst_half_pct
    let worst_half_pct = hp
  end
  let hp = 100*minl/tt
  if hp < worst_half_pct
    let worst_half_pct = hp
  end
  * detector pulses at the toggle flop: width of each pulse on p from its rise to its fall
  let j = 1
  let minp = 1
  while j < m
    let pr = -1
    meas tran pr when v(xc_{$f}.p)=$&vh rise=$&j td=6n
    if pr < 0
      let bad = bad + 1
      break
    end
    let pf = -1
    meas tran pf when v(xc_{$f}.p)=$&vh fall=1 td=$&pr
    if pf < 0
      let bad = bad + 1
      break
    end
    if pf - pr < minp
      let minp = pf - pr
    end
    let j = j + 1
  end
  let minp_ps = minp*1e12
  echo {$f}_pulse_ps = $&minp_ps
  if minp < worst_pulse
    let worst_pulse = minp
  end
  let i = i + 1
end
let worst_pulse_ps = worst_pulse*1e12
echo perr_worst_ps = $&worst_perr
echo duty_dev_worst_pct = $&worst_duty_dev
echo min_half_pct = $&worst_half_pct
echo pulse_min_ps = $&worst_pulse_ps

* power of the factor-4 instance over six reference periods
let ic = 1
meas tran ic avg i(Vc4) from=6n to=36n
let io = 1
meas tran io avg i(Vo4) from=6n to=36n
if ic > 0
  let bad = bad + 1
end
if io > 0
  let bad = bad + 1
end
let p_comb = -ic*2*vh*1000
let p_out = -io*2*vh*1000
let p_tot = p_comb + p_out
echo power_comb_mw = $&p_comb
echo power_outbuf_mw = $&p_out
echo power_mw = $&p_tot

* tap input capacitance: charge into tap 1 over its rise at 10.625 ns, enabled and disabled
let qe = -1
meas tran qe integ i(Vsen) from=10.5n to=11.2n
let qd = -1
meas tran qd integ i(Vsdis) from=10.5n to=11.2n
if qe < 0
  let bad = bad + 1
end
if qd < 0
  let bad = bad + 1
end
let cin_en = qe/(2*vh)*1e15
let cin_dis = qd/(2*vh)*1e15
echo tap_cin_ff = $&cin_en
echo tap_cin_disabled_ff = $&cin_dis

* output edges at the 100 fF root (factor 4), 20 to 80 %
let v2 = 0.4*vh
let v8 = 1.6*vh
let t50r = -1
meas tran t50r when v(o_f4)=$&vh rise=3 td=6n
let t50f = -1
meas tran t50f when v(o_f4)=$&vh fall=3 td=6n
if t50r < 0
  let bad = bad + 1
end
if t50f < 0
  let bad = bad + 1
end
let tdr = t50r - 200e-12
let tdf = t50f - 200e-12
let trise = -1
meas tran trise trig v(o_f4) val=$&v2 rise=1 td=$&tdr targ v(o_f4) val=$&v8 rise=1 td=$&tdr
let tfall = -1
meas tran tfall trig v(o_f4) val=$&v8 fall=1 td=$&tdf targ v(o_f4) val=$&v2 fall=1 td=$&tdf
if trise < 0
  let bad = bad + 1
end
if tfall < 0
  let bad = bad + 1
end
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
echo out_rise_ps = $&trise_ps
echo out_fall_ps = $&tfall_ps

echo failed_measures = $&bad
if bad > 0
  quit 1
end
quit 0
.endc
.end
