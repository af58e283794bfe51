# Design failures: combiner, outbuf

- **combiner, first cut: 342 ps detector pulses.** Cause: delay inverters i2, i3 at L 0.5 um; a pulse
  over half the 625 ps tap spacing at factor 4. Fix: L 0.25 um: 166 ps tt, 223 ps ss, 117 ps ff at the
  flop's clock.
- **combiner: the tap paths differed by 10 to 20 ps (output period error 17 to 21 ps with ideal taps,
  factors 4, 3.5, 2.5).** Cause: plain two-input stacks in the tree; a pulse arriving on the lower
  device of a stack must also charge the node between the devices, one on the upper device need not,
  so taps 1/5, odd/even etc. took different times. Fix: each two-input gate of the tree split into two
  half-width stacks with the inputs in opposite order: period error at most 1.2 ps at every corner.
- **combiner: duty cycle 53 % at factor 4 (high 646 ps, low 586 ps).** Cause: the flop's pb came from
  one inverter 31 ps after p; meanwhile the slave keeper's pass nfet (gate pb) still held y low while
  the slave input passed a high through its nfet alone, so y rose 25 ps slower than it fell. Fix: the
  latches' other phase ck is p through an always-on pass gate that matches the pb inverter's delay
  (24 and 28 ps at tt); the flop's rising and falling delays now differ by 3 ps (tt, ff) to 6 ps (ss).
- **combiner: always-on slave keeper stopped the flop.** Cause: tried instead of the clocked keeper, a
  weak keeper needs long devices (L 1 to 2 um), whose 7 to 24 fF of gate on the output node made the
  loop slower than the pulse. Fix: back to the clocked keeper with matched ck/pb.
- **combiner: lost and double toggles for pulses under 140 ps at ss (76 ps at ff).** Cause: the flop took
  D straight from the slave node y; when the pulse ended, the master pass gate reopened and shared
  charge between the old master value on x and the new y before the slave keeper had taken over.
  Margin was 1.4x against the 223 ps pulse at ss. Fix: D from the buffered yq = not y, the slave
  driven through a buffer xd (0.84/1.68) and a 0.84/1.68 pass gate; a pulse-width sweep of the flop
  alone, driven by two inverters, toggles correctly from 62 ps at ff and 102 ps at ss (2x margin).
- **outbuf: duty 50.56 % at factor 4, tt.** Cause: stage 1 at Wp/Wn 2 made the middle node (fan-out
  4.7) rise slowly, so the output's falling edge came 5 ps late. Fix: Wp 2.2: high minus low time
  +3.5 ps tt, -3.4 ps ss, +1.3 ps ff at 800 MHz (50 +- 0.15 %).
- **Bench: control-language traps.** `v(xc_$f.p)` reads the variable `f.p`; write `v(xc_{$f}.p)`. A
  voltage measure's failure sentinel must lie outside the signal (a low node reads -1e-5 V, so a
  sentinel of -1 tested with `< 0` flagged a good measure).
- **switchwin deck: counting loops failed the run.** Cause: the loops over output crossings and detector
  pulses ended on a measure that found nothing, and ngspice prints that as a line starting "Error:", which
  fails the run. Fix: each loop is bounded by the last crossing (`cross=LAST`, `rise=LAST`), so every measure
  in it must succeed and a failure is a real one.
- **switchwin deck: results lost between runs.** Cause: `let const.x = ...` from a tran plot does not create x
  in the const plot, and `alterparam ta=${ta}p` passed the text "$tap". Fix: every persistent vector is made in
  the const plot before the first run; a parameter value is computed with let and passed through set.
- **switchwin deck: the old state loaded a period late with the transistor retime.** Cause: its request flop
  samples req on a ref fall, and ref started low, so the first rise that could capture came one period after
  the one planned (the behavioural stand-in samples on the rise). Fix: ref starts high and falls at 0.6 ns.
- **switchwin deck: t_a taken on sel, with a 15 ns calibration run.** Cause: sel (s8) moves 45 to 65 ps before
  the band bits (40 fF each), while the tap timing models the band's move; the calibration ran up to the
  switch. Fix: t_a is taken on band bit b1 rising; D_rt comes from the old-state load, which raises b2 (same
  driver and load), in a run of 5.5 ns; each run prints its measured apply instant (within 2.6 ps of t_a).
- **switchwin deck: 16 runs of 55 s, over the 10-minute budget.** Cause: about 1100 devices (retime, two
  combiners) at a 10 ps step over 35 ns a run. Fix: the pre-fix combiner became a mode of the one instance
  (nofix=1), launches end at t0 + 2T (three periods from t0), t0 moved to 11.5 ns, `bypass=1` (figures moved
  at most 0.05 ps), and the 4 -> 3.5 change at 4 of the 8 t_a: 6 to 8 minutes a corner.
