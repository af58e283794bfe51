Amrift line bench: band tuning curves, lock points, factor periods and lock-detector regions on transistors
* Amrift specification, "How each row is checked": rows factors_lock (factors_missed), band_fast
* (fastest_ps), band_slow (slowest_ps), band_overlap (overlap_pct); design review DR-8, DR-10, DR-13,
* RL-2. Transistors: the line (vcdl with lbias, cell 0, cells 1..9, both multiplexers) fed by the bias
* block, with its real loads: the combiner and output buffer into 100 fF on t1..t8, the lock detector on
* refd t2 t3 t4 t6, the pfd's input gates on refd and fb, a copy of the lock detector's D input on fb, retime's t4
* inverter, and the pump's icp diode. The reference is a rail-to-rail PWL (50 ps edges, rising at
* te0 + k*T), its duty set period by period.
* Every delay is timed by following an edge through the line: each tap's rising edge is the first one
* after the previous tap's (c0, t1, ..., t8; refd after c0, fb after t_N), so a line near 2 T reads 2 T.
* Every measure that a figure uses is checked; a missing edge ends the bench with an error.
*
* 1. Tuning (one transient): vctrl at the window's ends, lo = 0.39 VDD and hi = 0.61 VDD (the window
*    comparator's thresholds), each after a settle of sset (the bias lines settle within 1.5 ns, RL-5) and
*    held for 16 code segments (3.6 ns; 4.6 ns for codes 0..3 at lo, the slowest; 4 ns for codes 8..15 at
*    hi, the fastest, whose wavefront leaves the line idle for T - 9 tau), codes 0..15 at lo and 15..0 at
*    hi, so the code moves one step at a time. In each segment, after a guard gseg (0.4 ns: the band legs
*    switch at the cell), every rising edge that leaves a cell and reaches the next one inside the
*    segment is a stage-delay sample (any stage, any wavefront; a next edge more than 0.8 T later is not
*    the same wavefront and is not counted); the per-stage delay tau(code, level) is their mean. icp is
*    the pump diode's current over each level.
*    Figures: fastest_ps (least tau at hi over all codes), slowest_ps (greatest tau at lo),
*    overlap_pct (least shared part of adjacent codes' ranges [tau(hi), tau(lo)] over the narrower
*    range), step_max_pct (largest tau(c)/tau(c+1) - 1 over codes and levels), nonmonotonic (count of
*    adjacent codes whose delays do not fall with the code), dead_points (segments with no sample).
*    Per code tau = A/icp + B through the two levels; t_b = B at the N = 8 lock code (tb_ps); icp
*    linear in vctrl: its zero, icp_v0_fit_v (RL-2: negative when I_u has a floor I_0 > 0); ibl_ua, the
*    bias block's current into lbias. Between the ends the fit is checked where it is used, at each N's
*    predicted lock point inside the window (run 2: lock_err_first_pct, the N-stage delay timed there
*    against T; fit_check_ps, the same per stage).
* 2. Lock points: for each N, the code whose fitted N-stage delay equals T with vctrl inside the
*    window, nearest vmid (lock_code_N, lock_v_N; -1 and counted in lock_missing if none). A short
*    transient sets each N's code, vctrl and sel and times refd -> fb on a wavefront launched 3 ns
*    later (lock_err_first_pct); one secant step on the fitted slope corrects vctrl; the verifying
*    transient sets the corrected point, times refd -> fb again on the wavefront launched 7.5 ns
*    after the change (lock_d_ps_N; lock_err_pct: worst |d - T|/T), then applies each of the factor's
*    enable patterns in turn, each for a window of 0.8 ns and npd + 2 half-periods, and takes every output period t(i+2) - t(i) between the
*    edges of clk_out (both directions) over one pattern cycle (T, or 2 T for a half factor; one
*    period at factors 1 and 0.5, whose periods are all alike):
*    factor_err_pct_F (F = 40, 20, 10, 5, 35, 30, 15, 25 for factors 4, 2, 1, 0.5, 3.5, 3, 1.5,
*    2.5) is the worst |period - T/factor| / (T/factor). factors_missed counts the factors whose N
*    has no lock point in the window or whose worst period error exceeds 2 %.
*    kdl_N = N |dtau/dvctrl| at the lock point (ns/V). spacing_sys_ps: at each N's lock point,
*    max over k = 2..N of |t_k - t_(k-1) - d/N|, d = fb - refd there (T at lock; taking the measured d
*    removes the residual lock error to first order): no mismatch, so the systematic part of
*    tap_spacing (DR-8); wrap_err_ps: the same for the output interval t_N -> next t_1, which at
*    lock is t1's stage delay plus the two multiplexers' difference (taken as measured less T - d).
* 3. Longest delay (RL-2), appended to the verifying transient: code 0, vctrl = 0, sel = 8:
*    longest_stage_ps (mean stage delay of an edge followed through cells 1..8), icp_v0_ua (pump
*    diode current there), line_merged (1 if a tap stops toggling at 45 % duty, or the followed edge is
*    lost: no next tap edge, or one over 0.8 T later; longest_stage_ps is then the mean over the stages
*    it passed and longest_stage_max_ps the time to the next edge found).
* 4. Lock-detector regions (DR-13, RL-2), at reference duty 45, 50 and 55 %: the detector's sampling is
*    measured on the transistor line: its D input rd (refd through the detector's ref buffer: rise after
*    c0, high time) and its flop clocks (taps t2 t3 t4 t6, 2..6 stage delays after c0; t2d after t2),
*    at each N's lock point and at the longest delay, each duty held for two periods (N = 8: 45, 50,
*    55 %; N = 7: 55; N = 6: 55, 45; N = 5: 45; longest delay: 45, 55). rd's rise and high time
*    are fitted linear in the stage delay (ld_fit_res_ps: worst residual). From them the bits that the
*    five flops take (1 when rd is high at the clock edge, less the flop's set-up: 75 ps for a rising
*    D, 36 ps for a falling D, benches/unit/dff.sp at tt) are computed for every line delay d from
*    0.3 T up to the longest delay N*tau_max, in steps of 0.002 T, and decoded as the detector does
*    (N = 8, 7: A = q2d, B = q4, C = q6; N = 6, 5: A = q2, B = q3, C = q4; lower = A.B.C,
*    active = A.!C, upper otherwise). Printed, in units of T: ld_lo_N_D (lower below it), ld_hi_N_D
*    (upper from it), ld_pocket_N_D (the first delay above ld_hi that is not upper; 0 if upper holds
*    up to the longest delay, ld_dmax_N), ld_lo_min_t (least lower edge: above 0.5 T), ld_hi_min_t.
*    Checked on transistors (ld_check_errors, must be 0): at every held point each flop's bit must be
*    what rd's edges around its own clock edge give by the set-up rule above, and the detector's
*    outputs (upper, lower at the selected N) must equal the decode of the bits and stay put over the
*    read period. ld_model_errors counts held-point bits that the uniform-line model (taps at k stage
*    delays after c0, rd from the fit) gets wrong: where it is not 0 the printed regions are only as
*    good as the line is uniform and settled there.
* 5. DR-10: fast_x125_ps = 1.25 * fastest_ps (a line extracted 25 % slower) against 590
*    (fast_x125_margin_ps = 590 - it); slow_margin_ps = slowest_ps - 1060; slow_x125_ps; and the
*    architecture's schematic budget: fast_budget_margin_ps = 470 - fastest_ps (binding at ss),
*    slow_budget_margin_ps = slowest_ps - 1170 (binding at ff).
* 6. lbias's law and power (RL-9), on the second instance: one operating point at each of vctrl 0, 0.08,
*    0.12, 0.48, 0.50, 0.52, 0.88 and 0.92 VDD before the transients (DC: exact, and cheaper than a DC sweep,
*    which the whole deck solves by gmin stepping at every point): icp through
*    the pump's diode (i(Vim2)); I_u = icp/kicp (kicp: lbias's icp leg in the cells' leg units).
*    iu_slope_10_ua_v, iu_slope_50_ua_v, iu_slope_90_ua_v: dI_u/dvctrl at 0.1, 0.5 and 0.9 VDD (central
*    difference over +-0.02 VDD); iu_slope_end_ratio: the lesser end over the
*    middle (it does not depend on kicp); iu_0_ua, iu_50_ua: I_u at vctrl 0 and VDD/2, iu_floor_ratio their
*    ratio; lbias_power_mw: VDD times the second instance's supply current at vctrl = VDD/2 (its ibl copy
*    included, the pump's diode on its own supply not).
* 7. line_cpu_s and line_wall_s: the run's CPU and wall seconds (the bench saves only the nodes its
*    measures read).
.include $ROOT/cells/bias.spice
.include $ROOT/cells/lbias.spice
.include $ROOT/cells/dcell.spice
.include $ROOT/cells/fbmux.spice
.include $ROOT/cells/vcdl.spice
.include $ROOT/cells/dff.spice
.include $ROOT/cells/lockdet.spice
.include $ROOT/cells/combiner.spice
.include $ROOT/cells/outbuf.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
* bias block: ibl to lbias through a meter; ibc and ibw into diodes like the pump's and wincmp's
Vpd pd 0 0
Xbias pd iblm ibc ibw vdd vss bias
Vibl ibl iblm 0
XMdc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
XMdw ibw ibw vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
* the pump's icp diode (cp.spice: four fingers W 12 L 1 behind a steering replica), on its own meter
Vddp vddp 0 {vdd}
Vim vddp pdd 0
XMpd pdr icp pdd pdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
XMpdr icp vss pdr pdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.71
* lbias alone, for its law and its power: a second instance on its own supply Vddl, its ibl a copy of the
* bias block's current into the line's lbias (Fibl, through Vibl's meter), its vctrl on Vc2, its icp into
* a copy of the pump's icp diode on its own meter Vim2, as in the loop. vn2 and vp2 carry the order of the
* line's gate load (ten cells' legs, ~2 and ~1 pF) so that the replica loops work as on the line; gates draw
* no DC current, so at DC this instance draws what lbias draws in the line
Vddl vddl 0 {vdd}
Fibl ibl2 0 Vibl 1
Vc2 vc2 0 pwl(0 0.9 1 0.9)
XLb2 vc2 ibl2 vn2 vp2 icp2 vddl vss lbias
Cn2 vn2 0 2p
Cp2 vp2 0 1p
Vddp2 vddp2 0 {vdd}
Vim2 vddp2 pdd2 0
XMpd2 pdr2 icp2 pdd2 pdd2 sky130_fd_pr__pfet_01v8 L=1 W=12 nf=4
XMpdr2 icp2 vss pdr2 pdd2 sky130_fd_pr__pfet_01v8 L=0.15 W=1.71
* stimulus: every source is a PWL that the control section writes before each transient
Vc vctrl 0 pwl(0 0.9 1 0.9)
Vin in 0 pwl(0 0 1 0)
Vb0 b0 0 pwl(0 0 1 0)
Vb1 b1 0 pwl(0 0 1 0)
Vb2 b2 0 pwl(0 0 1 0)
Vb3 b3 0 pwl(0 0 1 0)
Vs5 s5 0 pwl(0 0 1 0)
Vs6 s6 0 pwl(0 0 1 0)
Vs7 s7 0 pwl(0 0 1 0)
Vs8 s8 0 pwl(0 0 1 0)
Ve1 e1 0 pwl(0 0 1 0)
Ve2 e2 0 pwl(0 0 1 0)
Ve3 e3 0 pwl(0 0 1 0)
Ve4 e4 0 pwl(0 0 1 0)
Ve5 e5 0 pwl(0 0 1 0)
Ve6 e6 0 pwl(0 0 1 0)
Ve7 e7 0 pwl(0 0 1 0)
Ve8 e8 0 pwl(0 0 1 0)
* fup presets the detector's flops to the active pattern at the start of each transient
Vfup fup 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
Vfdn fdn 0 0
X1 in vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss vcdl
Xcomb t1 t2 t3 t4 t5 t6 t7 t8 e1 e2 e3 e4 e5 e6 e7 e8 cout vdd vss combiner
Xob cout clk vdd vss outbuf
Cclk clk 0 100f
Xld refd t2 t3 t4 t6 s5 s6 s7 s8 fup fdn upper lower vdd vss lockdet
* the pfd's inputs on refd and on fb (cells/pfd.spice: each clocks a pfet W 1, an nfet W 0.84 and a keeper
* pfet W 0.42): gate pairs of those widths, source and drain on their own rail (the pfd itself only
* loads the line here; 50 devices less to solve at every step)
XMprn vss refd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMprp vdd refd vdd vdd sky130_fd_pr__pfet_01v8 W=1.42 L=0.15
XMpfn vss fb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMpfp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 W=1.42 L=0.15
* fb carries a copy of the lock detector's D input (cells/amrift.spice)
XMfn vss fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMfp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* t4: retime's t4 input inverter (cells/retime.spice)
XMrn vss t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMrp vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15

