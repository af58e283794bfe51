retime unit bench: bank A delay from ref, bank B from t4, blank, en1 skip, capture once, reset
* Ideal ref (200 MHz, 50 %) and t4 (ref delayed by 3.1 ns, N = 8 at lock with cell 0, then by 4.8 ns, N = 5 a
* little under lock, in a second run; every t4 rise before t0 and every t4 fall after it, as the line's old
* edge gives for each old N in its active region: cells/retime.spice header). The logic's
* bits and req move 1 ns after a ref rise, as from the 50 MHz logic; one request every 40 ns:
*   rn low to 11 ns; then band/sel/factor = 5/8/4 (N 8 -> 8), 11/5/2.5 (8 -> 5, fell), 3/8/1 (5 -> 8),
*   9/7/3.5 (8 -> 7, fell), 12/6/1.5 (7 -> 6, fell, no en1), 6/8/4 (6 -> 8); rn low again at 271 ns.
*   The first request holds req high for 30 ns and moves d (to band 15, sel 5, en 1 3 5 7) 11 ns after
*   the capture: nothing may follow. d of request n are in the vectors p1 .. p6 below (p0: reset state).
* Each request is captured on the first ref rise after the ref fall that sees req high (t0 = 35, 85, ...).
* Loads: band 40 fF, sel 20 fF, en 3 fF, blank 3 fF (estimates of the blocks they drive).
* Checks per request: each bank A bit that changes crosses 50 % in [t0, t0 + T] (delay from the ref
* 50 %); each bank B bit keeps its old value up to t4 and crosses in [t4, t4 + T] (delay from t4 50 %);
* unchanged bits stay within 10 % of their level; if N fell, en1 stays low from t0 + 0.5 ns to t4 and,
* if d8, rises after t4; every bit holds its new value from t0 + T (bank B: t4 + 1 ns) to 4 ns after the
* next request; blank rises in [t0 - T, t0] (EN, at the ref fall before the capture) and falls, for a new N of
* 8 or 7 in [t4, t4 + 1.5 ns], for 6 or 5 in [t0 + T/2, t0 + T/2 + 1.5 ns] (the ref fall after t0, delayed),
* and stays low from then to 1 ns after the next request.
* Printed: bank A delay min and max, bank B delay min and max, blank rise (before t0, least), blank fall after
* t4 (new N 8, 7) and after the ref fall (new N 6, 5), blank width, en1 rise after t4, mean power, errors
* (must be 0); bank A must lie in 150 to 450 ps.
.include $ROOT/cells/dff.spice
.include $ROOT/cells/retime.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 pulse(0 {vdd} 0 40p 40p 2.46n 5n)
Vt4 t4 0 pulse(0 {vdd} 2.5n 40p 40p 2.46n 5n)
Vreq req 0 pwl(0.000n 0 30.980n 0 31.020n {vdd} 60.980n {vdd} 61.020n 0 80.980n 0 81.020n {vdd} 90.980n {vdd} 91.020n 0 120.980n 0 121.020n {vdd} 130.980n {vdd} 131.020n 0 160.980n 0 161.020n {vdd} 170.980n {vdd} 171.020n 0 200.980n 0 201.020n {vdd} 210.980n {vdd} 211.020n 0 240.980n 0 241.020n {vdd} 250.980n {vdd} 251.020n 0)
Vrn rn 0 pwl(0.000n 0 10.980n 0 11.020n {vdd} 270.980n {vdd} 271.020n 0)
Vd0 d0 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 190.980n {vdd} 191.020n 0)
Vd1 d1 0 pwl(0.000n 0 45.980n 0 46.020n {vdd} 150.980n {vdd} 151.020n 0 230.980n 0 231.020n {vdd})
Vd2 d2 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 70.980n {vdd} 71.020n 0 190.980n 0 191.020n {vdd})
Vd3 d3 0 pwl(0.000n {vdd} 20.980n {vdd} 21.020n 0 45.980n 0 46.020n {vdd} 110.980n {vdd} 111.020n 0 150.980n 0 151.020n {vdd} 230.980n {vdd} 231.020n 0)
Vd4 d4 0 pwl(0.000n 0 45.980n 0 46.020n {vdd} 110.980n {vdd} 111.020n 0)
Vd5 d5 0 pwl(0.000n 0 190.980n 0 191.020n {vdd} 230.980n {vdd} 231.020n 0)
Vd6 d6 0 pwl(0.000n 0 150.980n 0 151.020n {vdd} 190.980n {vdd} 191.020n 0)
Vd7 d7 0 pwl(0.000n {vdd} 45.980n {vdd} 46.020n 0 110.980n 0 111.020n {vdd} 150.980n {vdd} 151.020n 0 230.980n 0 231.020n {vdd})
Vd8 d8 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 110.980n {vdd} 111.020n 0 150.980n 0 151.020n {vdd} 190.980n {vdd} 191.020n 0 230.980n 0 231.020n {vdd})
Vd9 d9 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 45.980n {vdd} 46.020n 0 70.980n 0 71.020n {vdd} 110.980n {vdd} 111.020n 0 150.980n 0 151.020n {vdd})
Vd10 d10 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 110.980n {vdd} 111.020n 0 150.980n 0 151.020n {vdd} 190.980n {vdd} 191.020n 0 230.980n 0 231.020n {vdd})
Vd11 d11 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 45.980n {vdd} 46.020n 0 70.980n 0 71.020n {vdd})
Vd12 d12 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 110.980n {vdd} 111.020n 0 150.980n 0 151.020n {vdd} 190.980n {vdd} 191.020n 0 230.980n 0 231.020n {vdd})
Vd13 d13 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 45.980n {vdd} 46.020n 0 150.980n 0 151.020n {vdd})
Vd14 d14 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 70.980n {vdd} 71.020n 0 150.980n 0 151.020n {vdd} 190.980n {vdd} 191.020n 0 230.980n 0 231.020n {vdd})
Vd15 d15 0 pwl(0.000n 0 20.980n 0 21.020n {vdd} 45.980n {vdd} 46.020n 0 110.980n 0 111.020n {vdd} 150.980n {vdd} 151.020n 0 230.980n 0 231.020n {vdd})
X1 ref t4 req rn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 blank vdd vss retime
Cq0 q0 0 40f
Cq1 q1 0 40f
Cq2 q2 0 40f
Cq3 q3 0 40f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cq7 q7 0 20f
Cq8 q8 0 3f
Cq9 q9 0 3f
Cq10 q10 0 3f
Cq11 q11 0 3f
Cq12 q12 0 3f
Cq13 q13 0 3f
Cq14 q14 0 3f
Cq15 q15 0 3f
Cbl blank 0 3f

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(blank) i(vdd) i(vref) i(vt4) i(vreq) i(vrn) i(vd0) i(vd4) i(vd8) i(vd12)
* expected outputs q0..q15: p0 after reset, p1..p6 after each request
compose p0 values 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0
compose p1 values 1 0 1 0 0 0 0 1 1 1 1 1 1 1 1 1
compose p2 values 1 1 0 1 1 0 0 0 1 1 1 1 1 0 0 0
compose p3 values 1 1 0 0 0 0 0 1 0 0 0 1 0 0 0 1
compose p4 values 1 0 0 1 0 0 1 0 1 1 1 1 1 1 1 0
compose p5 values 0 0 1 1 0 1 0 0 0 1 0 1 0 1 0 0
compose p6 values 0 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1
* capture edges, N before and after, time of the next request (end of the held window)
compose tz values 35e-9 85e-9 125e-9 165e-9 205e-9 245e-9
compose nold values 8 8 5 8 7 6
compose nnew values 8 5 8 7 6 8
compose tnx values 81e-9 121e-9 161e-9 201e-9 241e-9 266e-9
let v = @vdd[dc]
set vd = "$&v"
let v = @vdd[dc]/2
set half = "$&v"
set errors = 0
set blf6 = 0
set amin = 1
set amax = 0
set bmin = 1
set bmax = 0
set blr = 1
set blf = 0
set bwmin = 1
set bwmax = 0
set skip = 0
foreach t4d 3.1e-9 4.8e-9
  alter @vt4[pulse] = [ 0 $vd $t4d 40e-12 40e-12 2.46e-9 5e-9 ]
  tran 5p 280n 0 20p
  * ---- reset state, and again after rn falls at 271 ns ----
  foreach win 5e-9 272.5e-9
    let w = $win + 5.5e-9
    set w2 = "$&w"
    let i = 0
    repeat 16
      set iv = "$&i"
      meas tran lx max v(q$iv) from=$win to=$w2 > /dev/null
      meas tran ln min v(q$iv) from=$win to=$w2 > /dev/null
      if ( p0[i] = 1 and ln < 0.9*$vd ) or ( p0[i] = 0 and lx > 0.1*$vd )
        echo "retime: reset at $win: q$iv wrong"
        let v = $errors + 1
        set errors = "$&v"
      end
      let i = i + 1
    end
    meas tran lx max v(blank) from=$win to=$w2 > /dev/null
    if lx > 0.1*$vd
      echo "retime: reset at $win: blank high"
      let v = $errors + 1
      set errors = "$&v"
    end
  end
  * ---- requests ----
  let n = 1
  repeat 6
    set nv = "$&n"
    let nm1 = n - 1
    set pv = "$&nm1"
    let pold = p$pv
    let pnew = p$nv
    let t0 = tz[n-1]
    let t4 = tz[n-1] + $t4d
    let fell = 0
    if nnew[n-1] < nold[n-1]
      let fell = 1
    end
    let i = 0
    repeat 16
      set iv = "$&i"
      set nd = q$iv
      * the window where the bit keeps its old value, and where it moves (or is checked steady)
      if i < 12
        let a1 = t0 - 2e-9
        let a2 = t0
        let m1 = t0
        let m2 = t0 + 5e-9
        let h1 = t0 + 6e-9
        let tr0 = t0 + 20e-12
      else
        let a1 = t0 - 2e-9
        let a2 = t4
        let m1 = t4
        let m2 = t4 + 5e-9
        let h1 = t4 + 1e-9
        let tr0 = t4 + 20e-12
      end
      if i = 8 and fell = 1
        let m2 = t0 + 0.5e-9
      end
      let h2 = tnx[n-1] + 4e-9
      set sa1 = "$&a1"
      set sa2 = "$&a2"
      set sm1 = "$&m1"
      set sm2 = "$&m2"
      set sh1 = "$&h1"
      set sh2 = "$&h2"
      * old value held before the bit may move
      meas tran lx max v($nd) from=$sa1 to=$sa2 > /dev/null
      meas tran ln min v($nd) from=$sa1 to=$sa2 > /dev/null
      if ( pold[i] = 1 and ln < 0.9*$vd ) or ( pold[i] = 0 and lx > 0.1*$vd )
        echo "retime: request $nv: $nd moved early"
        let v = $errors + 1
        set errors = "$&v"
      end
      * en1 when N fell: low from t0 + 0.5 ns to t4, then d8 from t4 on
      let e1skip = 0
      if i = 8 and fell = 1
        let e1skip = 1
        let k1 = t0 + 0.5e-9
        set sk1 = "$&k1"
        meas tran lx max v(q8) from=$sk1 to=$sa2 > /dev/null
        if lx > 0.1*$vd
          echo "retime: request $nv: en1 not low from t0 + 0.5 ns to t4"
          let v = $errors + 1
          set errors = "$&v"
        end
        if pnew[8] = 1
          let k2 = t4 + 5e-9
          set sk2 = "$&k2"
          let te = -1
          meas tran te when v(q8)=$half rise=1 from=$sa2 to=$sk2 > /dev/null
          if te < 0
            echo "retime: request $nv: en1 did not rise after t4"
            let v = $errors + 1
            set errors = "$&v"
          else
            let v = te - t4 - 20e-12
            if v > $skip
              set skip = "$&v"
            end
          end
        end
      end
      * the move: crosses 50 % once in [m1, m2] (en1 falling when N fell: by t0 + 0.5 ns)
      let tgt = pnew[i]
      if e1skip = 1
        let tgt = 0
      end
      if tgt = pold[i]
        meas tran lx max v($nd) from=$sm1 to=$sm2 > /dev/null
        meas tran ln min v($nd) from=$sm1 to=$sm2 > /dev/null
        if ( tgt = 1 and ln < 0.9*$vd ) or ( tgt = 0 and lx > 0.1*$vd )
          echo "retime: request $nv: $nd moved in [$sm1, $sm2] ($&lx, $&ln)"
          let v = $errors + 1
          set errors = "$&v"
        end
      else
        let te = -1
        if tgt = 1
          meas tran te when v($nd)=$half rise=1 from=$sm1 to=$sm2 > /dev/null
        else
          meas tran te when v($nd)=$half fall=1 from=$sm1 to=$sm2 > /dev/null
        end
        if te < 0
          echo "retime: request $nv: $nd did not move"
          let v = $errors + 1
          set errors = "$&v"
        else
          let v = te - tr0
          if i < 12
            if v < $amin
              set amin = "$&v"
            end
            if v > $amax
              set amax = "$&v"
            end
          else
            if v < $bmin
              set bmin = "$&v"
            end
            if v > $bmax
              set bmax = "$&v"
            end
          end
        end
      end
      * new value held up to 4 ns after the next request (capture once)
      meas tran lx max v($nd) from=$sh1 to=$sh2 > /dev/null
      meas tran ln min v($nd) from=$sh1 to=$sh2 > /dev/null
      if ( pnew[i] = 1 and ln < 0.9*$vd ) or ( pnew[i] = 0 and lx > 0.1*$vd )
        echo "retime: request $nv: $nd not held"
        let v = $errors + 1
        set errors = "$&v"
      end
      let i = i + 1
    end
    * blank: rises in [t0 - T, t0]; falls in [t4, t4 + 1.5 ns] (new N 8, 7) or [t0 + T/2, t0 + T/2 + 1.5 ns]
    * (new N 6, 5); low from then to 1 ns after the next request (its EN sets blank at the ref fall after it)
    let b0 = t0 - 5e-9
    let tfr = t0 + 2.5e-9
    if nnew[n-1] > 6.5
      let tfr = t4
    end
    let b2 = tfr + 1.5e-9
    let b3 = tfr + 1.7e-9
    let b4 = tnx[n-1] + 1e-9
    set s0 = "$&b0"
    set s1 = "$&t0"
    set s4 = "$&tfr"
    set s2 = "$&b2"
    set s3 = "$&b3"
    set s5 = "$&b4"
    let tb1 = -1
    let tb2 = -1
    meas tran tb1 when v(blank)=$half rise=1 from=$s0 to=$s1 > /dev/null
    meas tran tb2 when v(blank)=$half fall=1 from=$s4 to=$s2 > /dev/null
    meas tran lx max v(blank) from=$s3 to=$s5 > /dev/null
    if tb1 < 0 or tb2 < 0 or lx > 0.1*$vd
      echo "retime: request $nv: blank wrong"
      let v = $errors + 1
      set errors = "$&v"
    else
      let v = t0 + 20e-12 - tb1
      if v < $blr
        set blr = "$&v"
      end
      let v = tb2 - tfr - 20e-12
      if nnew[n-1] > 6.5
        if v > $blf
          set blf = "$&v"
        end
      else
        if v > $blf6
          set blf6 = "$&v"
        end
      end
      let v = tb2 - tb1
      if v < $bwmin
        set bwmin = "$&v"
      end
      if v > $bwmax
        set bwmax = "$&v"
      end
    end
    let n = n + 1
  end
  * input capacitance: charge drawn over one edge of each input kind, over vdd (first run)
  if $t4d < 4e-9
    meas tran c1 integ i(vref) from=99.99e-9 to=100.3e-9 > /dev/null
    meas tran c2 integ i(vt4) from=103.09e-9 to=103.4e-9 > /dev/null
    meas tran c3 integ i(vreq) from=80.97e-9 to=81.3e-9 > /dev/null
    meas tran c4 integ i(vrn) from=270.97e-9 to=271.3e-9 > /dev/null
    meas tran c5 integ i(vd0) from=20.97e-9 to=21.3e-9 > /dev/null
    meas tran c6 integ i(vd4) from=45.97e-9 to=46.3e-9 > /dev/null
    meas tran c7 integ i(vd8) from=20.97e-9 to=21.3e-9 > /dev/null
    meas tran c8 integ i(vd12) from=20.97e-9 to=21.3e-9 > /dev/null
    let v = -1e15*c1/$vd
    set cref = "$&v"
    let v = -1e15*c2/$vd
    set ct4 = "$&v"
    let v = -1e15*c3/$vd
    set creq = "$&v"
    let v = 1e15*c4/$vd
    set crn = "$&v"
    let v = -1e15*c5/$vd
    set cd0 = "$&v"
    let v = -1e15*c6/$vd
    set cd4 = "$&v"
    let v = -1e15*c7/$vd
    set cd8 = "$&v"
    let v = -1e15*c8/$vd
    set cd12 = "$&v"
  end
  meas tran iavg avg i(vdd) from=12e-9 to=270e-9 > /dev/null
  let v = -iavg*$vd*1e6
  set pw = "$&v"
  destroy all
