* cycles.ctl: the true delay of every cycle's edge in a whole-loop run (design review RL-1), for the benches
* loop, pullin and period. Included into a .control section after the run's transient (benches/lib/loopnet.inc:
* cycle c's reference edge rises at (2 + c)*T).
* In (string variables): cy_last (the last cycle), cy_csw (the cycle whose tick requests the switch; its edge
* still travels the first state, and every later one the second), cy_na, cy_nb (their N), cy_T (s), cy_vh (V),
* cy_tend (the run's end).
* Each cycle's edge is followed through the line (benches/lib/follow.ctl): refd's rise after the cycle's
* reference edge, the first t1 rise after it, each t_k after t_(k-1) up to the N it travels, then fb; d = fb -
* refd. Where a select change made fb rise before the edge came (fb's rise more than 0.5 ns after t_N), d is
* t_N - refd plus the multiplexer's delay fb - t_N of the cycle before, and a note says so. An edge that is not
* found prints "Error: ..." (a failed run); if it has not come through by the run's end, its figure is the least
* delay it can have, the run's end less its refd rise.
* Out (const plot): cy_d[c] (s) and cy_err[c] = |d - T| / T in %, c = 0 .. cy_last (at most 99); printed:
* cycle_err_pct_C for every cycle.
set cy_plot = $curplot
setplot const
let cy_d = vector(100)*0
let cy_err = vector(100)*0
let cy_k = 0
let cy_mux = 0
let cy_x = 0
setplot $cy_plot
set fo_vh = "$cy_vh"
set fo_quiet = 0
set fo_tend = "$cy_tend"
while const.cy_k le $cy_last
  let const.cy_x = (2 + const.cy_k)*$cy_T
  set fo_t0 = "$&const.cy_x"
  set fo_n = "$cy_na"
  if const.cy_k gt $cy_csw
    set fo_n = "$cy_nb"
  end
.include follow.ctl
  let const.cy_d[const.cy_k] = const.fo_d
  if const.fo_bad ne 0
    * the edge had not come through by the run's end: its delay is over (end - refd), the figure, and the run fails
    let const.cy_d[const.cy_k] = $cy_tend - const.fo_tap[0]
    let const.cy_x = const.cy_d[const.cy_k]/$cy_T
    echo "Error: the edge of cycle $&const.cy_k was not followed through the line by the run's end: its delay is over $&const.cy_x T"
  else
    if const.fo_fbown = 1
      let const.cy_mux = const.fo_f - const.fo_tap[$fo_n]
    else
      let const.cy_d[const.cy_k] = const.fo_tap[$fo_n] - const.fo_tap[0] + const.cy_mux
      echo "note: cycle $&const.cy_k: fb rose at $&const.fo_f s, not within 0.5 ns of t$fo_n; its delay is t$fo_n - refd plus the multiplexer's delay of the cycle before"
    end
  end
  let const.cy_err[const.cy_k] = abs(const.cy_d[const.cy_k] - $cy_T)/$cy_T*100
  let const.cy_x = const.cy_err[const.cy_k]
  echo "cycle_err_pct_$&const.cy_k = $&const.cy_x"
  let const.cy_k = const.cy_k + 1
end