.control
* only what the measures read
save x1.c0 t1 t2 t3 t4 t5 t6 t7 t8 fb refd clk upper lower xld.rd xld.t2d xld.q2 xld.q2d xld.q3 xld.q4 xld.q6 vibl#branch vim#branch vim2#branch vddl#branch
* ================================================================ settings
let vd = @vdd[dc]
let half = vd/2
set half = "$&half"
let tper = 5e-9
let te0 = 1e-9
let tre = 50e-12
* tuning: levels, code segment, guard after a code change, settle after a vctrl step
let nlev = 2
* a code segment: dsl for codes 0..3 at lo (the slowest: two wavefronts in the line), dfast for codes 8..15
* at hi (the fastest: a wavefront leaves the line idle for T - 9 tau, so a sample needs a window longer
* than T - 6 tau, 3.2 ns at tau = 0.3 ns), dseg for the others; the guard gseg after a code change (the
* band legs switch at the cell, within one stage)
let dseg = 3.6e-9
let dsl = 4.2e-9
let dfast = 4e-9
let gseg = 0.4e-9
let sset = 2e-9
* verifying run: a change comes half a period before a reference edge; the wavefront timed is the next
* edge's. Lock timing run: a change comes lead2 before the edge whose wavefront is timed.
let lead = 2.5e-9
let lead2 = 3.2e-9
* flop set-up (benches/unit/dff.sp, tt): D rising, D falling
let su_r = 75e-12
let su_f = 36e-12
set taps = ( x1.c0 t1 t2 t3 t4 t5 t6 t7 t8 )
set srcs = ( vc vb0 vb1 vb2 vb3 vs5 vs6 vs7 vs8 ve1 ve2 ve3 ve4 ve5 ve6 ve7 ve8 )
* the detector's flop clocks and bits: q2 q2d q3 q4 q6
set fck = ( t2 xld.t2d t3 t4 t6 )
set fq = ( xld.q2 xld.q2d xld.q3 xld.q4 xld.q6 )
* ---------------------------------------------------------------- lbias's law and power (part 6)
* lbias's icp leg in the cells' leg units: k = icp/I_u (lbias's own table; the slope ratio does not use it)
let kicp = 7
* vctrl levels of the second instance (shares of VDD): one operating point each (the line's own sources at
* their first values), before the transients
let lbf = vector(8)
let lbf[0] = 0
let lbf[1] = 0.08
let lbf[2] = 0.12
let lbf[3] = 0.48
let lbf[4] = 0.5
let lbf[5] = 0.52
let lbf[6] = 0.88
let lbf[7] = 0.92
let lbi = vector(8)
let lbres = vector(7)
let k = 0
while k < 8
  let x = lbf[k]*vd
  alter @vc2[pwl] = [ 0 $&x 1 $&x ]
  op
  let icpa = i(vim2)
  if icpa <= 0
    echo "ERROR: no icp through the pump's diode from lbias alone at vctrl $&x V"
    quit 1
  end
  let lbi[k] = icpa/kicp
  if k = 4
    let lbres[6] = -vd*i(vddl)
  end
  destroy all
  let k = k + 1
end
let lbres[0] = (lbi[2] - lbi[1])/(0.04*vd)
let lbres[1] = (lbi[5] - lbi[3])/(0.04*vd)
let lbres[2] = (lbi[7] - lbi[6])/(0.04*vd)
let x = lbres[0]
if lbres[2] < x
  let x = lbres[2]
end
let lbres[3] = x/lbres[1]
let lbres[4] = lbi[0]
let lbres[5] = lbi[4]
alter @vc2[pwl] = [ 0 $half 1 $half ]
* ---------------------------------------------------------------- vectors kept over every run
let lev = 0*vector(nlev)
let sst = 0*vector(64)
let sen = 0*vector(64)
let scode = 0*vector(64)
let slev = 0*vector(64)
let tau = 0*vector(64)
let nsm = 0*vector(64)
let tt = 0*vector(64)
let icpl = 0*vector(nlev)
let fita = 0*vector(16)
let fitb = 0*vector(16)
let nn = 0*vector(4)
let lockc = 0*vector(4)
let lockv = 0*vector(4)
let lockd1 = 0*vector(4)
let lockd2 = 0*vector(4)
let slope = 0*vector(4)
let spc = 0*vector(4)
let wrp = 0*vector(4)
let taun = 0*vector(4)
let vj = 0*vector(4)
let inwin = 0*vector(4)
let segq = 0*vector(4)
let ferr = 0*vector(8)
let fnn = 0*vector(8)
let ffac = 0*vector(8)
let fmask = 0*vector(8)
let fw = 0*vector(8)
let fm = 0*vector(8)
let ct = 0*vector(80)
let scv = 0*vector(80)
let scd = 0*vector(80)
let snn = 0*vector(80)
let smk = 0*vector(80)
let du = 0*vector(400)
* held points of the detector check: reference edge of the read period, N of the segment, duty,
* stage delay, rd rise after c0, rd high time, t2 -> t2d, the five bits, upper, lower
let pbq = 0*vector(16)
let pn = 0*vector(16)
let pdu = 0*vector(16)
let ptau = 0*vector(16)
let prr = 0*vector(16)
let phh = 0*vector(16)
let pd2 = 0*vector(16)
let pbit = 0*vector(80)
let pup = 0*vector(16)
let plo = 0*vector(16)
let nh = 0
let res = 0*vector(16)
let nn[0] = 8
let nn[1] = 7
let nn[2] = 6
let nn[3] = 5
* factors (x10) in the order 4 2 1 0.5 3.5 3 1.5 2.5; their N, enable masks (bit k-1 = tap k), and
* periods each is held in the verifying run
let ffac[0] = 40
let ffac[1] = 20
let ffac[2] = 10
let ffac[3] = 5
let ffac[4] = 35
let ffac[5] = 30
let ffac[6] = 15
let ffac[7] = 25
let fnn[0] = 8
let fnn[1] = 8
let fnn[2] = 8
let fnn[3] = 8
let fnn[4] = 7
let fnn[5] = 6
let fnn[6] = 6
let fnn[7] = 5
let fmask[0] = 255
let fmask[1] = 170
let fmask[2] = 136
let fmask[3] = 128
let fmask[4] = 127
let fmask[5] = 63
let fmask[6] = 42
let fmask[7] = 31
* a pattern's window: 0.5 ns for the enables, then up to half a period to the first output edge r0 and
* npd + 1 more half-periods (npd periods over one pattern cycle, see run 3), 1 % for the residual lock
* error, 0.3 ns margin; its measure checks that it stays inside
let f = 0
while f < 8
  let fac = ffac[f]/10
  let npd = 2*fac
  if fac - floor(fac) > 0.25
    let npd = 4*fac
  end
  if fac < 1.25
    let npd = 1
  end
  let fw[f] = 0.8e-9 + (npd + 2)*tper/fac/2*1.01
  let f = f + 1
end
let k = 0
while k < nlev
  let lev[k] = (0.39 + 0.22*k/(nlev - 1))*vd
  let k = k + 1
end
* level starts (lst) and ends (lnd)
let lst = 0*vector(nlev)
let lnd = 0*vector(nlev)
let nv = 0
let ntv = 0

foreach run 1 2 3
  * ============================================================ schedule of this run
  let ncv = 0
  let k = 0
  while k < 400
    let du[k] = 50
    let k = k + 1
  end
  if $run = 1
    * ---- 1. tuning: level l from lst[l], code segments from lst[l] + sset, snake order ----
    let l = 0
    let t0 = 0
    while l < nlev
      let i = 0
      let lst[l] = t0
      if l > 0
        let t0 = t0 + sset
      end
      while i < 16
        let m = l*16 + i
        let c = i
        if l - 2*floor(l/2) > 0.5
          let c = 15 - i
        end
        let sst[m] = t0
        let sen[m] = t0 + dseg
        if c < 3.5 and l = 0
          let sen[m] = t0 + dsl
        end
        if c > 7.5 and l = nlev - 1
          let sen[m] = t0 + dfast
        end
        let t0 = sen[m]
        let scode[m] = c
        let slev[m] = l
        let ct[ncv] = sst[m]
        if i = 0
          let ct[ncv] = lst[l]
        end
        let scv[ncv] = lev[l]
        let scd[ncv] = c
        let snn[ncv] = 8
        let smk[ncv] = 0
        let ncv = ncv + 1
        let i = i + 1
      end
      let lnd[l] = t0
      let l = l + 1
    end
    * a period and a ns more, so that every tap has a rising edge after the last segment's start
    let tend = t0 + tper + 1e-9
  end
  if $run = 2
    * ---- 2. lock timing: each N's code, vctrl and sel from lead2 before edge q = 2i (the first from ----
    * ---- the operating point), whose wavefront is timed (the bias lines settle within 1.5 ns, RL-5) ----
    let i = 0
    while i < nv
      let j = vj[i]
      let q = 2*i
      let segq[i] = q
      let ct[ncv] = te0 + q*tper - lead2
      if i = 0
        let ct[ncv] = 0
      end
      let scv[ncv] = lockv[j]
      let scd[ncv] = lockc[j]
      let snn[ncv] = nn[j]
      let smk[ncv] = 0
      let ncv = ncv + 1
      let i = i + 1
    end
    let tend = te0 + (2*nv - 2)*tper + 7.5e-9
  end
  if $run = 3
    * ---- 3. verifying run: per N, the corrected vctrl; the wavefront of the edge one period after the ----
    * ---- change timed, each factor's pattern for its window fw; duty blocks of two periods for the ----
    * ---- detector; then the longest delay ----
    let q = 1
    let i = 0
    while i < nv
      let j = vj[i]
      let segq[i] = q
      let ct[ncv] = te0 + q*tper - lead
      if i = 0
        let ct[ncv] = 0
      end
      let scv[ncv] = lockv[j]
      let scd[ncv] = lockc[j]
      let snn[ncv] = nn[j]
      let smk[ncv] = 0
      let ncv = ncv + 1
      * the first pattern from one period after the change; each pattern for its window fw (ns)
      let tf = te0 + (q + 1)*tper - lead
      let f = 0
      while f < 8
        if fnn[f] = nn[j]
          let fm[f] = tf
          let ct[ncv] = fm[f]
          let scv[ncv] = lockv[j]
          let scd[ncv] = lockc[j]
          let snn[ncv] = nn[j]
          let smk[ncv] = fmask[f]
          let ncv = ncv + 1
          let tf = tf + fw[f]
        end
        let f = f + 1
      end
      * the segment in whole periods: the next change comes lead before a reference edge
      let off = -floor(q + 1e-6 - (tf + lead - te0)/tper)
      * duty blocks of two periods from period 1 (period 0, the timed one, at 50 %); the bits read in
      * the second were taken in the first: N = 8: 45, 50, 55; 7: 55; 6: 55, 45; 5: 45
      let nb = 1
      let b0 = 55
      let b1 = 50
      let b2 = 50
      if nn[j] = 8
        let nb = 3
        let b0 = 45
        let b1 = 50
        let b2 = 55
      end
      if nn[j] = 6
        let nb = 2
        let b1 = 45
      end
      if nn[j] = 5
        let b0 = 45
      end
      let bk = 0
      while bk < nb
        let dv = b0
        if bk = 1
          let dv = b1
        end
        if bk = 2
          let dv = b2
        end
        let du[q + 1 + 2*bk] = dv
        let du[q + 2 + 2*bk] = dv
        let pbq[nh] = q + 2 + 2*bk
        let pn[nh] = nn[j]
        let pdu[nh] = dv
        let nh = nh + 1
        let bk = bk + 1
      end
      let q = q + off
      let i = i + 1
    end
    * longest delay: code 0, vctrl 0, sel 8, enables low; two periods to settle, then 45 and 55 % in
    * blocks of two periods
    let qx = q
    let ct[ncv] = te0 + q*tper - lead
    if ncv = 0
      let ct[ncv] = 0
    end
    let scv[ncv] = 0
    let scd[ncv] = 0
    let snn[ncv] = 8
    let smk[ncv] = 0
    let ncv = ncv + 1
    let bk = 0
    while bk < 2
      let dv = 45 + 10*bk
      let du[q + 2 + 2*bk] = dv
      let du[q + 3 + 2*bk] = dv
      let pbq[nh] = q + 3 + 2*bk
      let pn[nh] = 0
      let pdu[nh] = dv
      let nh = nh + 1
      let bk = bk + 1
    end
    let tend = te0 + (q + 6)*tper + 2e-9
  end
  let runit = 1
  if $run = 2 and nv = 0
    let runit = 0
  end
  if runit > 0.5
  * ============================================================ sources
  let nref = floor((tend - te0)/tper) + 1
  let pw = 0*vector(8*nref + 2)
  let pw[0] = 0
  let pw[1] = 0
  let k = 0
  while k < nref
    let te = te0 + k*tper
    let pw[8*k + 2] = te - tre/2
    let pw[8*k + 3] = 0
    let pw[8*k + 4] = te + tre/2
    let pw[8*k + 5] = vd
    let pw[8*k + 6] = te + du[k]*0.01*tper - tre/2
    let pw[8*k + 7] = vd
    let pw[8*k + 8] = te + du[k]*0.01*tper + tre/2
    let pw[8*k + 9] = 0
    let k = k + 1
  end
  alter @vin[pwl] = pw
  let k = 1
  while k < 18
    set sn = $srcs[$&k]
    let pw = 0*vector(4*ncv)
    let i = 0
    while i < ncv
      let val = 0
      if k = 1
        let val = scv[i]
      end
      if k > 1 and k < 6
        let c = scd[i]
        let val = vd*(floor(c/2^(k - 2)) - 2*floor(c/2^(k - 1)))
      end
      if k > 5 and k < 10
        if snn[i] = k - 1
          let val = vd
        end
      end
      if k > 9
        let c = smk[i]
        let val = vd*(floor(c/2^(k - 10)) - 2*floor(c/2^(k - 9)))
      end
      let pw[4*i] = ct[i] + tre/2
      if i = 0
        let pw[4*i] = 0
      end
      let pw[4*i + 1] = val
      let pw[4*i + 2] = ct[i] + 2*tre
      if i < ncv - 1
        let pw[4*i + 2] = ct[i + 1] - tre/2
      end
      let pw[4*i + 3] = val
      let i = i + 1
    end
    alter @{$sn}[pwl] = pw
    let k = k + 1
  end
  * ============================================================ transient
  tran 25p $&tend
  let ib = -1
  meas tran ib avg i(vibl) from=0 to=1e-9 > /dev/null
  if ib < 5e-6
    echo "line: the bias block gives ibl = $&ib A, not 10 uA"
  end
  if $run = 1
    let res[15] = ib
  end
  if $run = 1
    * ---- stage-delay samples in each segment ----
    let m = 0
    while m < 16*nlev
      let ws = sst[m] + gseg
      let we = sen[m]
      let sum = 0
      let cnt = 0
      let kk = 1
      while kk < 9
        let kb = kk + 1
        set na = $taps[$&kk]
        set nb = $taps[$&kb]
        let ta = -1
        meas tran ta when v($na)=$half rise=1 from=$&ws > /dev/null
        if ta < 0
          echo "ERROR: no rising edge on $na after $&ws s (tuning)"
          quit 1
        end
        if ta < we
          let tb = -1
          meas tran tb when v($nb)=$half rise=1 from=$&ta > /dev/null
          if tb < 0
            echo "ERROR: no rising edge on $nb after $&ta s (tuning)"
            quit 1
          end
          if tb < we
            if tb - ta > 0.8*tper
              echo "line: $na -> $nb from $&ta s took $&tb s: not one wavefront (pulses merged)"
            else
              let sum = sum + tb - ta
              let cnt = cnt + 1
            end
          end
        end
        let kk = kk + 1
      end
      let nsm[m] = cnt
      let tau[m] = -1
      if cnt > 0
        let tau[m] = sum/cnt
      end
      let m = m + 1
    end
    let l = 0
    while l < nlev
      let a = lst[l] + sset
      let b = lnd[l]
      let icpa = -1
      meas tran icpa avg i(vim) from=$&a to=$&b > /dev/null
      let icpl[l] = icpa
      let l = l + 1
    end
  end
  if $run = 2
    * ---- refd -> fb of each timed wavefront, the edge followed through the line ----
    let i = 0
    while i < nv
      let j = vj[i]
      let n = nn[j]
      let te = te0 + segq[i]*tper
      let tprev = -1
      meas tran tprev when v(x1.c0)=$half rise=1 from=$&te > /dev/null
      let trefd = -1
      meas tran trefd when v(refd)=$half rise=1 from=$&tprev > /dev/null
      let kk = 2
      while kk < n + 2
        set nb = $taps[$&kk]
        let tx = -1
        meas tran tx when v($nb)=$half rise=1 from=$&tprev > /dev/null
        if tx < 0
          echo "ERROR: no edge on $nb (lock timing, N = $&n)"
          quit 1
        end
        let tprev = tx
        let kk = kk + 1
      end
      let tfb = -1
      meas tran tfb when v(fb)=$half rise=1 from=$&tprev > /dev/null
      if trefd < 0 or tfb < 0
        echo "ERROR: no refd or fb edge (lock timing, N = $&n)"
        quit 1
      end
      let lockd1[j] = tfb - trefd
      let i = i + 1
    end
  end
  if $run = 3
    * ---- each N: the timed wavefront, tap spacing, the factors' output periods ----
    let i = 0
    while i < nv
      let j = vj[i]
      let n = nn[j]
      let te = te0 + (segq[i] + 1)*tper
      let tk = 0*vector(9)
      let tprev = -1
      meas tran tprev when v(x1.c0)=$half rise=1 from=$&te > /dev/null
      if tprev < 0
        echo "ERROR: no c0 edge (verifying run, N = $&n)"
        quit 1
      end
      let tk[0] = tprev
      let trefd = -1
      meas tran trefd when v(refd)=$half rise=1 from=$&tprev > /dev/null
      let kk = 2
      while kk < 10
        set nb = $taps[$&kk]
        let tx = -1
        meas tran tx when v($nb)=$half rise=1 from=$&tprev > /dev/null
        if tx < 0
          echo "ERROR: no edge on $nb (verifying run, N = $&n)"
          quit 1
        end
        let tk[kk - 1] = tx
        let tprev = tx
        let kk = kk + 1
      end
      let tn = tk[n]
      let tfb = -1
      meas tran tfb when v(fb)=$half rise=1 from=$&tn > /dev/null
      let tw = -1
      meas tran tw when v(t1)=$half rise=1 from=$&tn > /dev/null
      if trefd < 0 or tfb < 0 or tw < 0
        echo "ERROR: no refd, fb or next t1 edge (verifying run, N = $&n)"
        quit 1
      end
      let lockd2[j] = tfb - trefd
      let taun[j] = (tk[8] - tk[0])/8
      let e = 0
      let kk = 2
      while kk < n + 1
        let x = abs(tk[kk] - tk[kk - 1] - lockd2[j]/n)
        if x > e
          let e = x
        end
        let kk = kk + 1
      end
      let spc[j] = e
      let wrp[j] = abs(tw - tn - (tper - lockd2[j]) - tper/n)
      set row = "  stage count $&n: fb - refd, then each stage delay t_k - t_(k-1), k from 1 to 8 (ps):"
      let x = (tfb - trefd)*1e12
      set row = "$row $&x :"
      let kk = 1
      while kk < 9
        let x = (tk[kk] - tk[kk - 1])*1e12
        set row = "$row $&x"
        let kk = kk + 1
      end
      echo "$row"
      * factor periods: the output's edges (both directions) from the first after the mask change
      * + 0.5 ns; every period t(i+2) - t(i) over one pattern cycle (T, or 2 T for a half factor)
      let f = 0
      while f < 8
        if fnn[f] = n
          let fac = ffac[f]/10
          let pt = tper/fac
          * periods to take: every one over a pattern cycle (both edge directions); at factor 1 and 0.5
          * one toggling tap pair or tap makes them all equal, so one is taken
          let npd = 2*fac
          if fac - floor(fac) > 0.25
            let npd = 4*fac
          end
          if fac < 1.25
            let npd = 1
          end
          let a = fm[f] + 0.5e-9
          let r0 = -1
          meas tran r0 when v(clk)=$half cross=1 from=$&a > /dev/null
          if r0 < 0
            echo "ERROR: no output edge for factor $&fac"
            quit 1
          end
          let a = r0 + 1e-12
          let r1 = -1
          meas tran r1 when v(clk)=$half cross=1 from=$&a > /dev/null
          if r1 < 0
            echo "ERROR: output edge missing for factor $&fac"
            quit 1
          end
          let e = 0
          let ip = 0
          while ip < npd
            let a = r1 + 1e-12
            let r2 = -1
            meas tran r2 when v(clk)=$half cross=1 from=$&a > /dev/null
            if r2 < 0
              echo "ERROR: output edge missing for factor $&fac"
              quit 1
            end
            let x = abs(r2 - r0 - pt)/pt
            if x > e
              let e = x
            end
            let r0 = r1
            let r1 = r2
            let ip = ip + 1
          end
          let r0 = r1
          let ferr[f] = e
          if r0 > fm[f] + fw[f]
            echo "line: factor $&fac: its periods ran past its own window (r0 = $&r0 s)"
            let ferr[f] = 1
          end
        end
        let f = f + 1
      end
      let i = i + 1
    end
    * ---- the longest delay: taps must toggle at 45 % duty; one wavefront followed ----
    let a = te0 + (qx + 2)*tper
    let b = te0 + (qx + 4)*tper
    let merged = 0
    let kk = 1
    while kk < 10
      set nb = $taps[$&kk]
      meas tran vmx max v($nb) from=$&a to=$&b > /dev/null
      meas tran vmn min v($nb) from=$&a to=$&b > /dev/null
      if vmx < 0.8*vd or vmn > 0.2*vd
        let merged = 1
      end
      let kk = kk + 1
    end
    let res[10] = merged
    let res[11] = -1
    let res[12] = 0
    if merged < 0.5
      let te = te0 + (qx + 1)*tper
      let tprev = -1
      meas tran tprev when v(x1.c0)=$half rise=1 from=$&te > /dev/null
      if tprev < 0
        echo "ERROR: no c0 edge (longest delay)"
        quit 1
      end
      let t0x = tprev
      let smax = 0
      let nst = 0
      let kk = 2
      while kk < 10
        set nb = $taps[$&kk]
        let tx = -1
        meas tran tx when v($nb)=$half rise=1 from=$&tprev > /dev/null
        * an edge that does not come, or comes over 0.8 T after the previous tap's, was lost in the line
        if tx < 0 or tx - tprev > 0.8*tper
          let merged = 1
          let x = (tx - tprev)*1e12
          echo "line: longest delay: the edge followed from c0 was lost before $nb (next edge after $&x ps; -1: none)"
          if tx > 0
            let smax = tx - tprev
          end
          let kk = 10
        else
          if tx - tprev > smax
            let smax = tx - tprev
          end
          let nst = nst + 1
          let tprev = tx
          let kk = kk + 1
        end
      end
      let res[10] = merged
      if nst > 0
        let res[11] = (tprev - t0x)/nst
      end
      let res[12] = smax
    end
    let a = te0 + (qx + 3)*tper
    let b = te0 + (qx + 6)*tper
    let icpa = -1
    meas tran icpa avg i(vim) from=$&a to=$&b > /dev/null
    let res[13] = icpa
    * ---- held points: rd edges, t2 -> t2d, the five bits and the outputs in the read period ----
    let nck = 0
    let h = 0
    while h < nh
      let eb = te0 + pbq[h]*tper
      let skip = 0
      if pn[h] = 0 and merged > 0.5
        let skip = 1
      end
      if skip < 0.5
        let tc = -1
        meas tran tc when v(x1.c0)=$half rise=1 from=$&eb > /dev/null
        let tr1 = -1
        meas tran tr1 when v(xld.rd)=$half rise=1 from=$&tc > /dev/null
        let tr2 = -1
        meas tran tr2 when v(xld.rd)=$half fall=1 from=$&tr1 > /dev/null
        let tx2 = -1
        meas tran tx2 when v(t2)=$half rise=1 from=$&tc > /dev/null
        let tx2d = -1
        meas tran tx2d when v(xld.t2d)=$half rise=1 from=$&tx2 > /dev/null
        if tc < 0 or tr1 < 0 or tr2 < 0 or tx2 < 0 or tx2d < 0
          echo "ERROR: detector timing edge missing (held point $&h)"
          quit 1
        end
        let ptau[h] = res[11]
        if pn[h] > 0
          let ptau[h] = taun[8 - pn[h]]
        end
        let prr[h] = tr1 - tc
        let phh[h] = tr2 - tr1
        let pd2[h] = tx2d - tx2
        * each bit just before its flop's first clock edge in the read period; the outputs there too
        let ok = 1
        let kk = 1
        while kk < 6
          set nc = $fck[$&kk]
          set nq = $fq[$&kk]
          let tcl = -1
          meas tran tcl when v($nc)=$half rise=1 from=$&eb > /dev/null
          if tcl < 0
            echo "ERROR: no clock edge on $nc (held point $&h)"
            quit 1
          end
          let tcl = tcl - 50e-12
          meas tran qv find v($nq) at=$&tcl > /dev/null
          meas tran uv find v(upper) at=$&tcl > /dev/null
          meas tran lv find v(lower) at=$&tcl > /dev/null
          let bq = 0
          if qv > $half
            let bq = 1
          end
          let bu = 0
          if uv > $half
            let bu = 1
          end
          let bl = 0
          if lv > $half
            let bl = 1
          end
          let pbit[5*h + kk - 1] = bq
          * the bit the flop should have taken at its previous clock edge, from rd's edges around it
          let a = tcl + 50e-12 - 1.3*tper
          let tpv = -1
          meas tran tpv when v($nc)=$half rise=1 from=$&a > /dev/null
          let a = tpv - tper
          let rr = -1
          meas tran rr when v(xld.rd)=$half rise=1 from=$&a > /dev/null
          let rf = -1
          meas tran rf when v(xld.rd)=$half fall=1 from=$&rr > /dev/null
          if tpv < 0 or rr < 0 or rf < 0 or tpv > tcl - 0.5e-9 or rr > tpv
            echo "ERROR: no clock or rd edge around the sample (held point $&h, $nc)"
            quit 1
          end
          let bx = 0
          if tpv - rr > su_r and tpv < rf + su_f
            let bx = 1
          end
          if abs(bx - bq) > 0.5
            let nck = nck + 1
            echo "line: detector check: held point $&h, $nc: rd sampled $&bx by its edges, flop took $&bq"
          end
          if kk = 1
            let pup[h] = bu
            let plo[h] = bl
          else
            if abs(bu - pup[h]) + abs(bl - plo[h]) > 0.5
              let ok = 0
            end
          end
          let kk = kk + 1
        end
        if ok < 0.5
          echo "line: detector outputs moved within the read period (held point $&h)"
          let pup[h] = -1
        end
      else
        let pup[h] = -2
      end
      let h = h + 1
    end
    let res[14] = nck
  end
  destroy all
  end
  * ============================================================ analysis between runs
  if $run = 1
    let m = 0
    while m < 16*nlev
      let ix = slev[m]*16 + scode[m]
      let tt[ix] = tau[m]
      let m = m + 1
    end
    echo "tuning (ps): code, tau at each level"
    set row = "  vctrl (V):"
    let l = 0
    while l < nlev
      let x = lev[l]
      set row = "$row $&x"
      let l = l + 1
    end
    echo "$row"
    let c = 0
    while c < 16
      set row = "  code $&c:"
      let l = 0
      while l < nlev
        let x = tt[l*16 + c]*1e12
        set row = "$row $&x"
        let l = l + 1
      end
      echo "$row"
      let c = c + 1
    end
    * fastest at hi, slowest at lo, steps, monotonic, overlap
    let lhi = nlev - 1
    let fast = 1
    let slow = 0
    let stepmax = 0
    let nonmono = 0
    let ovmin = 1000
    let dead = 0
    let c = 0
    while c < 16
      let l = 0
      while l < nlev
        if tt[l*16 + c] < 0
          let dead = dead + 1
        end
        let l = l + 1
      end
      let x = tt[lhi*16 + c]
      if x > 0 and x < fast
        let fast = x
      end
      let x = tt[c]
      if x > slow
        let slow = x
      end
      if c < 15
        let l = 0
        while l < nlev
          let x1 = tt[l*16 + c]
          let x2 = tt[l*16 + c + 1]
          if x1 > 0 and x2 > 0
            let s = x1/x2 - 1
            if s > stepmax
              let stepmax = s
            end
            if s < 0
              let nonmono = nonmono + 1
            end
          end
          let l = l + 1
        end
        let hi1 = tt[c]
        let lo1 = tt[lhi*16 + c]
        let hi2 = tt[c + 1]
        let lo2 = tt[lhi*16 + c + 1]
        if hi1 > 0 and lo1 > 0 and hi2 > 0 and lo2 > 0
          let top = hi1
          if hi2 < hi1
            let top = hi2
          end
          let bot = lo1
          if lo2 > lo1
            let bot = lo2
          end
          let span = hi1 - lo1
          if hi2 - lo2 < span
            let span = hi2 - lo2
          end
          let ov = (top - bot)/span*100
          if ov < ovmin
            let ovmin = ov
          end
        end
      end
      let c = c + 1
    end
    if fast > 0.9 or slow < 1e-12
      echo "ERROR: no tuning point measured"
      quit 1
    end
    * icp = gi*vctrl + hi0 (least squares over the levels)
    let vm = 0
    let im = 0
    let l = 0
    while l < nlev
      let vm = vm + lev[l]/nlev
      let im = im + icpl[l]/nlev
      let l = l + 1
    end
    let sxy = 0
    let sxx = 0
    let l = 0
    while l < nlev
      let sxy = sxy + (lev[l] - vm)*(icpl[l] - im)
      let sxx = sxx + (lev[l] - vm)^2
      let l = l + 1
    end
    let gi = sxy/sxx
    let hi0 = im - gi*vm
    * per code: tau = A/icp + B (least squares over the levels)
    let xm = 0
    let l = 0
    while l < nlev
      let xm = xm + 1/icpl[l]/nlev
      let l = l + 1
    end
    let fitres = 0
    let c = 0
    while c < 16
      let ym = 0
      let ok = 1
      let l = 0
      while l < nlev
        let ym = ym + tt[l*16 + c]/nlev
        if tt[l*16 + c] < 0
          let ok = 0
        end
        let l = l + 1
      end
      let sxy = 0
      let sxx = 0
      let l = 0
      while l < nlev
        let sxy = sxy + (1/icpl[l] - xm)*(tt[l*16 + c] - ym)
        let sxx = sxx + (1/icpl[l] - xm)^2
        let l = l + 1
      end
      let fita[c] = sxy/sxx
      let fitb[c] = ym - fita[c]*xm
      if ok < 0.5
        let fita[c] = 0
        let fitb[c] = 1
      else
        let l = 0
        while l < nlev
          let r = abs(tt[l*16 + c] - fita[c]/icpl[l] - fitb[c])
          if r > fitres
            let fitres = r
          end
          let l = l + 1
        end
      end
      let c = c + 1
    end
    * lock codes: the fitted N-stage delay equals T inside the window; nearest vmid
    let lmiss = 0
    let j = 0
    while j < 4
      let n = nn[j]
      let lockc[j] = -1
      let best = 1
      let c = 0
      while c < 16
        let tn = tper/n
        if fita[c] > 0 and tn > fitb[c]
          let ic = fita[c]/(tn - fitb[c])
          let v = (ic - hi0)/gi
          if v >= lev[0] and v <= lev[lhi]
            if abs(v - 0.5*vd) < best
              let best = abs(v - 0.5*vd)
              let lockc[j] = c
              let lockv[j] = v
              let slope[j] = -n*fita[c]*gi/ic^2
            end
          end
        end
        let c = c + 1
      end
      if lockc[j] < 0
        let lmiss = lmiss + 1
      else
        let vj[nv] = j
        let nv = nv + 1
        let inwin[j] = 1
      end
      let j = j + 1
    end
    let res[0] = fast
    let res[1] = slow
    let res[2] = stepmax
    let res[3] = ovmin
    let res[4] = nonmono
    let res[5] = dead
    let res[6] = fitres
    let res[7] = lmiss
    let res[8] = -hi0/gi
    if nv = 0
      echo "line: no N has a lock point inside the window"
    end
  end
  if $run = 2
    * one secant step on the fitted slope (d(N*tau)/dvctrl)
    let i = 0
    while i < nv
      let j = vj[i]
      let v = lockv[j] + (tper - lockd1[j])/slope[j]
      if v < lev[0] or v > lev[nlev - 1]
        let n = nn[j]
        echo "line: N = $&n: the corrected vctrl $&v V leaves the window"
        let inwin[j] = 0
      end
      let lockv[j] = v
      let i = i + 1
    end
  end
