* search.ctl: the band search and the start trials of a whole-loop bench, on the line alone (design review RL-6).
* Included into the .control section of a whole-loop bench while its second circuit is the current one
* (benches/lib/mksearch.sh, searchnet.inc): the line as the loop holds it, with DC sources for band, sel and
* vctrl, and a reference that launches an edge every T, as the loop's. All trials run in one transient, so the
* line's operating point is solved once: the transient stops 1.5 ns before a launch, the sources are altered, and
* it resumes. Each edge is followed through the line as it reaches fb (benches/lib/follow.ctl, quiet mode), so a
* slow line reads slow. After a band or vctrl step the line is not settled for a few edges (the first edge after a
* band step is off by 0.1 to 1.4 %, after a 0.2 V vctrl step by 2 to 3 %, at vctrl = 0 by up to 10 %: the search
* trials of the clean-clone sign-off run of commit 3cb28c1), so a trial takes edges until it is settled for what
* it decides:
*  - band trial: one edge over 3 % of T from T decides its side of T; else two edges in a row within 0.3 % of T,
*    the last of which is the code's delay. The code kept is settled as the band delay it prints was before:
*    within 8 % of T, two edges (its trial goes on to the next edge, or it is run again);
*  - start trial: one edge over 5 % of T from the target, away from the rails, steers the next step; every other,
*    and every trial at vctrl = 0 (mode 1) or at a rail, two edges in a row within 0.3 % of T, whose mean is the
*    trial's delay (the 25 ps step alone moves an edge by 0.1 % at 1 T and by 0.4 % at 1.9 T with N = 5); only
*    settled trials can be the start.
*  A trial is also settled by three edges in a row that lie within 0.6 % of T of each other with the first and
*  the last within 0.3 % (no drift): the line at ff alternates by +-0.2 % from edge to edge (code 4 at 0.797 V:
*  1.2756, 1.2814, 1.2772, 1.2814, 1.2726 T), which two edges within 0.3 % catch only by chance. At most 8 edges
*  a trial.
* In (string variables): sr_na, the N whose start is sought; sr_nb, a second N for the band search (0: none);
* sr_mode: 0 for a start delay of sr_target (s), 1 for the longest delay the line reaches at vctrl = 0 with the
* code found, capped at sr_target; 2 as 0, with code sr_code2 in place of the code found (a start beyond 2 T; the
* code found is printed as band_code_found); sr_tol, the start's tolerance over T (0.005: 0.5 %); sr_T (s), sr_vdd (V);
* sr_tmax, the transient's largest step; sr_cstep: 1 lets a start out of reach take another code (mode 0), 0 not.
* 1. Band search, for sr_na then sr_nb, at vctrl = VDD/2 (the open-loop form of the logic's search, which keeps
*    the code whose lock point is next to vmid): the code c whose delay is over T while c + 1's is T or under
*    (delays fall with the code; c = 0 if code 0 is already T or under, 15 if code 15 is still over), then the
*    nearer to T of c and c + 1 (c + 1 only if strictly nearer; where c is 0 or 15 by the ends, c). The codes
*    tried: 8 first (the operating point's), then where the line of 1/d over the code crosses 1/T: between the
*    nearest timed codes on either side of T, or extrapolated from the two nearest on one side, or, with one point
*    only, from the stage current's share in the code (1/d in proportion to w0 + code, w0 = nfix/lw0 + 10: the
*    code's legs over the fixed leg and a share of the cell's fixed delay, w0 14 at tt and ff and 24 at ss in
*    that run's band trials with the 8-unit fixed leg; the leg table nfix, lw0 is the deck's, benches/lib/legs.inc,
*    and the band legs near binary, lw_i ~ 2^i lw0, for this first guess). 1/d is near linear in the code, so this
*    takes 2 to 4 trials where the successive approximation took 4 or 5. Each trial's edge is timed at every tap, so one trial gives
*    the delay for N = 5 to 8 at its code (t_N - refd, plus the multiplexer's delay fb - t8 of the same edge,
*    sel = 8), and the second N's search starts from those; a code already timed is not run again.
* 2. Start: with the sr_na code and sel = sr_na, vctrl for the start delay. 1/d is near linear in vctrl (the
*    stage current is I_0 + G vctrl), so the trials are regula falsi steps on 1/d (Illinois rule; a bisection
*    after the same end was kept twice running) between the nearest points on either side of the target, the
*    first being VDD/2 with the band search's delay. While one side is missing: from one point, a step at a slope
*    of 1.2 T/d a volt (the line's was 0.9 at ss, 1.3 at tt and 1.5 at ff in that run's start trials); from two
*    at least 50 mV apart, the secant of the last two, at most 0.3 V, or straight to the rail where the curve is
*    flat (under a quarter of that slope); from two closer, whose slope is the edges' noise, the prior slope
*    again (mode 2 at tt: 0.662 and 0.655 V read 2.283 and 2.278 T, a wrong-way slope that sent the old rule to
*    0 V, where code 0 swallows pulses). Mode 1: the
*    first trial is at 0 V, and is the start if its delay is under the cap; else bisection between it and
*    VDD/2 (the cap lies just off the floor of I_u, where 1/d bends). An edge that never comes reads 1/d = 0.
*    Up to sixteen trials, until a settled delay is within sr_tol*T of its target, or until a step is clamped to the
*    rail (0 or VDD) that the last trial already had: the target is then out of the line's reach, and the start is
*    the nearest settled trial. With sr_cstep = 1 (mode 0), a target out of the code's reach moves the start to
*    another code (a start of 0.7 T at N = 8 lies above the band code's reach at VDD at tt: 0.713 T in the
*    clean-clone sign-off run of commit 37b3ffd): the code that 1/d in proportion to w0 + code puts at the target,
*    at least one code on, whose first trial is where the old code's settled trials put the delay that this
*    proportion turns into the target on the new code (or the rail, where none lies beyond it); the loop then
*    runs on that code (start_code; band_code_a stays the band search's).
* Out (const plot): sr_ca, sr_cb (codes; sr_cb = sr_ca when sr_nb is 0; sr_ca the start's code), sr_da, sr_db (their delays at VDD/2),
* sr_vf (the start vctrl), sr_df (its delay, fb - refd), sr_ntr (edges timed); printed: band_code_a,
* band_delay_a_ps, band_code_b, band_delay_b_ps, start_code, start_delay_ratio, start_vctrl_v, search_edges, search_ns.
* An edge that has not reached fb 8 T after its launch counts as too slow (10 T).
set sr_plot = $curplot
setplot const
let sr_T = $sr_T
let sr_tp = sr_T
let sr_l0 = 2e-9
let sr_tset = 1.5e-9
let sr_vhalf = $sr_vdd/2
let sr_dtab = vector(64)*0 - 1
let sr_stab = vector(64)*0
let sr_run = 0
let sr_now = 0
let sr_i = 0
let sr_ilast = -1
let sr_ref = 0
let sr_code = 8
let sr_sel = 8
let sr_v = sr_vhalf
let sr_phase = 1
let sr_n = $sr_na
let sr_ca = 8
let sr_cb = 8
let sr_da = 0
let sr_db = 0
let sr_need = 0
let sr_ext = 0
let sr_tc = 8
let sr_ts = 8
let sr_tv = sr_vhalf
let sr_tn = 8
let sr_q = 0
let sr_d = 0
let sr_set = 0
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
let sr_lo = -1
let sr_hi = 16
let sr_c1 = -1
let sr_c2 = -1
let sr_e1 = 0
let sr_e2 = 0
let sr_xc = 0
let sr_win = 0
let sr_s0 = 1.2
* the code's legs over their fixed part (see the header): the cell's leg table (benches/lib/legs.inc) and ten unit legs
let sr_w0 = cs_nfix/cs_lw0 + 10
let sr_np = 0
let sr_vl = 0
let sr_yl = 0
let sr_vp = 0
let sr_yp = 0
let sr_sl = 0
let sr_stp = 0
let sr_pp = 0
let sr_cs0 = -1
let sr_hv = vector(32)*0
let sr_hd = vector(32)*0
let sr_hn = 0
let sr_ha = 0
let sr_hb = 0
setplot $sr_plot
while const.sr_phase lt 4
  let const.sr_need = 0
  let const.sr_ext = 0
  * ---- 1 and 2: band search for N = sr_n ----
  if const.sr_phase lt 3
    let const.sr_tc = 8
    let const.sr_ts = 8
    let const.sr_tv = const.sr_vhalf
    let const.sr_tn = 8
    * lo: the largest timed code whose delay is over T; hi: the smallest timed code above it whose delay is T or
    * under (an untimed code reads -1)
    let const.sr_lo = -1
    let const.sr_hi = 16
    let const.sr_c1 = -1
    let const.sr_q = 0
    while const.sr_q le 15
      let const.sr_d = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_q]
      if const.sr_d gt const.sr_T
        let const.sr_lo = const.sr_q
      end
      * a code timed on one unsettled edge within 3 % of T (in the other N's trial) cannot tell its side: again
      if const.sr_d gt 0
        if abs(const.sr_d - const.sr_T) le 0.03*const.sr_T
          if const.sr_stab[(const.sr_n - 5)*16 + const.sr_q] lt 0.5
            let const.sr_c1 = const.sr_q
          end
        end
      end
      let const.sr_q = const.sr_q + 1
    end
    let const.sr_q = 15
    while const.sr_q gt const.sr_lo
      let const.sr_d = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_q]
      if const.sr_d ge 0
        if const.sr_d le const.sr_T
          let const.sr_hi = const.sr_q
        end
      end
      let const.sr_q = const.sr_q - 1
    end
    if const.sr_c1 ge 0
      let const.sr_need = 1
      let const.sr_tc = const.sr_c1
      let const.sr_hi = -1
    end
    if const.sr_hi = const.sr_lo + 1
      * the pair straddles T: the nearer of lo and hi (code 0 if even code 0 is T or under, 15 if 15 is over)
      if const.sr_lo lt 0
        let const.sr_win = 0
      else
        let const.sr_win = const.sr_lo
        if const.sr_hi lt 16
          let const.sr_dc = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_lo]
          let const.sr_dn = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_hi]
          if abs(const.sr_dn - const.sr_T) lt abs(const.sr_dc - const.sr_T)
            let const.sr_win = const.sr_hi
          end
        end
      end
      if const.sr_stab[(const.sr_n - 5)*16 + const.sr_win] lt 0.5
        * the code kept was decided on one edge within 8 % of T: settle it (its band delay is printed)
        let const.sr_need = 1
        let const.sr_tc = const.sr_win
        if const.sr_code = const.sr_win
          if const.sr_sel = 8
            if const.sr_v = const.sr_vhalf
              let const.sr_ext = 1
            end
          end
        end
      else
        let const.sr_dc = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_win]
        if const.sr_phase = 1
          let const.sr_ca = const.sr_win
          let const.sr_da = const.sr_dc
          let const.sr_cb = const.sr_win
          let const.sr_db = const.sr_dc
          let const.sr_phase = 3
          if $sr_nb gt 0
            if $sr_nb ne $sr_na
              let const.sr_phase = 2
              let const.sr_n = $sr_nb
            end
          end
        else
          let const.sr_cb = const.sr_win
          let const.sr_db = const.sr_dc
          let const.sr_phase = 3
        end
      end
    end
    if const.sr_hi gt const.sr_lo + 1
      * the next code: where 1/d over the code crosses 1/T
      let const.sr_c1 = -1
      let const.sr_c2 = -1
      if const.sr_lo ge 0
        if const.sr_hi le 15
          let const.sr_c1 = const.sr_lo
          let const.sr_c2 = const.sr_hi
        else
          * only codes over T: the two largest
          let const.sr_c1 = const.sr_lo
          let const.sr_q = const.sr_lo - 1
          while const.sr_q ge 0
            if const.sr_c2 lt 0
              if const.sr_dtab[(const.sr_n - 5)*16 + const.sr_q] gt 0
                let const.sr_c2 = const.sr_q
              end
            end
            let const.sr_q = const.sr_q - 1
          end
        end
      else
        if const.sr_hi le 15
          * only codes at or under T: the two smallest
          let const.sr_c1 = const.sr_hi
          let const.sr_q = const.sr_hi + 1
          while const.sr_q le 15
            if const.sr_c2 lt 0
              if const.sr_dtab[(const.sr_n - 5)*16 + const.sr_q] gt 0
                let const.sr_c2 = const.sr_q
              end
            end
            let const.sr_q = const.sr_q + 1
          end
        end
      end
      let const.sr_xc = 8
      if const.sr_c1 ge 0
        let const.sr_e1 = const.sr_T/const.sr_dtab[(const.sr_n - 5)*16 + const.sr_c1]
        if const.sr_c2 ge 0
          let const.sr_e2 = const.sr_T/const.sr_dtab[(const.sr_n - 5)*16 + const.sr_c2]
          let const.sr_xc = const.sr_c1
          if abs(const.sr_e2 - const.sr_e1) gt 1e-9
            let const.sr_xc = const.sr_c1 + (1 - const.sr_e1)*(const.sr_c2 - const.sr_c1)/(const.sr_e2 - const.sr_e1)
          end
        else
          let const.sr_xc = (const.sr_w0 + const.sr_c1)/const.sr_e1 - const.sr_w0
        end
      end
      let const.sr_q = floor(const.sr_xc + 0.5)
      if const.sr_q lt const.sr_lo + 1
        let const.sr_q = const.sr_lo + 1
      end
      if const.sr_q gt const.sr_hi - 1
        let const.sr_q = const.sr_hi - 1
      end
      let const.sr_need = 1
      let const.sr_tc = const.sr_q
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
      let const.sr_set = 1
    end
    if const.sr_it gt 0
      if const.sr_set = 1
        if abs(const.sr_d - const.sr_tgt) lt abs(const.sr_df - const.sr_tgt)
          let const.sr_vf = const.sr_tv
          let const.sr_df = const.sr_d
        end
      end
    end
    * every settled trial of the start's code is kept (vctrl, delay), for a code step below
    if const.sr_set = 1
      if const.sr_d lt 9*const.sr_T
        if const.sr_hn lt 32
          let const.sr_hv[const.sr_hn] = const.sr_tv
          let const.sr_hd[const.sr_hn] = const.sr_d
          let const.sr_hn = const.sr_hn + 1
        end
      end
    end
    * the point just timed (an edge that never came reads 1/d = 0), with the Illinois rule: an end kept twice in a
    * row has its distance to the target halved
    let const.sr_y1 = 0
    if const.sr_d lt 9*const.sr_T
      let const.sr_y1 = 1/const.sr_d
    end
    let const.sr_vp = const.sr_vl
    let const.sr_yp = const.sr_yl
    let const.sr_vl = const.sr_tv
    let const.sr_yl = const.sr_y1*const.sr_T
    let const.sr_np = const.sr_np + 1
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
    * mode 2: as mode 0, but with code sr_code2 in place of the code found (printed as band_code_found): a start
    * beyond 2 T; the first point is code sr_code2 at VDD/2, timed there unless the band search has it settled
    if $sr_mode = 2
      if const.sr_it = 0
        echo "band_code_found = $&const.sr_ca"
        let const.sr_ca = $sr_code2
        let const.sr_cb = $sr_code2
        let const.sr_df = 100*const.sr_T
        let const.sr_hs = 0
        let const.sr_hq = 0
        let const.sr_side = 0
        let const.sr_same = 0
        let const.sr_same0 = 0
        let const.sr_np = 0
        let const.sr_phase = 3
        let const.sr_tv = const.sr_vhalf
      end
    end
    if const.sr_it ge 16
      let const.sr_phase = 4
    end
    if const.sr_phase = 3
      * a step from the points so far (at the first, mode 1 and 2 have their own trial set above)
      let const.sr_stp = 1
      if const.sr_it = 0
        if $sr_mode ne 0
          let const.sr_stp = 0
        end
      end
      if const.sr_stp = 1
        if const.sr_hs = 1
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
        end
        * one side only: from one point a step at the prior slope, from two the secant of the last two (at most
        * 0.3 V), or to the rail where that secant is flat
        let const.sr_w = const.sr_hs + const.sr_hq
        if const.sr_w lt 2
          let const.sr_sl = const.sr_s0
          if const.sr_np ge 2
            * two points under 50 mV apart: their slope is the line's edge noise (+-0.3 %), not the curve's; the
            * prior slope again
            if abs(const.sr_vl - const.sr_vp) gt 0.05
              let const.sr_sl = (const.sr_yl - const.sr_yp)/(const.sr_vl - const.sr_vp)
            end
          end
          if const.sr_sl gt 0.25*const.sr_s0
            let const.sr_x = (const.sr_yt*const.sr_T - const.sr_yl)/const.sr_sl
            if const.sr_x gt 0.3
              let const.sr_x = 0.3
            end
            if const.sr_x lt -0.3
              let const.sr_x = -0.3
            end
            let const.sr_tv = const.sr_vl + const.sr_x
          else
            let const.sr_tv = $sr_vdd
            if const.sr_hq = 1
              let const.sr_tv = 0
            end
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
      * mode 2's first point: code sr_code2 at VDD/2, where the band search has it settled already
      if $sr_mode = 2
        if const.sr_it = 0
          if const.sr_stab[($sr_na - 5)*16 + $sr_code2] gt 0.5
            let const.sr_need = 0
            let const.sr_d = const.sr_dtab[($sr_na - 5)*16 + $sr_code2]
            let const.sr_set = 1
            echo "search: code $sr_code2 at VDD/2 from the band search, delay/T $&const.sr_d"
          end
        end
      end
      * the target beyond this code's reach at the rail, with sr_cstep = 1 (mode 0 only): the start takes the code
      * that 1/d in proportion to w0 + code puts at the target from the nearest settled trial (at least one code
      * on), and its trials begin again
      if const.sr_need = 0
        if const.sr_it gt 1
          if $sr_mode = 0
            if $sr_cstep = 1
              if abs(const.sr_df - const.sr_tgt) gt $sr_tol*const.sr_T
                let const.sr_x = (const.sr_w0 + const.sr_ca)*const.sr_df/const.sr_tgt - const.sr_w0
                let const.sr_q = -1
                if const.sr_df gt const.sr_tgt
                  let const.sr_q = ceil(const.sr_x)
                  if const.sr_q lt const.sr_ca + 1
                    let const.sr_q = const.sr_ca + 1
                  end
                  if const.sr_q gt 15
                    let const.sr_q = 15
                  end
                else
                  let const.sr_q = floor(const.sr_x)
                  if const.sr_q gt const.sr_ca - 1
                    let const.sr_q = const.sr_ca - 1
                  end
                  if const.sr_q lt 0
                    let const.sr_q = 0
                  end
                end
                if const.sr_q ne const.sr_ca
                  if const.sr_cs0 lt 0
                    let const.sr_cs0 = const.sr_ca
                  end
                  echo "search: the start lies beyond code $&const.sr_ca's reach (nearest $&const.sr_df s at $&const.sr_vf V); code $&const.sr_q"
                  * the first trial of the new code: where the old code's settled trials put the delay that 1/d in
                  * proportion to w0 + code turns into the target on the new code (1/d interpolated in vctrl between
                  * the nearest trials on either side of it; the rail where none lies beyond it)
                  let const.sr_x = const.sr_tgt*(const.sr_w0 + const.sr_q)/(const.sr_w0 + const.sr_ca)
                  let const.sr_ha = -1
                  let const.sr_hb = -1
                  let const.sr_k = 0
                  while const.sr_k lt const.sr_hn
                    if const.sr_hd[const.sr_k] ge const.sr_x
                      if const.sr_ha lt 0
                        let const.sr_ha = const.sr_k
                      else
                        if const.sr_hd[const.sr_k] lt const.sr_hd[const.sr_ha]
                          let const.sr_ha = const.sr_k
                        end
                      end
                    else
                      if const.sr_hb lt 0
                        let const.sr_hb = const.sr_k
                      else
                        if const.sr_hd[const.sr_k] gt const.sr_hd[const.sr_hb]
                          let const.sr_hb = const.sr_k
                        end
                      end
                    end
                    let const.sr_k = const.sr_k + 1
                  end
                  if const.sr_ha ge 0
                    if const.sr_hb ge 0
                      let const.sr_e1 = 1/const.sr_hd[const.sr_ha]
                      let const.sr_e2 = 1/const.sr_hd[const.sr_hb]
                      let const.sr_tv = const.sr_hv[const.sr_ha] + (1/const.sr_x - const.sr_e1)*(const.sr_hv[const.sr_hb] - const.sr_hv[const.sr_ha])/(const.sr_e2 - const.sr_e1)
                      if const.sr_tv lt 0
                        let const.sr_tv = 0
                      end
                      if const.sr_tv gt $sr_vdd
                        let const.sr_tv = $sr_vdd
                      end
                    end
                  end
                  let const.sr_hn = 0
                  let const.sr_ca = const.sr_q
                  let const.sr_hs = 0
                  let const.sr_hq = 0
                  let const.sr_side = 0
                  let const.sr_same = 0
                  let const.sr_same0 = 0
                  let const.sr_np = 0
                  let const.sr_df = 100*const.sr_T
                  let const.sr_need = 1
                end
              end
            end
          end
        end
      end
      if const.sr_need = 0
        if const.sr_it gt 0
          let const.sr_phase = 4
        end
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
    * the trial's edges: the first launch at least tset after the sources moved (or, where a band trial goes on
    * with its sources unmoved, the launch after its last edge's), then each next one, timed as it reaches fb (the
    * transient stops tset before each launch), until the trial is settled (see the header)
    let const.sr_i = ceil((const.sr_now + const.sr_tset - const.sr_l0)/const.sr_tp - 1e-6)
    let const.sr_k = 0
    let const.sr_ok = 0
    let const.sr_prev = -1
    if const.sr_ext = 1
      let const.sr_i = const.sr_ilast + 1
      let const.sr_k = 1
      let const.sr_prev = const.sr_dtab[(const.sr_n - 5)*16 + const.sr_tc]
      echo "search: code $&const.sr_tc goes on to a second edge (within 8 % of T, kept)"
    end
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
          let const.sr_set = 1
        end
      end
      if const.sr_in = 1
        let const.sr_ntr = const.sr_ntr + 1
        let const.sr_k = const.sr_k + 1
        let const.sr_ilast = const.sr_i
        let sr_x = const.sr_d/const.sr_T
        echo "search edge $&const.sr_ntr: launch $&const.sr_lau s, code $&const.sr_tc, sel $&const.sr_ts, vctrl $&const.sr_tv V, delay/T $&sr_x"
        if const.sr_k = 1
          if const.sr_phase lt 3
            if abs(const.sr_d - const.sr_ref) gt 0.03*const.sr_T
              let const.sr_ok = 1
              let const.sr_set = 0
              if abs(const.sr_d - const.sr_ref) gt 0.08*const.sr_T
                let const.sr_set = 1
              end
            end
          else
            if abs(const.sr_d - const.sr_ref) gt 0.05*const.sr_T
              if const.sr_tv gt 1e-6
                if const.sr_tv lt $sr_vdd - 1e-6
                  let const.sr_ok = 1
                  let const.sr_set = 0
                end
              end
            end
          end
        else
          if abs(const.sr_d - const.sr_prev) le 0.003*const.sr_T
            let const.sr_ok = 1
            let const.sr_set = 1
          else
            * three edges in a row within 0.6 % of T of each other, with no drift (the first and the last within
            * 0.3 %): a line whose edges alternate about a settled delay (ff: +-0.2 %), their mean
            if const.sr_k ge 3
              * max - min of three is half the sum of their distances
              let const.sr_w = (abs(const.sr_d - const.sr_prev) + abs(const.sr_prev - const.sr_pp) + abs(const.sr_d - const.sr_pp))/2
              if const.sr_w le 0.006*const.sr_T
                if abs(const.sr_d - const.sr_pp) le 0.003*const.sr_T
                  let const.sr_ok = 1
                  let const.sr_set = 1
                  * the mean taken below, (d + prev)/2, is then the three's
                  let const.sr_prev = 2*(const.sr_d + const.sr_prev + const.sr_pp)/3 - const.sr_d
                end
              end
            end
          end
        end
        if const.sr_k ge 8
          let const.sr_ok = 1
          let const.sr_set = 1
        end
        let const.sr_x = const.sr_d
        * settled on two edges: the trial's delay is their mean
        if const.sr_k gt 1
          if const.sr_ok = 1
            if const.sr_set = 1
              let const.sr_d = (const.sr_d + const.sr_prev)/2
            end
          end
        end
        let const.sr_pp = const.sr_prev
        let const.sr_prev = const.sr_x
        let const.sr_i = const.sr_i + 1
        if const.sr_ok = 1
          if const.sr_phase lt 3
            * the last edge, every N: t_N - refd plus the multiplexer's delay fb - t8 (sel = 8); settled as the
            * trial is, or by lying over 8 % of T from T
            let const.sr_nn = 5
            while const.sr_nn le 8
              if const.sr_d lt 9*const.sr_T
                let const.sr_dn = const.fo_tap[const.sr_nn] - const.fo_tap[0] + const.fo_f - const.fo_tap[8]
                let const.sr_dtab[(const.sr_nn - 5)*16 + const.sr_tc] = const.sr_dn
                let const.sr_stab[(const.sr_nn - 5)*16 + const.sr_tc] = const.sr_set
                if abs(const.sr_dn - const.sr_T) gt 0.08*const.sr_T
                  let const.sr_stab[(const.sr_nn - 5)*16 + const.sr_tc] = 1
                end
              else
                let const.sr_dtab[(const.sr_nn - 5)*16 + const.sr_tc] = 10*const.sr_T
                let const.sr_stab[(const.sr_nn - 5)*16 + const.sr_tc] = 1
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
let sr_x = const.sr_ca
if const.sr_cs0 ge 0
  let sr_x = const.sr_cs0
end
echo "band_code_a = $&sr_x"
echo "start_code = $&const.sr_ca"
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
