* search.ctl: the band search and the start trials of a whole-loop bench, on the line alone (design review RL-6).
* Included into the .control section of a whole-loop bench while its second circuit is the current one
* (benches/lib/mksearch.sh, searchnet.inc): the line as the loop holds it, with DC sources for band, sel and
* vctrl, and a reference that launches an edge every T, as the loop's. All trials run in one transient, so the
* line's operating point is solved once: the transient stops 1.5 ns before a launch, the sources are altered, and
* it resumes. Each edge is followed through the line as it reaches fb (benches/lib/follow.ctl, quiet mode), so a
* slow line reads slow. After a band or vctrl step the bias lines take tens of ns to settle, and the first edge
* after the operating point runs 1 % slow, so a trial takes edges until it is settled: in the band search, one
* edge over 8 % of T from T, where a few % of unsettled bias cannot turn the decision; else, and in every start
* trial, two edges in a row within 0.3 % of T, whose mean is the trial's delay (the 25 ps step alone moves an
* edge by 0.1 % at 1 T and by 0.4 % at 1.9 T with N = 5); at most 8.
* In (string variables): sr_na, the N whose start is sought; sr_nb, a second N for the band search (0: none);
* sr_mode: 0 for a start delay of sr_target (s), 1 for the longest delay the line reaches at vctrl = 0 with the
* code found, capped at sr_target; 2 as 0, with the slowest code, 0, in place of the code found (a start beyond
* 2 T; the code found is printed as band_code_found); sr_tol, the start's tolerance over T (0.005: 0.5 %); sr_T (s), sr_vdd (V);
* sr_tmax, the transient's largest step.
* 1. Band search, for sr_na then sr_nb, at vctrl = VDD/2 (the open-loop form of the logic's search, which keeps
*    the code whose lock point is next to vmid): a successive approximation on the sign of (N-stage delay - T)
*    over the four band bits, then the nearer to T of the last pair. Each trial's edge is timed at every tap, so
*    one trial gives the delay for N = 5 to 8 at its code (t_N - refd, plus the multiplexer's delay fb - t8 of the
*    same edge, sel = 8); a code already timed is not run again.
* 2. Start: with the sr_na code and sel = sr_na, vctrl for the start delay. 1/d is near linear in vctrl (the
*    stage current is I_0 + G vctrl), so the trials are regula falsi steps on 1/d (Illinois rule; a bisection
*    after the same end was kept twice running) between the nearest points on either side of the target, the
*    first being VDD/2 with the band search's delay; while one side is missing, a step of 0.2 V toward it. Mode 1:
*    the first trial is at 0 V, and is the start if its delay is under the cap; else bisection between it and
*    VDD/2 (the cap lies just off the floor of I_u, where 1/d bends). An edge that never comes reads 1/d = 0.
*    Up to sixteen trials, until the delay is within sr_tol*T of its target, or until a step is clamped to the
*    rail (0 or VDD) that the last trial already had: the target is then out of the line's reach, and the start is
*    the nearest trial.
* Out (const plot): sr_ca, sr_cb (codes; sr_cb = sr_ca when sr_nb is 0), sr_da, sr_db (their delays at VDD/2),
* sr_vf (the start vctrl), sr_df (its delay, fb - refd), sr_ntr (edges timed); printed: band_code_a,
* band_delay_a_ps, band_code_b, band_delay_b_ps, start_delay_ratio, start_vctrl_v, search_edges, search_ns.
* An edge that has not reached fb 8 T after its launch counts as too slow (10 T).
set sr_plot = $curplot
setplot const
let sr_T = $sr_T
let sr_tp = sr_T
let sr_l0 = 2e-9
let sr_tset = 1.5e-9
let sr_vhalf = $sr_vdd/2
let sr_dtab = vector(64)*0 - 1
let sr_run = 0
let sr_now = 0
let sr_i = 0
let sr_ref = 0
let sr_code = 8
let sr_sel = 8
let sr_v = sr_vhalf
let sr_phase = 1
let sr_n = $sr_na
let sr_bit = 8
let sr_c = 0
let sr_ca = 8
let sr_cb = 8
let sr_da = 0
let sr_db = 0
let sr_need = 0
let sr_tc = 8
let sr_ts = 8
let sr_tv = sr_vhalf
let sr_tn = 8
let sr_q = 0
let sr_d = 0
let sr_ntr = 0
let sr_x = 0
let sr_m = 0
let sr_k = 0
let sr_w = 0
let sr_in = 0
let sr_ok = 0
let sr_prev = 0
let sr_lau = 0
let sr_stop = 0
let sr_it = 0
let sr_y1 = 0
let sr_yt = 0
let sr_vs = 0
let sr_fs = 0
let sr_hs = 0
let sr_vq = 0
let sr_fq = 0
let sr_hq = 0
let sr_side = 0
let sr_same = 0
let sr_same0 = 0
let sr_vf = 0
let sr_df = 0
let sr_tgt = $sr_target
let sr_dc = 0
let sr_dn = 0
let sr_nn = 0
setplot $sr_plot
while const.sr_phase lt 4
  let const.sr_need = 0
  * ---- 1 and 2: band search for N = sr_n (successive approximation, then the nearer of the pair) ----
  if const.sr_phase lt 3
    let const.sr_tc = 8
    let const.sr_ts = 8
    let const.sr_tv = const.sr_vhalf
    let const.sr_tn = 8
    if const.sr_bit ge 1
      let const.sr_q = const.sr_c + const.sr_bit
      let const.sr_d = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_q]
      if const.sr_d lt 0
        let const.sr_need = 1
        let const.sr_tc = const.sr_q
      else
        if const.sr_d gt const.sr_T
          let const.sr_c = const.sr_q
        end
        let const.sr_bit = const.sr_bit/2
        if const.sr_bit lt 1
          let const.sr_bit = 0
        end
      end
    else
      * the pair sr_c, sr_c + 1 straddles T: both must be timed
      let const.sr_dc = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_c]
      let const.sr_dn = 0
      if const.sr_c lt 15
        let const.sr_dn = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_c + 1]
      end
      if const.sr_dc lt 0
        let const.sr_need = 1
        let const.sr_tc = const.sr_c
      else
        if const.sr_dn lt 0
          let const.sr_need = 1
          let const.sr_tc = const.sr_c + 1
        else
          if const.sr_c lt 15
            if abs(const.sr_dn - const.sr_T) lt abs(const.sr_dc - const.sr_T)
              let const.sr_c = const.sr_c + 1
              let const.sr_dc = const.sr_dn
            end
          end
          if const.sr_phase = 1
            let const.sr_ca = const.sr_c
            let const.sr_da = const.sr_dc
            let const.sr_cb = const.sr_c
            let const.sr_db = const.sr_dc
            let const.sr_phase = 3
            if $sr_nb gt 0
              if $sr_nb ne $sr_na
                let const.sr_phase = 2
                let const.sr_n = $sr_nb
                let const.sr_bit = 8
                let const.sr_c = 0
              end
            end
          else
            let const.sr_cb = const.sr_c
            let const.sr_db = const.sr_dc
            let const.sr_phase = 3
          end
        end
      end
    end
  end
  * ---- 3: start trials, regula falsi on 1/d (band sr_ca, sel sr_na) ----
  if const.sr_phase = 3
    let const.sr_yt = 1/const.sr_tgt
    if const.sr_it = 0
      * the band search's delay at VDD/2 is the first point: on the slow side (d at or over the target) or the fast
      let const.sr_vf = const.sr_vhalf
      let const.sr_df = const.sr_da
      let const.sr_tv = const.sr_vhalf
      let const.sr_d = const.sr_da
    end
    if const.sr_it gt 0
      if abs(const.sr_d - const.sr_tgt) lt abs(const.sr_df - const.sr_tgt)
        let const.sr_vf = const.sr_tv
        let const.sr_df = const.sr_d
      end
    end
    * the point just timed (an edge that never came reads 1/d = 0), with the Illinois rule: an end kept twice in a
    * row has its distance to the target halved
    let const.sr_y1 = 0
    if const.sr_d lt 9*const.sr_T
      let const.sr_y1 = 1/const.sr_d
    end
    if const.sr_y1 le const.sr_yt
      let const.sr_vs = const.sr_tv
      let const.sr_fs = const.sr_y1 - const.sr_yt
      let const.sr_same = 0
      if const.sr_side = 1
        let const.sr_fq = const.sr_fq/2
        let const.sr_same = const.sr_same0 + 1
      end
      let const.sr_hs = 1
      let const.sr_side = 1
    else
      let const.sr_vq = const.sr_tv
      let const.sr_fq = const.sr_y1 - const.sr_yt
      let const.sr_same = 0
      if const.sr_side = 2
        let const.sr_fs = const.sr_fs/2
        let const.sr_same = const.sr_same0 + 1
      end
      let const.sr_hq = 1
      let const.sr_side = 2
    end
    let const.sr_same0 = const.sr_same
    let const.sr_phase = 4
    if abs(const.sr_df - const.sr_tgt) gt $sr_tol*const.sr_T
      let const.sr_phase = 3
    end
    * mode 1: the first trial is at vctrl = 0; it is the start if its delay is under the cap
    if $sr_mode = 1
      if const.sr_it = 0
        let const.sr_phase = 3
        let const.sr_tv = 0
      end
      if const.sr_it = 1
        if const.sr_d le const.sr_tgt
          let const.sr_vf = 0
          let const.sr_df = const.sr_d
          let const.sr_phase = 4
        end
      end
    end
    * mode 2: as mode 0, but with the slowest code, 0, in place of the code found (printed as band_code_found):
    * a start beyond 2 T; the first trial is at VDD/2, since the band search did not time code 0 there
    if $sr_mode = 2
      if const.sr_it = 0
        echo "band_code_found = $&const.sr_ca"
        let const.sr_ca = 0
        let const.sr_cb = 0
        let const.sr_df = 100*const.sr_T
        let const.sr_hs = 0
        let const.sr_hq = 0
        let const.sr_side = 0
        let const.sr_same = 0
        let const.sr_same0 = 0
        let const.sr_phase = 3
        let const.sr_tv = const.sr_vhalf
      end
    end
    if const.sr_it ge 16
      let const.sr_phase = 4
    end
    if const.sr_phase = 3
      if const.sr_it gt 0
        if const.sr_hs = 1
          let const.sr_tv = const.sr_vs + 0.2
          if const.sr_hq = 1
            let const.sr_tv = const.sr_vs - const.sr_fs*(const.sr_vq - const.sr_vs)/(const.sr_fq - const.sr_fs)
            * the same end kept twice running (a flat stretch, such as the floor of I_u): bisect instead; mode 1
            * always bisects (its target lies just off that floor, where 1/d bends)
            if const.sr_same ge 2
              let const.sr_tv = (const.sr_vs + const.sr_vq)/2
            end
            if $sr_mode = 1
              let const.sr_tv = (const.sr_vs + const.sr_vq)/2
            end
          end
        else
          let const.sr_tv = const.sr_vq - 0.2
        end
      else
        if $sr_mode = 0
          let const.sr_tv = const.sr_vhalf + 0.2
          if const.sr_hs = 0
            let const.sr_tv = const.sr_vhalf - 0.2
          end
        end
      end
      if const.sr_tv lt 0
        let const.sr_tv = 0
      end
      if const.sr_tv gt $sr_vdd
        let const.sr_tv = $sr_vdd
      end
      let const.sr_need = 1
      * a step clamped to the rail the last trial already had: the target lies beyond the line's reach, stop
      if const.sr_it gt 1
        if abs(const.sr_tv - const.sr_v) lt 1e-6
          if const.sr_tv lt 1e-6
            let const.sr_need = 0
          end
          if const.sr_tv gt $sr_vdd - 1e-6
            let const.sr_need = 0
          end
        end
      end
      if const.sr_need = 0
        let const.sr_phase = 4
      end
    end
    let const.sr_tc = const.sr_ca
    let const.sr_ts = $sr_na
    let const.sr_tn = $sr_na
    let const.sr_it = const.sr_it + 1
  end
  * ---- a trial: set the sources, launch, follow the edge ----
  if const.sr_need = 1
    if const.sr_tc ne const.sr_code
      let sr_x = (floor(const.sr_tc/1) - 2*floor(const.sr_tc/2))*$sr_vdd
      alter vsb0 dc = $&sr_x
      let sr_x = (floor(const.sr_tc/2) - 2*floor(const.sr_tc/4))*$sr_vdd
      alter vsb1 dc = $&sr_x
      let sr_x = (floor(const.sr_tc/4) - 2*floor(const.sr_tc/8))*$sr_vdd
      alter vsb2 dc = $&sr_x
      let sr_x = (floor(const.sr_tc/8) - 2*floor(const.sr_tc/16))*$sr_vdd
      alter vsb3 dc = $&sr_x
      let const.sr_code = const.sr_tc
    end
    if const.sr_ts ne const.sr_sel
      let sr_x = (const.sr_ts eq 5)*$sr_vdd
      alter vss5 dc = $&sr_x
      let sr_x = (const.sr_ts eq 6)*$sr_vdd
      alter vss6 dc = $&sr_x
      let sr_x = (const.sr_ts eq 7)*$sr_vdd
      alter vss7 dc = $&sr_x
      let sr_x = (const.sr_ts eq 8)*$sr_vdd
      alter vss8 dc = $&sr_x
      let const.sr_sel = const.sr_ts
    end
    if const.sr_tv ne const.sr_v
      let sr_x = const.sr_tv
      alter vsv dc = $&sr_x
      let const.sr_v = const.sr_tv
    end
    * the trial's edges: the first launch at least tset after the sources moved, then each next one, timed as
    * it reaches fb (the transient stops tset before each launch), until the trial is settled: one edge that
    * lies over 8 % of T from the trial's reference (T, or the start target), or two in a row within 0.1 % of T
    let const.sr_i = ceil((const.sr_now + const.sr_tset - const.sr_l0)/const.sr_tp - 1e-6)
    let const.sr_k = 0
    let const.sr_ok = 0
    let const.sr_prev = -1
    let const.sr_ref = const.sr_T
    if const.sr_phase = 3
      let const.sr_ref = const.sr_tgt
    end
    while const.sr_ok = 0
      let const.sr_lau = const.sr_l0 + const.sr_i*const.sr_tp
      * the next stop: before the launch after this edge's, and after now
      let const.sr_m = ceil((const.sr_now + const.sr_tset - const.sr_l0)/const.sr_tp + 1e-6)
      if const.sr_m lt const.sr_i + 1
        let const.sr_m = const.sr_i + 1
      end
      let const.sr_stop = const.sr_l0 + const.sr_m*const.sr_tp - const.sr_tset
      set sr_stops = "$&const.sr_stop"
      stop when time = $sr_stops
      if const.sr_run = 0
        let const.sr_run = 1
        tran 10p 1u 0 $sr_tmax
      else
        resume
      end
      let const.sr_now = const.sr_stop
      set fo_t0 = "$&const.sr_lau"
      set fo_tend = "$&const.sr_stop"
      let sr_x = const.sr_tn
      set fo_n = "$&sr_x"
      set fo_vh = "$&const.sr_vhalf"
      set fo_quiet = 1