end

* ================================================================ 4. lock-detector regions
* R(tau) = rr0 + rr1*tau, H(tau) - duty*T = hh0 + hh1*tau, t2 -> t2d = d2m: least squares over the held points
let nok = 0
let sx = 0
let sr = 0
let shh = 0
let sd2 = 0
let h = 0
while h < nh
  if pup[h] > -1.5
    let nok = nok + 1
    let sx = sx + ptau[h]
    let sr = sr + prr[h]
    let shh = shh + phh[h] - pdu[h]*0.01*tper
    let sd2 = sd2 + pd2[h]
  end
  let h = h + 1
end
if nok < 2
  echo "ERROR: fewer than two held points for the lock detector"
  quit 1
end
let xm = sx/nok
let rm = sr/nok
let hm = shh/nok
let d2m = sd2/nok
let sxx = 0
let sxr = 0
let sxh = 0
let h = 0
while h < nh
  if pup[h] > -1.5
    let sxx = sxx + (ptau[h] - xm)^2
    let sxr = sxr + (ptau[h] - xm)*(prr[h] - rm)
    let sxh = sxh + (ptau[h] - xm)*(phh[h] - pdu[h]*0.01*tper - hm)
  end
  let h = h + 1
end
let rr1 = 0
let hh1 = 0
if sxx > 1e-24
  let rr1 = sxr/sxx
  let hh1 = sxh/sxx
