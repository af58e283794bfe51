Amrift period bench: the whole transistor loop locked at factor 4, period error, power and duty of 80 periods
* Amrift specification, "How each row is checked": rows period_error (period.pp_err_ps), power
* (period.power_mw, tt) and duty_cycle (period.duty_pct, stretch, tt); the project's own row lock_quiet
* (period.lock_err_max_pct, design review RL-13). No mismatch.
* 1. Search, on the line alone (benches/lib/mksearch.sh, search.ctl, at a 25 ps step): the band search for N = 8
*    at vctrl = VDD/2, then, if that delay is over 1 % of T from T, vctrl for an 8-stage delay of T (the lock
*    point) within 1 % of T (else the run fails).
* 2. The run (benches/lib/loopnet.inc): factor 4 (N = 8, every tap) applied on cycle 0 with vctrl held at the
*    lock point, released 0.5 ns later, no switch; the loop settles for nset = 15 cycles (its start error is
*    within 1 %: it takes that up, the restart after the capture, and the step's own wander of a start made
*    on the line alone; design review RL-13 asks at least 15), then the 80 output periods that follow cycle
*    nset's reference edge are timed.
* Output = clk_out, the output buffer into the 100 fF clock-tree root, at VDD/2.
* Figures: pp_err_ps (max - min of the 80 rise-to-rise periods); duty_pct (mean high time over mean period,
* both over those 80 periods); power_mw (mean supply current from the one supply, times VDD, from the first
* to the 81st rising edge: the whole loop, the output buffer and its 100 fF included); period_mean_ps;
* cycle_err_pct_K (K = 0 .. the last cycle in the window: the true delay, so the loop is seen locked);
* lock_err_max_pct (the largest of those from cycle nset to the window's last: every cycle whose edge is in
* the window, a quiet lock holds it under 0.3 %); the search's figures; run time.
* Step: the run's largest step is tmx = 10 ps throughout, settle cycles included (the kit notes' 200 steps a
* cycle at 800 MHz, for jitter). At 25 ps the line's delay moves by +-4 ps from edge to edge with no cause
* but the step (line alone, tt, code 9 at VDD/2: 0.9647 T +- 0.0009 at 25 ps, 0.97056 T constant to 1e-5 at
* 10 ps), and the period error carries that. ngspice keeps a transient's largest step from its tran line:
* a resume after a stop runs on at the same step, and a second tran starts again from time 0, so the
* settle cycles cannot run at a coarser step in the same circuit and timing.
.include $ROOT/cells/amrift.spice

.param T=5n csw=1000 nset=15 nper=80 tmx=10p
.param na=8 nb=8 ea=255 eb=255
.csparam cs_vdd={vdd} cs_T={T} cs_nset={nset} cs_nper={nper} cs_tmx={tmx}

Vdd vdd 0 {vdd}
.include $ROOT/benches/lib/loopnet.inc
* the delay cell's leg table, for the search (benches/lib/search.ctl)
.include $ROOT/benches/lib/legs.inc
* KLU, no bypass (see benches/loop.sp)
.options method=trap klu

.control
set noaskquit
* ---- 1. search on the line alone: the second circuit (benches/lib/mksearch.sh), sourced, searched, removed ----
shell sh $ROOT/benches/lib/mksearch.sh $ROOT $&cs_T
source search.cir
let T = cs_T
let vhalf = cs_vdd/2
set sr_na = 8
set sr_nb = 0
set sr_mode = 0
set sr_target = "$&T"
set sr_T = "$&T"
set sr_vdd = "$&cs_vdd"
set sr_tmax = 25p
set sr_cstep = 0
set sr_tol = 0.01
.include $ROOT/benches/lib/search.ctl
remcirc
shell sh $ROOT/benches/lib/cputime.sh search
if abs(const.sr_df - T) gt 0.01*T
  echo "Error: no vctrl gives an 8-stage delay of T within 1 % of T"
end
* ---- 2. the whole loop ----
set sc_vdd = "$&cs_vdd"
.include $ROOT/benches/lib/setcodes.ctl
* nper periods of T/4 after cycle nset's edge, one more period and 2 ns of margin
let tw0 = (2 + cs_nset)*T
let x = tw0 + (cs_nper + 1)*T/4 + 2e-9
set tstop = "$&x"
set tmx = "$&cs_tmx"
* only the nodes the measures below read are kept
save xdut.refd xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.fb vctrl clk_out vdd#branch
tran 5p $tstop 0 $tmx
* ---- true delay of each cycle's edge up to the window's end (benches/lib/cycles.ctl) ----
let x = floor((cs_nper + 1)/4) + cs_nset - 1
set cy_last = "$&x"
set cy_csw = 1000
set cy_na = 8
set cy_nb = 8
set cy_T = "$&T"
set cy_vh = "$&vhalf"
set cy_tend = "$tstop"
.include $ROOT/benches/lib/cycles.ctl
set pd_plot = $curplot
setplot const
let pd_k = cs_nset
let pd_emax = 0
let pd_r = vector(200)*0
let pd_f = vector(200)*0
let pd_i = 0
let pd_min = 1
let pd_max = 0
let pd_hi = 0
setplot $pd_plot
while const.pd_k le $cy_last
  if const.cy_err[const.pd_k] gt const.pd_emax
    let const.pd_emax = const.cy_err[const.pd_k]
  end
  let const.pd_k = const.pd_k + 1
end
echo "lock_err_max_pct = $&const.pd_emax"
* ---- the nper + 1 rising edges of clk_out after cycle nset's edge, and the falling edge after each ----
let x = tw0
while const.pd_i le cs_nper
  let pr = -1
  meas tran pr when v(clk_out)=$&vhalf rise=1 td=$&x > /dev/null
  if pr lt 0
    echo "Error: clk_out rising edge $&const.pd_i after cycle $&cs_nset not found"
    break
  end
  let pf = -1
  meas tran pf when v(clk_out)=$&vhalf fall=1 td=$&pr > /dev/null
  if pf lt 0
    echo "Error: clk_out falling edge after rise $&const.pd_i not found"
    break
  end
  let const.pd_r[const.pd_i] = pr
  let const.pd_f[const.pd_i] = pf
  let x = pr + 1e-12
  let const.pd_i = const.pd_i + 1
end
let const.pd_i = 0
while const.pd_i lt cs_nper
  let p = const.pd_r[const.pd_i + 1] - const.pd_r[const.pd_i]
  if p lt const.pd_min
    let const.pd_min = p
  end
  if p gt const.pd_max
    let const.pd_max = p
  end
  let const.pd_hi = const.pd_hi + const.pd_f[const.pd_i] - const.pd_r[const.pd_i]
  let const.pd_i = const.pd_i + 1
end
let tspan = const.pd_r[cs_nper] - const.pd_r[0]
let x = (const.pd_max - const.pd_min)*1e12
echo "pp_err_ps = $&x"
let x = tspan/cs_nper*1e12
echo "period_mean_ps = $&x"
let x = const.pd_hi/tspan*100
echo "duty_pct = $&x"
* ---- power: mean current from the supply over the same span, times VDD ----
let t1 = const.pd_r[0]
let t2 = const.pd_r[cs_nper]
let iav = 1
meas tran iav avg i(vdd) from=$&t1 to=$&t2
if iav gt 0
  echo "Error: no supply current over the window"
end
let x = -iav*cs_vdd*1000
echo "power_mw = $&x"
shell sh $ROOT/benches/lib/cputime.sh run
.endc
.end