end
let v = $amin*1e12
echo "retime_bankA_min_ps = $&v"
let v = $amax*1e12
echo "retime_bankA_max_ps = $&v"
let v = $bmin*1e12
echo "retime_bankB_min_ps = $&v"
let v = $bmax*1e12
echo "retime_bankB_max_ps = $&v"
let v = $blr*1e12
echo "retime_blank_before_t0_min_ps = $&v"
let v = $blf*1e12
echo "retime_blank_fall_after_t4_max_ps = $&v"
let v = $blf6*1e12
echo "retime_blank_fall_after_ref_fall_max_ps = $&v"
let v = $bwmin*1e9
echo "retime_blank_width_min_ns = $&v"
let v = $bwmax*1e9
echo "retime_blank_width_max_ns = $&v"
let v = $skip*1e12
echo "retime_en1_rise_after_t4_max_ps = $&v"
echo "retime_power_uw = $pw"
echo "retime_cin_ref_ff = $cref"
echo "retime_cin_t4_ff = $ct4"
echo "retime_cin_req_ff = $creq"
echo "retime_cin_rn_ff = $crn"
echo "retime_cin_band_ff = $cd0"
echo "retime_cin_sel_ff = $cd4"
echo "retime_cin_d8_ff = $cd8"
echo "retime_cin_bankb_ff = $cd12"
echo "retime_errors = $errors"
if $errors > 0
  echo "ERROR: retime errors"
  quit 1
end
if $amin < 150e-12 or $amax > 450e-12
  echo "ERROR: bank A outside 150 to 450 ps"
  quit 1
end
quit 0
.endc
.end