end
let rr0 = rm - rr1*xm
let hh0 = hm - hh1*xm
let ldres = 0
let h = 0
while h < nh
  if pup[h] > -1.5
    let x = abs(prr[h] - rr0 - rr1*ptau[h])
    if x > ldres
      let ldres = x
    end
    let x = abs(phh[h] - pdu[h]*0.01*tper - hh0 - hh1*ptau[h])
    if x > ldres
      let ldres = x
    end
    let x = abs(pd2[h] - d2m)
    if x > ldres
      let ldres = x
    end
  end
  let h = h + 1
end
echo "detector held points: N (0: longest delay), duty %, tau ps, rd rise after c0 ps, rd high ps, t2 -> t2d ps, bits q2 q2d q3 q4 q6, upper, lower"
let h = 0
while h < nh
  let x1 = pn[h]
  let x2 = pdu[h]
  let x3 = ptau[h]*1e12
  let x4 = prr[h]*1e12
  let x5 = phh[h]*1e12
  let x6 = pd2[h]*1e12
  let b1 = pbit[5*h]
  let b2 = pbit[5*h + 1]
  let b3 = pbit[5*h + 2]
  let b4 = pbit[5*h + 3]
  let b5 = pbit[5*h + 4]
  let x7 = pup[h]
  let x8 = plo[h]
  echo "  $&x1 $&x2 $&x3 $&x4 $&x5 $&x6 : $&b1 $&b2 $&b3 $&b4 $&b5 : $&x7 $&x8"
  let h = h + 1
