Amrift unit bench: bias (beta-multiplier reference, three 10 uA sinks), DC currents, start-up, power-down
* Three copies of the block, each with a diode-connected pfet (W 2, L 1) from its supply at each output,
* as the receiving blocks hold: XB on a steady supply (DC currents and power), XP with pd high (power-down
* current), XR on a supply ramped 0 to VDD in 1 us (start-up), XQ with pd released at 0.5 us.
* Figures: ibl_ua ibc_ua ibw_ua (XB, operating point); p_uw (XB supply power, output currents included);
* p_core_uw (the same without the three output currents); pd_idd_na (XP supply current, pd high, loads
* included); pd_iout_na (largest output current, pd high); start_ibl_ua (XR's ibl at 3 us); start_ns (time
* from the start of the ramp until XR's ibl reaches 90 % of XB's); start_ok (1 when XR's three currents are
* within 2 % of XB's at 3 us); pdrel_ns (XQ: from pd falling at 0.5 us until its ibl reaches 90 %);
* pd_cin_ff (XQ: charge into pd over its fall / VDD). A bias that does not start prints an Error. A failed measure prints "Error" and so fails the bench.
.include $ROOT/cells/bias.spice
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddr vddr 0 pwl(0 0 1u {vdd})
Vpd0 pd0 0 0
XB pd0 ibl ibc ibw vdd 0 bias
Vl vdd sl 0
Vc vdd sc 0
Vw vdd sw 0
XPl ibl ibl sl vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPc ibc ibc sc vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPw ibw ibw sw vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XP vddp pibl pibc pibw vddp 0 bias
Vpl vddp psl 0
Vpc vddp psc 0
Vpw vddp psw 0
XPpl pibl pibl psl vddp sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPpc pibc pibc psc vddp sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPpw pibw pibw psw vddp sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XR pd0 ribl ribc ribw vddr 0 bias
Vrl vddr rsl 0
Vrc vddr rsc 0
Vrw vddr rsw 0
XPrl ribl ribl rsl vddr sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPrc ribc ribc rsc vddr sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPrw ribw ribw rsw vddr sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
* XQ: steady supply, pd high until 0.5 us, then low (the logic releasing bias_pd)
Vpdq pdq0 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
Vpdqq pdq0 pdq 0
XQ pdq qibl qibc qibw vdd 0 bias
Vql vdd qsl 0
XPql qibl qibl qsl vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPqc qibc qibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XPqw qibw qibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
.options method=trap
.control
op
let il = i(Vl)*1e6
let ic = i(Vc)*1e6
let iw = i(Vw)*1e6
let vd = v(vdd)
let p = -i(Vdd)*vd*1e6
let pc = (-i(Vdd) - i(Vl) - i(Vc) - i(Vw))*vd*1e6
let ipd = -i(Vddp)*1e9
let iop = max(abs(i(Vpl)), max(abs(i(Vpc)), abs(i(Vpw))))*1e9
echo ibl_ua = $&il
echo ibc_ua = $&ic
echo ibw_ua = $&iw
echo p_uw = $&p
echo p_core_uw = $&pc
echo pd_idd_na = $&ipd
echo pd_iout_na = $&iop
set il0 = $&il
set vdv = $&vd
set ic0 = $&ic
set iw0 = $&iw
tran 1n 3u
let rl = i(Vrl)*1e6
let rc = i(Vrc)*1e6
let rw = i(Vrw)*1e6
let r = -1
meas tran r find rl at=3u
let r2 = -1
meas tran r2 find rc at=3u
let r3 = -1
meas tran r3 find rw at=3u
echo start_ibl_ua = $&r
let l9 = 0.9*$il0
let t = -1
meas tran t when rl=$&l9 cross=1
let t = t*1e9
echo start_ns = $&t
let e = max(abs(r/$il0 - 1), max(abs(r2/$ic0 - 1), abs(r3/$iw0 - 1)))
let ok = e lt 0.02
echo start_ok = $&ok
if ok = 0
  echo "Error: bias did not start from the supply ramp"
end
let ql = i(Vql)*1e6
let t = -1
meas tran t when ql=$&l9 cross=1
let t = t*1e9 - 500
echo pdrel_ns = $&t
let r = -1
meas tran r integ i(Vpdqq) from=0.49u to=0.53u
let c = abs(r)/$vdv*1e15
echo pd_cin_ff = $&c
.endc
.end
