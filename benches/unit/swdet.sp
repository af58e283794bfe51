swdet unit bench: the twelve ordered changes of N, set and clear delays, glitches
* ref 200 MHz, duty 50 %. sel steps through N = 8 7 8 6 8 5 7 6 7 5 6 5 8 (each ordered pair once), one
* change every 2 periods, at 150 and 450 ps after a ref rise in turn; on even changes the new bit rises
* 60 ps before the old one falls (overlap), on odd ones 60 ps after (gap).
* Per change: the right output (fup if N rose, fdn if it fell) must rise after the new bit and fall
* after the ref fall; the other output must stay under 10 % of vdd over the whole period, and the right
* one must stay under 10 % from 200 ps after its fall up to the next change.
* Printed: worst set delay (new sel bit 50 % to output 50 %), worst clear delay (ref fall 50 % to output
* 50 %), worst glitch (mV) on an output that must stay low, input capacitance of ref and s5..s8 (charge over
* one edge / vdd), mean power, and errors (must be 0).
.include $ROOT/cells/dff.spice
.include $ROOT/cells/swdet.spice
.options method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 pulse(0 {vdd} 0 40p 40p 2.46n 5n)
Vs5 s5 0 pwl(0.000n 0 50.150n 0 50.190n {vdd} 60.390n {vdd} 60.430n 0 90.150n 0 90.190n {vdd} 100.390n {vdd} 100.430n 0 110.150n 0 110.190n {vdd} 120.390n {vdd} 120.430n 0)
Vs6 s6 0 pwl(0.000n 0 30.150n 0 30.190n {vdd} 40.390n {vdd} 40.430n 0 70.150n 0 70.190n {vdd} 80.390n {vdd} 80.430n 0 100.450n 0 100.490n {vdd} 110.210n {vdd} 110.250n 0)
Vs7 s7 0 pwl(0.000n 0 10.150n 0 10.190n {vdd} 20.390n {vdd} 20.430n 0 60.450n 0 60.490n {vdd} 70.210n {vdd} 70.250n 0 80.450n 0 80.490n {vdd} 90.210n {vdd} 90.250n 0)
Vs8 s8 0 pwl(0.000n {vdd} 10.210n {vdd} 10.250n 0 20.450n 0 20.490n {vdd} 30.210n {vdd} 30.250n 0 40.450n 0 40.490n {vdd} 50.210n {vdd} 50.250n 0 120.450n 0 120.490n {vdd})
X1 s5 s6 s7 s8 ref fup fdn vdd vss swdet
* load: lockdet's fup/fdn inputs and the top's weak NOR (estimate, 7 fF)
Cu fup 0 7f
Cd fdn 0 7f

.control
save all
tran 2p 130n 0 10p
let v = @vdd[dc]
set vd = "$&v"
let v = @vdd[dc]/2
set half = "$&v"
compose nseq values 8 7 8 6 8 5 7 6 7 5 6 5 8
let errors = 0
let setmax = 0
let clrmax = 0
let glmax = 0
* before the first change both outputs low (after the first ref fall at 2.5 ns)
meas tran g0 max v(fup) from=3e-9 to=10e-9 > /dev/null
meas tran g1 max v(fdn) from=3e-9 to=10e-9 > /dev/null
if g0 > glmax
  let glmax = g0
end
if g1 > glmax
  let glmax = g1
end
let i = 0
repeat 12
  let old = nseq[i]
  let new = nseq[i+1]
  let k = 2*i + 2
  let tref = k*5e-9
  * 50 % of the new bit's rise: 170 or 470 ps after the ref edge's start
  let ta = 170e-12
  if i % 2 = 1
    let ta = 470e-12
  end
  let tnew = tref + ta
  let tfall = tref + 2.52e-9
  let tw0 = tref
  let tw1 = tref + 5e-9
  let tq1 = tref + 10e-9
  set s0 = "$&tw0"
  set s1 = "$&tw1"
  set q1 = "$&tq1"
  if new > old
    set right = fup
    set other = fdn
  else
    set right = fdn
    set other = fup
  end
  let tr = -1
  let tf = -1
  meas tran tr when v($right)=$half rise=1 from=$s0 to=$s1 > /dev/null
  meas tran tf when v($right)=$half fall=1 from=$s0 to=$s1 > /dev/null
  meas tran gx max v($other) from=$s0 to=$s1 > /dev/null
  let gy = 0
  if tf > 0
    let tq0 = tf + 200e-12
    set q0 = "$&tq0"
    meas tran gy max v($right) from=$q0 to=$q1 > /dev/null
  end
  if tr < 0 or tf < 0
    echo "swdet: change $&old to $&new: $right missing"
    let errors = errors + 1
  else
    let ds = tr - tnew
    let dc = tf - tfall
    echo "swdet: change $&old to $&new: $right set $&ds clear $&dc"
    if ds > setmax
      let setmax = ds
    end
    if dc > clrmax
      let clrmax = dc
    end
    if tf < tfall
      echo "swdet: change $&old to $&new: $right cleared before the ref fall"
      let errors = errors + 1
    end
  end
  if gx > glmax
    let glmax = gx
  end
  if gy > glmax
    let glmax = gy
  end
  let i = i + 1
end
if glmax > 0.1*$vd
  echo "swdet: an output that must stay low went over 10 % of vdd"
  let errors = errors + 1
end
* input capacitance: charge drawn over one edge of each input, over vdd
meas tran qr integ i(vref) from=59.99e-9 to=60.3e-9 > /dev/null
meas tran q5 integ i(vs5) from=50.14e-9 to=50.45e-9 > /dev/null
meas tran q6 integ i(vs6) from=30.14e-9 to=30.45e-9 > /dev/null
meas tran q7 integ i(vs7) from=10.14e-9 to=10.45e-9 > /dev/null
meas tran q8 integ i(vs8) from=20.44e-9 to=20.75e-9 > /dev/null
let cin = -1e15*qr/$vd
echo "swdet_cin_ref_ff = $&cin"
let cin = -1e15*q5/$vd
echo "swdet_cin_s5_ff = $&cin"
let cin = -1e15*q6/$vd
echo "swdet_cin_s6_ff = $&cin"
let cin = -1e15*q7/$vd
echo "swdet_cin_s7_ff = $&cin"
let cin = -1e15*q8/$vd
echo "swdet_cin_s8_ff = $&cin"
meas tran iavg avg i(vdd) from=5e-9 to=125e-9 > /dev/null
let p_uw = -iavg*$vd*1e6
let out = setmax*1e12
echo "swdet_set_delay_max_ps = $&out"
let out = clrmax*1e12
echo "swdet_clear_delay_max_ps = $&out"
let out = glmax*1e3
echo "swdet_glitch_max_mv = $&out"
echo "swdet_power_uw = $&p_uw"
echo "swdet_errors = $&errors"
if errors > 0
  echo "ERROR: swdet errors"
  quit 1
end
quit 0
.endc
.end
