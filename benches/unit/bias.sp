Amrift unit bench: bias (current reference, three 10 uA sinks) over temperature and supply: currents, start-up
* Run at a corner's process (benches/unit.sh: tt_025C_1v80, ss_125C_1v71 with high res and cap, ff_n40C_1v89 with
* low); the deck steps the temperature over -40, 25 and 125 C and the supply over 1.71, 1.8 and 1.89 V itself, so
* each run covers the specification's range at its process. Each sink feeds a diode-connected pfet as its receiver
* holds (ibl: lbias, W 8 L 1 in two fingers; ibc: cp, W 5 L 1; ibw: wincmp, W 5 L 1). Instances:
*   XB steady supply (operating point: the currents and power); XP pd high (power-down current);
*   XF supply ramped 0 to VDD in 20 ns (fast ramp) at t = 0; XQ steady supply, pd falling at 1 us (the logic releasing
*   bias_pd); both in a 4 us run; XS supply ramped 0 to VDD in 200 us (slow ramp), in a 210 us run.
* At every (temperature, supply) point: a start-up has finished when, at the end of its run (mean over the last
* 0.5 us, 5 us for the slow ramp), each of its three currents lies within 2 % of XB's; a start-up stuck in a second
* state, or still running, fails it.
* Figures: ibl_ua_T_V, ibc_ua_T_V, ibw_ua_T_V (XB; T = m40, 25, 125; V = 171, 180, 189); ib_min_ua, ib_max_ua over
* all 27; ib_tol_pct (largest |I / 10 uA - 1|, in %); start_fail (grid points where a start-up did not finish, of
* 9, each with three start-ups); fast_ns (worst time from the start of the fast ramp until XF's ibl last enters
* +-2 % of XB's); pdrel_ns (worst, from pd falling until XQ's ibl last enters +-2 %; both from the last sample
* outside the band); slow_ok (1 when every slow ramp finished);
* p_uw (XB supply power at 25 C and 1.8 V, output currents included), p_core_uw (the same without the three output
* currents); pd_idd_na (worst XP supply current with pd high, loads included), pd_iout_na (largest output current
* with pd high); pd_cin_ff (XQ: charge into pd over its fall / VDD, 25 C 1.8 V).
* Tolerance (the block's datasheet figure): every sink 10 uA +-25 % over process, -40 to 125 C and 1.71 to 1.89 V.
* The bench prints an Error and fails when a current is out of it, a start-up does not finish, or a measure that a
* figure uses finds nothing (each is preset to a sentinel and checked).
.include $ROOT/cells/bias.spice
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddf vddf 0 pwl(0 0 20n {vdd})
Vdds vdds 0 pwl(0 0 200u {vdd})
Vpdq pdq0 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vpdqq pdq0 pdq 0
Vpd0 pd0 0 0
* XB: steady
XB pd0 ibl ibc ibw vdd 0 bias
Vbl vdd bsl 0
Vbc vdd bsc 0
Vbw vdd bsw 0
XLbl ibl ibl bsl vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XLbc ibc ibc bsc vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XLbw ibw ibw bsw vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
* XP: pd high
XP vddp pibl pibc pibw vddp 0 bias
Vpl vddp psl 0
Vpc vddp psc 0
Vpw vddp psw 0
XLpl pibl pibl psl vddp sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XLpc pibc pibc psc vddp sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XLpw pibw pibw psw vddp sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
* XF: fast supply ramp
XF pd0 fibl fibc fibw vddf 0 bias
Vfl vddf fsl 0
Vfc vddf fsc 0
Vfw vddf fsw 0
XLfl fibl fibl fsl vddf sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XLfc fibc fibc fsc vddf sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XLfw fibw fibw fsw vddf sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
* XQ: pd released
XQ pdq qibl qibc qibw vdd 0 bias
Vql vdd qsl 0
Vqc vdd qsc 0
Vqw vdd qsw 0
XLql qibl qibl qsl vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XLqc qibc qibc qsc vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XLqw qibw qibw qsw vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
* XS: slow supply ramp
XS pd0 sibl sibc sibw vdds 0 bias
Vsl vdds ssl 0
Vsc vdds ssc 0
Vsw vdds ssw 0
XLsl sibl sibl ssl vdds sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XLsc sibc sibc ssc vdds sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
XLsw sibw sibw ssw vdds sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1
.options method=trap
.control
set errors = 0
set startfail = 0
set slowok = 1
set imin = 1e3
set imax = 0
set fastmax = 0
set pdrelmax = 0
set pdmax = 0
set pdout = 0
set u = _
foreach t -40 25 125
  option temp=$t
  set tn = $t
  if $t < 0
    let a = -$t
    set tn = m$&a
  end
  foreach v 1.71 1.8 1.89
    let vn = $v*100
    set vs = $&vn
    alter Vdd dc = $v
    alter Vddp dc = $v
    alter @Vddf[pwl] = [ 0 0 20n $v ]
    alter @Vdds[pwl] = [ 0 0 200u $v ]
    alter @Vpdq[pwl] = [ 0 $v 1u $v 1.01u 0 ]
    op
    let il = i(Vbl)*1e6
    let ic = i(Vbc)*1e6
    let iw = i(Vbw)*1e6
    echo ibl_ua$u$tn$u$vs = $&il
    echo ibc_ua$u$tn$u$vs = $&ic
    echo ibw_ua$u$tn$u$vs = $&iw
    set il0 = $&il
    set ic0 = $&ic
    set iw0 = $&iw
    foreach x $il0 $ic0 $iw0
      if $x < $imin
        set imin = $x
      end
      if $x > $imax
        set imax = $x
      end
    end
    let ipd = -i(Vddp)*1e9
    let iop = max(abs(i(Vpl)), max(abs(i(Vpc)), abs(i(Vpw))))*1e9
    if ipd > $pdmax
      set pdmax = $&ipd
    end
    if iop > $pdout
      set pdout = $&iop
    end
    if $t = 25
      if $v = 1.8
        let p = -i(Vdd)*$v*1e6
        let pc = (-i(Vdd) - i(Vbl) - i(Vbc) - i(Vbw))*$v*1e6
        set pw = $&p
        set pcw = $&pc
      end
    end
    * --- fast ramp (XF) and pd release (XQ) ---
    tran 1n 4u 0 2n
    set ok = 1
    foreach y fl fc fw ql qc qw
      let r = -1
      meas tran r avg i(V$y) from=3.5u to=4u > /dev/null
      if r = -1
        echo "Error: no mean current in V$y over 3.5 to 4 us ($t C, $v V)"
        set errors = 1
      end
      * the reference current: XB's sink of the same name (ibl for l, ibc for c, ibw for w)
      set ref = $il0
      foreach z fc qc
        strcmp sc $y $z
        if $sc = 0
          set ref = $ic0
        end
      end
      foreach z fw qw
        strcmp sc $y $z
        if $sc = 0
          set ref = $iw0
        end
      end
      let e = abs(r*1e6/$ref - 1)
      if e > 0.02
        set ok = 0
      end
    end
    * settling of ibl: the last sample outside +-2 % of XB's (from the vectors, no measure)
    let bf = abs(i(Vfl)*1e6/$il0 - 1) gt 0.02
    let tf = vecmax(time*bf)*1e9
    if tf > $fastmax
      set fastmax = $&tf
    end
    let bq = abs(i(Vql)*1e6/$il0 - 1) gt 0.02
    let tq = vecmax(time*bq)*1e9 - 1000
    if tq > $pdrelmax
      set pdrelmax = $&tq
    end
    if $t = 25
      if $v = 1.8
        let r = 1
        meas tran r integ i(Vpdqq) from=0.99u to=1.05u > /dev/null
        if r = 1
          echo "Error: pd charge not measured"
          set errors = 1
        end
        let c = abs(r)/$v*1e15
        set pdcin = $&c
      end
    end
    * --- slow ramp (XS) ---
    tran 100n 210u 0 200n
    foreach y sl sc sw
      let r = -1
      meas tran r avg i(V$y) from=205u to=210u > /dev/null
      if r = -1
        echo "Error: no mean current in V$y over 205 to 210 us ($t C, $v V)"
        set errors = 1
      end
      set ref = $il0
      strcmp sc $y sc
      if $sc = 0
        set ref = $ic0
      end
      strcmp sc $y sw
      if $sc = 0
        set ref = $iw0
      end
      let e = abs(r*1e6/$ref - 1)
      if e > 0.02
        set ok = 0
        set slowok = 0
      end
    end
    if $ok = 0
      echo "Error: a start-up did not finish at $t C, $v V"
      let s = $startfail + 1
      set startfail = $&s
    end
  end
end
echo ib_min_ua = $imin
echo ib_max_ua = $imax
let tl = max(abs($imin/10 - 1), abs($imax/10 - 1))*100
echo ib_tol_pct = $&tl
echo start_fail = $startfail
echo fast_ns = $fastmax
echo pdrel_ns = $pdrelmax
echo slow_ok = $slowok
echo p_uw = $pw
echo p_core_uw = $pcw
echo pd_idd_na = $pdmax
echo pd_iout_na = $pdout
echo pd_cin_ff = $pdcin
if tl > 25
  echo "Error: a sink current is outside 10 uA +-25 %"
end
if $startfail > 0
  echo "Error: $startfail start-ups did not finish"
end
if $errors > 0
  echo "Error: a measure found nothing"
end
.endc
.end
