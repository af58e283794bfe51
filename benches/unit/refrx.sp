Amrift unit bench: refrx (reference receiver), delay, edges, duty error, power, input capacitance
* Three copies of the block, each fed a 200 MHz rail-to-rail clock with 100 ps linear edges (0 to 100 %),
* at input duty 50 % (X50, own supply for the power), 45 % (X45) and 55 % (X55); ref loaded with 40 fF and
* clkl with 20 fF. Measured on cycles 3 to 5 at VDD/2 (edges 20-80 % and 10-90 %).
* Figures: d_rise_ps, d_fall_ps (in to ref, rising and falling, X50); ref_tr_ps, ref_tf_ps (20-80 %);
* ref_tr90_ps, ref_tf90_ps (10-90 %); clkl_d_rise_ps, clkl_d_fall_ps, clkl_tr_ps, clkl_tf_ps; duty_err_pct
* (largest |ref duty - input duty| over the three copies, in % of the period); clkl_duty_err_pct (the same on
* clkl); p_uw (X50 mean supply power over one period); cin_ff (input charge over one input rise / VDD).
* A failed measure prints "Error" and so fails the bench.
.include $ROOT/cells/refrx.spice
.param tp=5n tr=100p
Vdd vdd 0 {vdd}
V50 vdd50 0 {vdd}
Vi50 i50 0 pulse(0 {vdd} 1n {tr} {tr} {0.50*tp-tr} {tp})
Vi45 i45 0 pulse(0 {vdd} 1n {tr} {tr} {0.45*tp-tr} {tp})
Vi55 i55 0 pulse(0 {vdd} 1n {tr} {tr} {0.55*tp-tr} {tp})
Vq i50 in50 0
X50 in50 ref50 clkl50 vdd50 0 refrx
X45 i45 ref45 clkl45 vdd 0 refrx
X55 i55 ref55 clkl55 vdd 0 refrx
C50r ref50 0 40f
C50c clkl50 0 20f
C45r ref45 0 40f
C45c clkl45 0 20f
C55r ref55 0 40f
C55c clkl55 0 20f
.options method=trap
.tran 1p 27n
.control
run
let vd = v(vdd)[0]
let vh = vd/2
let v1 = vd*0.1
let v2 = vd*0.2
let v8 = vd*0.8
let v9 = vd*0.9
* delays and edges of X50 (third cycle: input rises at 11 ns)
let r = -1
meas tran r trig v(i50) val=$&vh rise=3 targ v(ref50) val=$&vh rise=3
let r = r*1e12
echo d_rise_ps = $&r
let r = -1
meas tran r trig v(i50) val=$&vh fall=3 targ v(ref50) val=$&vh fall=3
let r = r*1e12
echo d_fall_ps = $&r
let r = -1
meas tran r trig v(ref50) val=$&v2 rise=3 targ v(ref50) val=$&v8 rise=3
let r = r*1e12
echo ref_tr_ps = $&r
let r = -1
meas tran r trig v(ref50) val=$&v8 fall=3 targ v(ref50) val=$&v2 fall=3
let r = r*1e12
echo ref_tf_ps = $&r
let r = -1
meas tran r trig v(ref50) val=$&v1 rise=3 targ v(ref50) val=$&v9 rise=3
let r = r*1e12
echo ref_tr90_ps = $&r
let r = -1
meas tran r trig v(ref50) val=$&v9 fall=3 targ v(ref50) val=$&v1 fall=3
let r = r*1e12
echo ref_tf90_ps = $&r
let r = -1
meas tran r trig v(i50) val=$&vh rise=3 targ v(clkl50) val=$&vh rise=3
let r = r*1e12
echo clkl_d_rise_ps = $&r
let r = -1
meas tran r trig v(i50) val=$&vh fall=3 targ v(clkl50) val=$&vh fall=3
let r = r*1e12
echo clkl_d_fall_ps = $&r
let r = -1
meas tran r trig v(clkl50) val=$&v2 rise=3 targ v(clkl50) val=$&v8 rise=3
let r = r*1e12
echo clkl_tr_ps = $&r
let r = -1
meas tran r trig v(clkl50) val=$&v8 fall=3 targ v(clkl50) val=$&v2 fall=3
let r = r*1e12
echo clkl_tf_ps = $&r
* duty: high time over the period, cycle 3 to 4, for the input and both outputs of each copy
let din = 0
let dref = 0
let dclk = 0
foreach x i50 i45 i55 ref50 ref45 ref55 clkl50 clkl45 clkl55
  let h = -1
  meas tran h trig v($x) val=$&vh rise=3 targ v($x) val=$&vh fall=3
  let p = -1
  meas tran p trig v($x) val=$&vh rise=3 targ v($x) val=$&vh rise=4
  let d_$x = h/p*100
end
let e1 = max(abs(d_ref50 - d_i50), max(abs(d_ref45 - d_i45), abs(d_ref55 - d_i55)))
let e2 = max(abs(d_clkl50 - d_i50), max(abs(d_clkl45 - d_i45), abs(d_clkl55 - d_i55)))
echo duty_err_pct = $&e1
echo clkl_duty_err_pct = $&e2
let r = -1
meas tran r avg i(V50) from=16n to=21n
let pw = -r*vd*1e6
echo p_uw = $&pw
let r = -1
meas tran r integ i(Vq) from=10.9n to=11.4n
let c = abs(r)/vd*1e15
echo cin_ff = $&c
.endc
.end