end
* ---- check on transistors: the flops' bits against rd's edges at their clocks (counted in the run),
* the outputs against the decode of the bits; the uniform-line model's bits against the flops' ----
let ckerr = res[14]
let mderr = 0
let h = 0
while h < nh
  if pup[h] < -0.5
    if pup[h] > -1.5
      let ckerr = ckerr + 1
    end
  else
    let x = ptau[h]
    let hx = pdu[h]*0.01*tper + hh0 + hh1*x
    let rx = rr0 + rr1*x
    let cb = 0*vector(5)
    let cb[0] = 2*x
    let cb[1] = 2*x + d2m
    let cb[2] = 3*x
    let cb[3] = 4*x
    let cb[4] = 6*x
    let u = cb - rx
    let u = u - tper*floor(u/tper)
    let bc = (u ge su_r) and (u lt hx + su_f)
    let kk = 0
    while kk < 5
      if abs(bc[kk] - pbit[5*h + kk]) > 0.5
        let mderr = mderr + 1
        let nx = pn[h]
        let x1 = bc[kk]
        let x2 = pbit[5*h + kk]
        echo "line: detector model: held point $&h (N $&nx): bit $&kk from the uniform-line model $&x1, flop took $&x2"
      end
      let kk = kk + 1
    end
    * the outputs against the decode of the read bits for the selected N (8 at the longest delay)
    let ns = pn[h]
    if ns < 1
      let ns = 8
    end
    let ba = pbit[5*h]
    let bb = pbit[5*h + 2]
    let bc2 = pbit[5*h + 3]
    if ns > 6.5
      let ba = pbit[5*h + 1]
      let bb = pbit[5*h + 3]
      let bc2 = pbit[5*h + 4]
    end
    let lw = ba*bb*bc2
    let ac = ba*(1 - bc2)
    let upx = 1 - lw - ac
    if abs(upx - pup[h]) + abs(lw - plo[h]) > 0.5
      let ckerr = ckerr + 1
      let x1 = pup[h]
      let x2 = plo[h]
      echo "line: detector check: held point $&h: outputs upper $&x1 lower $&x2 against the decode"
    end
  end
  let h = h + 1
