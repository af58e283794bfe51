Amrift pull-in bench: the whole transistor loop, no switch, 15 cycles from the lower region, the longest delay or beyond 2 T
* The project's own rows (design review RL-1, RL-2): the loop must pull in, on the true delay, by cycle 15.
* Parameters: n (8 or 5: N, all n taps enabled) and long, the start:
*   long = 0: 0.6 T, the lock detector's lower region (or, where the start's code does not reach it, its
*             shortest delay, vctrl within 0.15 V of VDD);
*   long = 1: the longest delay the line reaches with the start's code (vctrl at its lowest, 0 V, with the code
*             the band search found), capped at 1.9 T;
*   long = 2: 2.2 T on code 1, the slowest code that locks at N = 8 (code 0's shortest delay there is 1.026 T
*             at tt, so a loop on it never comes within 2 % of T; code 1 reaches 2.28 T at vctrl = 0 and locks
*             at ~1.25 V: the model's line tables and the search at VDD/2). Under 2 T a PFD restarted on refd (RL-3) pairs fb edge k with refd
*             k + 1 and pulls in by itself; beyond 2 T it pairs fb edge k with refd k + 2, and only the lock
*             detector's upper force keeps the loop from settling at 2 T (a harmonic lock).
* at = {n = [8, 5], long = [0, 1]} gives the four runs of the row; long = 2 at n = 8 is the fault's case.
* 1. Search, on the line alone (a second circuit, benches/lib/mksearch.sh and search.ctl): the band search for
*    N = n at vctrl = VDD/2, then the start: long = 0, vctrl for a delay of 0.6 T within 1 % of T (on a faster
*    code than the band code where that one does not reach it, benches/lib/search.ctl); long = 1, the
*    delay at vctrl = 0, or, if that is over 1.9 T (or the line stops there), vctrl for 1.9 T within 1 % of T;
*    long = 2, vctrl for 2.2 T on code 1 within 1 % of T. Else the run fails.
* 2. The run (benches/lib/loopnet.inc): factor n/2 (N = n, every tap) applied on cycle 0 with vctrl held at the
*    start, released 0.5 ns later; no switch. The transient stops 1.5 T after cycle 15's reference edge; if
*    cycle 15's edge has reached fb by then (followed through the line: a line that has pulled in), the run ends
*    there; else it goes on to cycle 15's edge plus 4 T, so a line at 2 T or slower is still timed.
* Figures: err15_pct (|d - T| / T of cycle 15's edge, d its true delay followed through the line: a line at 2 T
* reads 100 %); cycle_err_pct_K (K = 0 .. 15); d15_ratio (cycle 15's delay over T: 2 in a harmonic lock);
* start_delay_ratio (the search's), start_cycle0_ratio (cycle 0's delay in the loop); the search's figures;
* run time (search_cpu_s, run_cpu_s and _wall_s).
* Its fault: faults/lockdet_no_force.patch ties the lock detector's upper and lower outputs low; the n = 8,
* long = 2 run must then settle wrong and fail err15_pct.
.include $ROOT/cells/amrift.spice

.param n=8 long=0
.param T=5n csw=1000
.param na={n} nb={n} ea={2**n - 1} eb={2**n - 1}
.csparam cs_vdd={vdd} cs_n={n} cs_long={long} cs_T={T}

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
let target = 0.6*T
set sr_mode = 0
if cs_long gt 0.5
  let target = 1.9*T
  set sr_mode = 1
end
if cs_long gt 1.5
  let target = 2.2*T
  set sr_mode = 2
end
set sr_na = "$&cs_n"
set sr_nb = 0
set sr_target = "$&target"
set sr_T = "$&T"
set sr_vdd = "$&cs_vdd"
set sr_tmax = 25p
set sr_cstep = 1
set sr_code2 = 1
set sr_tol = 0.01
.include $ROOT/benches/lib/search.ctl
remcirc
shell sh $ROOT/benches/lib/cputime.sh search
* the start within 1 % of T of its target, except long = 1 at vctrl = 0 (the line's longest delay, under the cap)
* and long = 0 where no vctrl reaches 0.6 T: the start is then the shortest delay the start's code has
let x = abs(const.sr_df - target)
let y = 1
if cs_long gt 0.5
  if cs_long lt 1.5
    if const.sr_vf lt 1e-6
      let y = 0
    end
  end
else
  if const.sr_df gt target
    if const.sr_vf gt cs_vdd - 0.15
      let y = 0
      echo "note: the start's code reaches only $&const.sr_df s at vctrl = $&const.sr_vf V: the start is there"
    end
  end
end
if y gt 0.5
  if x gt 0.01*T
    echo "Error: no vctrl gives a start delay of $&target s within 1 % of T"
  end
end
* ---- 2. the whole loop ----
set sc_vdd = "$&cs_vdd"
.include $ROOT/benches/lib/setcodes.ctl
let x = (2 + 15)*T + 4*T
set tstop = "$&x"
let x = (2 + 15)*T + 1.5*T
set tchk = "$&x"
* only the nodes the measures and lock.txt read are kept (the line's for the true delay, vctrl)
save xdut.refd xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.fb vctrl
stop when time = $tchk
tran 10p $tstop 0 25p
* cycle 15's edge through the line by 1.5 T after its reference edge (quiet: not yet through reads 2): the run
* ends here; else on to the 4 T end
let x = (2 + 15)*T
set fo_t0 = "$&x"
set fo_n = "$&cs_n"
set fo_vh = "$&vhalf"
set fo_tend = "$tchk"
set fo_quiet = 1
.include $ROOT/benches/lib/follow.ctl
if const.fo_bad = 0
  set tend = "$tchk"
  echo "note: cycle 15's edge came through by 1.5 T after its reference edge: the run ends there"
else
  set tend = "$tstop"
  resume
end
wrdata lock.txt v(vctrl)
* ---- true delay of each cycle's edge (benches/lib/cycles.ctl) ----
set cy_last = 15
set cy_csw = 1000
set cy_na = "$&cs_n"
set cy_nb = "$&cs_n"
set cy_T = "$&T"
set cy_vh = "$&vhalf"
set cy_tend = "$tend"
.include $ROOT/benches/lib/cycles.ctl
let x = const.cy_d[0]/T
echo "start_cycle0_ratio = $&x"
let x = const.cy_d[15]/T
echo "d15_ratio = $&x"
let x = const.cy_err[15]
echo "err15_pct = $&x"
shell sh $ROOT/benches/lib/cputime.sh run
.endc
.end
