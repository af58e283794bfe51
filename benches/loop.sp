Amrift loop bench: the whole transistor loop, started at (1 + start)*T, factor switch at cycle 15
* Amrift specification, "How each row is checked": rows lock_typical, switch_lock, switch_relock,
* switch_min_pulse and switch_false_lock; the project's own row loop_overshoot (design review RL-5).
* The whole loop on transistors (cells/amrift.spice) into 100 fF; the logic is stimulus (benches/lib/loopnet.inc).
*
* 1. Search, on the line alone (design review RL-6): benches/lib/mksearch.sh writes a second circuit, the line as
*    the loop holds it (benches/lib/searchnet.inc, lineload.spice) on the run's own models and cells; the deck
*    sources it, and benches/lib/search.ctl runs in one transient on it the band search for N = na and N = nb
*    at vctrl = VDD/2 and the start trials: vctrl for an N = na delay of (1 + start)*T with the na code, within
*    1 % of T (else the run fails); a start beyond the na code's reach at a rail is sought on the code that
*    reaches it (start_code), and the loop runs on that code. The second circuit is then removed.
* 2. The run (benches/lib/loopnet.inc): the codes and the start vctrl are altered into its sources
*    (benches/lib/setcodes.ctl); one operating point of the whole loop, one transient. Factor (mask ea, N = na,
*    code ca) applied on cycle 0 (edge 2) with vctrl held, released 0.5 ns later; the factor (mask eb, N = nb,
*    code cb) requested at cycle 15's tick and applied on cycle 16; run to cycle 45's edge plus 1.5 T, and on
*    to plus 3 T where cycle 45's edge has not reached fb by then, so an edge that a line at 2 T delays is
*    still timed.
* The true delay (design review RL-1): each cycle's edge is followed through the line (benches/lib/follow.ctl):
* refd's rise after the cycle's reference edge, the first t1 rise after it, each t_k after t_(k-1), up to the N
* it travels (na up to cycle 15, nb from cycle 16, whose edge leaves cell 0 after the band and sel move), then
* the first fb rise after t_N; d = fb - refd. A line at 2 T reads 100 %, not 0 %. Where a select change made fb
* rise before the edge came (fb's rise more than 0.5 ns after t_N), d = t_N - refd plus the multiplexer's delay
* fb - t_N of the cycle before, and a note says so.
* Figures: cycle_err_pct_K (|d - T| / T of cycle K's edge, K = 0 .. 45; design review DR-5); err15_pct, err45_pct;
* overshoot_pct (the largest error after the error first falls under 2 % and up to cycle 15, the last edge before
* the switch; if it never falls under 2 %, the error at cycle 15; RL-5); min_pulse_pct (shortest clk_out high
* or low time that begins after the applied switch, from the output edge of the tap-N edge (N = na) that closes
* the switching period, up to cycle 45, over the new period T/facb), with min_pulse_from_tn_ps (where the
* shortest begins, after that tap-N edge) and switch_half_pct_K (the first ten half-periods); false_lock (1 where, over
* cycles 35 to 45, vctrl moves under 5 mV while the true error of any of those cycles exceeds 2 %); dn_late (1
* if the PFD's dn is set between T/2 + 150 ps after the switch and the first t4 capture, where N rises; DR-1);
* the search's figures (band_code_a/b, band_delay_a/b_ps, start_code, start_delay_ratio, start_vctrl_v, search_edges, search_ns);
* start_cycle0_ratio (cycle 0's true delay over T, the start in the loop itself); run time (search_cpu_s,
* run_cpu_s and _wall_s, the whole bench). lock.txt: vctrl against time (model/plot_lock.py); switch.txt: the
* output, taps and retime outputs (run folder only).
* Every measure a figure uses is checked: a sentinel before it, and "Error: ..." (a failed run) if it finds
* nothing.
* Defaults: factor 4 -> 2.5. make switch-up runs 2.5 -> 1 (na=5 ea=31 nb=8 eb=136 facb=1).
.include $ROOT/cells/amrift.spice

.param start=0.3
.param na=8 ea=255 nb=5 eb=31 facb=2.5
.param T=5n csw=15
.csparam cs_vdd={vdd} cs_start={start} cs_na={na} cs_nb={nb} cs_facb={facb} cs_T={T} cs_csw={csw}

Vdd vdd 0 {vdd}
.include $ROOT/benches/lib/loopnet.inc
* the delay cell's leg table, for the search (benches/lib/search.ctl)
.include $ROOT/benches/lib/legs.inc
* KLU: several times faster than the default solver here on this many devices. bypass is not used: it let the
* whole loop's operating point settle on a wrong state, and moved vctrl by 0.8 V within 60 ns (doc/failures.md).
.options method=trap klu

.control
set noaskquit
* ---- 1. search on the line alone: the second circuit (benches/lib/mksearch.sh), sourced, searched, removed ----
shell sh $ROOT/benches/lib/mksearch.sh $ROOT $&cs_T
source search.cir
let T = cs_T
let vhalf = cs_vdd/2
set sr_na = "$&cs_na"
set sr_nb = "$&cs_nb"
set sr_mode = 0
let x = (1 + cs_start)*T
set sr_target = "$&x"
set sr_T = "$&T"
set sr_vdd = "$&cs_vdd"
set sr_tmax = 25p
set sr_cstep = 1
set sr_tol = 0.005
.include $ROOT/benches/lib/search.ctl
remcirc
shell sh $ROOT/benches/lib/cputime.sh search
if abs(const.sr_df - (1 + cs_start)*T) gt 0.01*T
  echo "Error: no vctrl gives a start delay of (1 + start)*T within 1 % of T"
end
* ---- 2. the whole loop ----
set sc_vdd = "$&cs_vdd"
.include $ROOT/benches/lib/setcodes.ctl
let x = (2 + cs_csw + 30)*T + 3*T
set tstop = "$&x"
let x = (2 + cs_csw + 30)*T + 1.5*T
set tchk = "$&x"
* only the nodes the measures and files below read are kept
save xdut.refd xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.fb vctrl clk_out xdut.cout xdut.qe1 xdut.qs8 xdut.qb0 xdut.blank xdut.dn
stop when time = $tchk
tran 10p $tstop 0 25p
* cycle 45's edge through the line by 1.5 T after its reference edge (quiet: not yet through reads 2): the run
* ends there, every figure's edges being in; else it goes on to the 3 T end, so a line at 2 T is still timed
let x = (2 + cs_csw + 30)*T
set fo_t0 = "$&x"
set fo_n = "$&cs_nb"
set fo_vh = "$&vhalf"
set fo_tend = "$tchk"
set fo_quiet = 1
.include $ROOT/benches/lib/follow.ctl
if const.fo_bad = 0
  set tstop = "$tchk"
  echo "note: cycle 45's edge came through by 1.5 T after its reference edge: the run ends there"
else
  resume
end
wrdata lock.txt v(vctrl)
* the switch's waveforms, for a look at a short half-period (the run folder only)
wrdata switch.txt v(clk_out) v(xdut.cout) v(xdut.t1) v(xdut.t2) v(xdut.t4) v(xdut.t5) v(xdut.t8) v(xdut.qe1) v(xdut.qs8) v(xdut.qb0) v(xdut.blank)
* ---- true delay of each cycle's edge (benches/lib/cycles.ctl) ----
set cy_last = 45
set cy_csw = "$&cs_csw"
set cy_na = "$&cs_na"
set cy_nb = "$&cs_nb"
set cy_T = "$&T"
set cy_vh = "$&vhalf"
set cy_tend = "$tstop"
.include $ROOT/benches/lib/cycles.ctl
* every persistent number in the const plot
set lb_plot = $curplot
setplot const
let err15 = 0
let err45 = 0
let ovs = 0
let k = 0
let kf = -1
let emax = 0
let minp = 1
let tprev = 0
let npulse = 0
let tmin = 0
let vcpp = 0
let fl = 0
let dnl = 0
setplot $lb_plot
let x = const.cy_d[0]/T
echo "start_cycle0_ratio = $&x"
let const.err15 = const.cy_err[cs_csw]
let const.err45 = const.cy_err[45]
echo "err15_pct = $&const.err15"
echo "err45_pct = $&const.err45"
* ---- RL-5: the largest error after it first falls under 2 %, up to the last cycle before the switch ----
let const.k = 0
while const.k le cs_csw
  if const.kf lt 0
    if const.cy_err[const.k] lt 2
      let const.kf = const.k
    end
  end
  if const.kf ge 0
    if const.cy_err[const.k] gt const.ovs
      let const.ovs = const.cy_err[const.k]
    end
  end
  let const.k = const.k + 1
end
if const.kf lt 0
  let const.ovs = const.err15
  echo "note: the error did not fall under 2 % by cycle $&cs_csw"
end
echo "overshoot_pct = $&const.ovs"
echo "overshoot_from_cycle = $&const.kf"
* ---- shortest output high or low time after the switch, up to cycle 45 ----
* The switch is applied on cycle csw + 1's edge (t0); the line's taps carry cell 0's delay, so the line's own t0
* is the tap-N edge (N = na, the old state's last enabled tap) of the period that ends there, which the
* architecture's switch sequence puts at t0. Half-periods are counted from the output edge that this tap makes:
* for 4 -> 2.5 the first is tap 8 to the new tap 2 (design review DR-2), and the one before it, tap 7 to tap 8,
* is the old factor's; for 2.5 -> 1 the first is tap 5 to the new tap 4 (DR-1).
let tsw = (2 + cs_csw + 1)*T
let tend = (2 + 45)*T
let x = tsw - 0.25*T
set tapn = "t$&cs_na"
let tnsw = -1
meas tran tnsw when v(xdut.$tapn)=$&vhalf rise=1 td=$&x
if tnsw lt 0
  echo "Error: no tap-$&cs_na rise at the switch"
end
let x = (tnsw - tsw)*1e12
echo "switch_tapn_after_t0_ps = $&x"
let tc = -1
meas tran tc when v(clk_out)=$&vhalf cross=1 td=$&tnsw
if tc lt 0
  echo "Error: no output edge after the switch"
end
let const.tprev = tc
let const.tmin = tc
while const.tprev lt tend
  let x = const.tprev + 1e-12
  let tc = -1
  meas tran tc when v(clk_out)=$&vhalf cross=1 td=$&x > /dev/null
  if tc lt 0
    echo "Error: the output stopped toggling after t = $&const.tprev s"
    break
  end
  if tc gt tend
    break
  end
  let const.npulse = const.npulse + 1
  * the first ten half-periods after the switch, each over the new period
  if const.npulse le 10
    let x = (tc - const.tprev)/(T/cs_facb)*100
    echo "switch_half_pct_$&const.npulse = $&x"
  end
  if tc - const.tprev lt const.minp
    let const.minp = tc - const.tprev
    let const.tmin = const.tprev
  end
  let const.tprev = tc
end
let x = const.minp/(T/cs_facb)*100
echo "min_pulse_pct = $&x"
let x = (const.tmin - tnsw)*1e12
echo "min_pulse_from_tn_ps = $&x"
echo "pulses_after_switch = $&const.npulse"
* ---- false lock: over cycles 35 to 45 vctrl moves under 5 mV while the true error of a cycle exceeds 2 % ----
let x = (2 + 35)*T
let vcmax = -1
let vcmin = -1
meas tran vcmax max v(vctrl) from=$&x to=$&tend
meas tran vcmin min v(vctrl) from=$&x to=$&tend
if vcmin lt 0
  echo "Error: no vctrl minimum over cycles 35 to 45"
end
if vcmax lt 0
  echo "Error: no vctrl maximum over cycles 35 to 45"
end
let const.vcpp = (vcmax - vcmin)*1000
echo "vctrl_pp_35_45_mv = $&const.vcpp"
let const.k = 35
let const.emax = 0
while const.k le 45
  if const.cy_err[const.k] gt const.emax
    let const.emax = const.cy_err[const.k]
  end
  let const.k = const.k + 1
end
echo "err_max_35_45_pct = $&const.emax"
if const.vcpp lt 5
  if const.emax gt 2
    let const.fl = 1
  end
end
echo "false_lock = $&const.fl"
* ---- design review DR-1 (N rises): is dn set between T/2 after the switch and the first t4 capture after it;
* when N falls, swdet's fdn forces dn up to the ref fall by design, and the check does not apply ----
if cs_nb gt cs_na
  let tt4 = -1
  meas tran tt4 when v(xdut.t4)=$&vhalf rise=1 td=$&tsw
  if tt4 lt 0
    echo "Error: no t4 rise after the switch"
  end
  let th = tsw + 0.5*T + 150e-12
  if tt4 gt th
    let dnmax = -1
    meas tran dnmax max v(xdut.dn) from=$&th to=$&tt4
    if dnmax lt -0.5
      echo "Error: no dn between T/2 after the switch and t4"
    end
    if dnmax gt vhalf
      let const.dnl = 1
    end
  end
else
  echo "note: dn_late applies where N rises (design review DR-1); here N falls"
end
echo "dn_late = $&const.dnl"
shell sh $ROOT/benches/lib/cputime.sh run
.endc
.end