end
* ---- regions: d from 0.3 T to the longest delay, steps of 0.002 T ----
let taumax = res[11]
if taumax < 0
  let taumax = res[1]
end
let lomin = 10
let himin = 10
let npock = 0
let nord = 0
let j = 0
while j < 4
  let n = nn[j]
  let dmax = n*taumax/tper
  let npt = floor((dmax - 0.3)/0.002) + 1
  let dd = 0.3 + 0.002*vector(npt)
  let x = dd*tper/n
  let rx = rr0 + rr1*x
  let u2 = 2*x - rx
  let u2 = u2 - tper*floor(u2/tper)
  let u2d = 2*x + d2m - rx
  let u2d = u2d - tper*floor(u2d/tper)
  let u3 = 3*x - rx
  let u3 = u3 - tper*floor(u3/tper)
  let u4 = 4*x - rx
  let u4 = u4 - tper*floor(u4/tper)
  let u6 = 6*x - rx
  let u6 = u6 - tper*floor(u6/tper)
  foreach duty 45 50 55
    let hx = $duty*0.01*tper + hh0 + hh1*x
    let q2 = (u2 ge su_r) and (u2 lt hx + su_f)
    let q2d = (u2d ge su_r) and (u2d lt hx + su_f)
    let q3 = (u3 ge su_r) and (u3 lt hx + su_f)
    let q4 = (u4 ge su_r) and (u4 lt hx + su_f)
    let q6 = (u6 ge su_r) and (u6 lt hx + su_f)
    if n > 6.5
      let sa = q2d
      let sb = q4
      let sc = q6
    else
      let sa = q2
      let sb = q3
      let sc = q4
    end
    * state: -1 lower, 0 active, 1 upper
    let st = 1 - 2*(sa*sb*sc) - sa*(1 - sc)
    let lo = -1
    let hi = -1
    let pk = 0
    let ph = 0
    let k = 0
    while k < npt
      let sk = st[k]
      if ph = 0 and sk > -0.5
        let lo = dd[k]
        let ph = 1
        if sk > 0.5
          let nord = nord + 1
          echo "line: regions N = $&n duty $duty: upper straight after lower at $&lo T"
        end
      end
      if ph = 1 and sk > 0.5
        let hi = dd[k]
        let ph = 2
      end
      if ph = 1 and sk < -0.5
        let nord = nord + 1
        let xx = dd[k]
        echo "line: regions N = $&n duty $duty: lower above active at $&xx T"
      end
      if ph = 2 and sk < 0.5
        let pk = dd[k]
        let ph = 3
      end
      let k = k + 1
    end
    if st[0] > -0.5
      let nord = nord + 1
      echo "line: regions N = $&n duty $duty: not lower at 0.3 T"
    end
    if hi < 0
      let nord = nord + 1
      echo "line: regions N = $&n duty $duty: no upper region up to the longest delay"
    end
    if pk > 0
      let npock = npock + 1
    end
    if lo > 0 and lo < lomin
      let lomin = lo
    end
    if hi > 0 and hi < himin
      let himin = hi
    end
    echo "ld_lo_{$&n}_$duty = $&lo"
    echo "ld_hi_{$&n}_$duty = $&hi"
    echo "ld_pocket_{$&n}_$duty = $&pk"
  end
  echo "ld_dmax_{$&n} = $&dmax"
  let j = j + 1