.include follow.ctl
      let const.sr_in = 0
      if const.fo_bad = 0
        let const.sr_in = 1
        let const.sr_d = const.fo_d
        if const.sr_phase lt 3
          let const.sr_d = const.fo_tap[const.sr_n] - const.fo_tap[0] + const.fo_f - const.fo_tap[8]
        end
      else
        if const.sr_now - const.sr_lau gt 8*const.sr_T
          * no edge 8 T after its launch: too slow (the line has stopped or swallowed the pulse)
          let const.sr_in = 1
          let const.sr_d = 10*const.sr_T
          let const.sr_ok = 1
        end
      end
      if const.sr_in = 1
        let const.sr_ntr = const.sr_ntr + 1
        let const.sr_k = const.sr_k + 1
        let sr_x = const.sr_d/const.sr_T
        echo "search edge $&const.sr_ntr: launch $&const.sr_lau s, code $&const.sr_tc, sel $&const.sr_ts, vctrl $&const.sr_tv V, delay/T $&sr_x"
        if const.sr_k = 1
          if const.sr_phase lt 3
            if abs(const.sr_d - const.sr_ref) gt 0.08*const.sr_T
              let const.sr_ok = 1
            end
          end
        else
          if abs(const.sr_d - const.sr_prev) le 0.003*const.sr_T
            let const.sr_ok = 1
          end
        end
        if const.sr_k ge 8
          let const.sr_ok = 1
        end
        let const.sr_x = const.sr_d
        * settled on two edges: the trial's delay is their mean
        if const.sr_k gt 1
          if const.sr_ok = 1
            let const.sr_d = (const.sr_d + const.sr_prev)/2
          end
        end
        let const.sr_prev = const.sr_x
        let const.sr_i = const.sr_i + 1
        if const.sr_ok = 1
          if const.sr_phase lt 3
            * one edge, every N: t_N - refd plus the multiplexer's delay fb - t8 (sel = 8)
            let const.sr_nn = 5
            while const.sr_nn le 8
              if const.sr_d lt 9*const.sr_T
                let const.sr_dtab[(const.sr_nn - 5)*16 + const.sr_tc] = const.fo_tap[const.sr_nn] - const.fo_tap[0] + const.fo_f - const.fo_tap[8]
              else
                let const.sr_dtab[(const.sr_nn - 5)*16 + const.sr_tc] = 10*const.sr_T
              end
              let const.sr_nn = const.sr_nn + 1
            end
          end
        end
      end
    end
  end
end
setplot $sr_plot
echo "band_code_a = $&const.sr_ca"
let sr_x = const.sr_da*1e12
echo "band_delay_a_ps = $&sr_x"
echo "band_code_b = $&const.sr_cb"
let sr_x = const.sr_db*1e12
echo "band_delay_b_ps = $&sr_x"
let sr_x = const.sr_df/const.sr_T
echo "start_delay_ratio = $&sr_x"
echo "start_vctrl_v = $&const.sr_vf"
echo "search_edges = $&const.sr_ntr"
let sr_x = const.sr_now*1e9
echo "search_ns = $&sr_x"