end

* ================================================================ 5. figures
let fmiss = 0
let f = 0
while f < 8
  let j = 8 - fnn[f]
  let fx = ffac[f]
  if inwin[j] < 0.5
    let fmiss = fmiss + 1
    let ferr[f] = 1
  else
    if ferr[f] > 0.02
      let fmiss = fmiss + 1
    end
  end
  let x = ferr[f]*100
  echo "factor_err_pct_$&fx = $&x"
  let f = f + 1
end
let lerr = 0
let lerr1 = 0
let fchk = 0
let sys = 0
let wmax = 0
let j = 0
while j < 4
  let n = nn[j]
  let c = lockc[j]
  let v = lockv[j]
  echo "lock_code_$&n = $&c"
  echo "lock_v_$&n = $&v"
  if c > -0.5
    let x = abs(lockd2[j] - tper)/tper*100
    if x > lerr
      let lerr = x
    end
    let x = abs(lockd1[j] - tper)/tper*100
    if x > lerr1
      let lerr1 = x
    end
    let x = abs(lockd1[j] - tper)/n
    if x > fchk
      let fchk = x
    end
    if spc[j] > sys
      let sys = spc[j]
    end
    if wrp[j] > wmax
      let wmax = wrp[j]
    end
    let x = abs(slope[j])*1e9
    echo "kdl_$&n = $&x"
    let x = lockd2[j]*1e12
    echo "lock_d_ps_$&n = $&x"
  end
  let j = j + 1
end
let tb = -1
if lockc[0] > -0.5
  let c = lockc[0]
  let tb = fitb[c]*1e12
end
let x = res[0]*1e12
echo "fastest_ps = $&x"
let x = res[1]*1e12
echo "slowest_ps = $&x"
let x = res[3]
echo "overlap_pct = $&x"
let x = res[2]*100
echo "step_max_pct = $&x"
let x = res[4]
echo "nonmonotonic = $&x"
let x = res[5]
echo "dead_points = $&x"
echo "tb_ps = $&tb"
let x = res[8]
echo "icp_v0_fit_v = $&x"
let x = res[7]
echo "lock_missing = $&x"
echo "factors_missed = $&fmiss"
echo "lock_err_pct = $&lerr"
echo "lock_err_first_pct = $&lerr1"
let x = fchk*1e12
echo "fit_check_ps = $&x"
let x = sys*1e12
echo "spacing_sys_ps = $&x"
let x = wmax*1e12
echo "wrap_err_ps = $&x"
let x = -1
if res[11] > 0
  let x = res[11]*1e12
end
echo "longest_stage_ps = $&x"
let x = -1
if res[11] > 0
  let x = res[12]*1e12
end
echo "longest_stage_max_ps = $&x"
let x = res[13]*1e6
echo "icp_v0_ua = $&x"
let x = res[10]
echo "line_merged = $&x"
let x = res[15]*1e6
echo "ibl_ua = $&x"
let l = 0
while l < nlev
  let x = icpl[l]*1e6
  echo "icp_level{$&l}_ua = $&x"
  let l = l + 1
end
let x = 1.25*res[0]*1e12
echo "fast_x125_ps = $&x"
let x = 590 - 1.25*res[0]*1e12
echo "fast_x125_margin_ps = $&x"
let x = 1.25*res[1]*1e12
echo "slow_x125_ps = $&x"
let x = res[1]*1e12 - 1060
echo "slow_margin_ps = $&x"
* the architecture's band-cover budget on the schematic (Budgets: band cover): fast end at most 470 ps
* at ss, slow end at least 1170 ps at ff; printed at every corner
let x = 470 - res[0]*1e12
echo "fast_budget_margin_ps = $&x"
let x = res[1]*1e12 - 1170
echo "slow_budget_margin_ps = $&x"
echo "ld_lo_min_t = $&lomin"
echo "ld_hi_min_t = $&himin"
echo "ld_pockets = $&npock"
echo "ld_order_errors = $&nord"
echo "ld_check_errors = $&ckerr"
echo "ld_model_errors = $&mderr"
let x = ldres*1e12
echo "ld_fit_res_ps = $&x"
let x = rr0*1e12
echo "ld_rd_rise_ps = $&x"
let x = hh0*1e12
echo "ld_rd_high_less_duty_ps = $&x"
let x = d2m*1e12
echo "ld_t2d_ps = $&x"
let x = lbres[0]*1e6
echo "iu_slope_10_ua_v = $&x"
let x = lbres[1]*1e6
echo "iu_slope_50_ua_v = $&x"
let x = lbres[2]*1e6
echo "iu_slope_90_ua_v = $&x"
let x = lbres[3]
echo "iu_slope_end_ratio = $&x"
let x = lbres[4]*1e6
echo "iu_0_ua = $&x"
let x = lbres[5]*1e6
echo "iu_50_ua = $&x"
let x = lbres[4]/lbres[5]
echo "iu_floor_ratio = $&x"
let x = lbres[6]*1e3
echo "lbias_power_mw = $&x"
shell sh $ROOT/benches/lib/cputime.sh line
quit 0
.endc
.end
