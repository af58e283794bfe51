# Amrift design failures

A short note for each design failure met, with its cause and fix, block by block.

## Design failures: the loop bench and the top assembly

- **Behavioural retime stand-in captured at the request, not on the reference edge.** Cause: bank A's
  clock was ref AND load, a level gate, so a request that rose while ref was high clocked the bank at
  once (mid-phase). Fix: every bank flop is clocked by ref (bank B by t4) with a hold multiplexer;
  pend runs from the capture to the first t4 rising edge.
- **Whole loop forced up from a 1.3 T start.** Cause: the lock detector sampled ref while its taps
  carry cell 0's delay, so at 1.3 T tap 6 sampled the next period's high phase and read "upper".
  Fix: lockdet samples refd (cell 0 and the dummy multiplexer), and fb carries a copy of lockdet's
  input load (cells/amrift.spice).
- **Loop bench: the cycle-15 error read 6 to 30 %.** Cause: the switch applied on the edge whose
  fb arrival was being timed, and the multiplexer and band changed while that edge was still in the
  line. Fix: the request is raised at cycle 15 and applied on the next edge (cycle 16), and each
  cycle's delay is timed from the edge's own refd edge to fb.
- **Loop bench: start search left the run (measure out of interval).** Cause: the first secant step
  used the planned gain of 4 ns/V; the behavioural line is slower at low vctrl, so the trial's edge
  came after the trial ended. Fix: the secant starts from the band search's own trial at VDD/2, and a
  start trial runs for 8 ns + 2 T.
- **Whole loop: wrong operating point with bypass=1.** Cause: ngspice's device bypass let the DC
  solution of the whole loop stop with the bias filter node at 13 mV against 0.48 V on its other side
  (no DC path between them) and lbias's loop off, so the line did not run. Fix: bypass off; KLU on
  (the default solver here was SPARSE, three times slower on the 2,200 devices of the loop).

- **Whole loop from a 0.7 T start: vctrl fell from 1.28 V to 0.2 V in two cycles, and the error was
  5.8 % at cycle 15 (loop bench, tt, start -0.3, first transistor run).** Cause: 0.70 T lies at the
  edge of the lock detector's lower region (0.69 T at N = 8 with the multiplexer's offset), and its
  lower held dn for whole periods at the full pump current with boost: about 0.44 V, 35 % of T, a
  period; the line then went far slow and upper pulled it back for five cycles. Fix: the pump's weak
  input is upper OR lower instead of fup OR fdn (cells/amrift.spice), so every force of the lock
  detector, a switch's or its own, drives at I_cp/4 without boost (about 6 % of T a period).
- **Loop bench: min_pulse_pct read 31 % at tt.** Cause: the line's taps carry cell 0's delay (a full
  stage, added for design review DR-7), so the last old half-period, tap 7 to tap 8 (625 ps, the old
  factor's own half-period), began just after the applying reference edge and was counted against the
  new period. Fix: the bench counts half-periods from the output edge of the tap-8 edge that closes
  the switching period, the instant the architecture's switch sequence calls t0 at the taps; the
  first one counted is tap 8 to the new tap 2 (DR-2's).

- **Whole loop at factor 2.5 from a 1.29 T start did not lock (make switch-up, tt, commit 144a297:
  err15 369 %).** Cause: not found yet; at N = 5 the lock detector's upper region starts at 1.28 T
  (lockdet block bench), so the start lies in it, where only the weak force acts. Fix: open (pending
  switch-up-dr1).
- **Loop bench start search, first transistor runs: start 1.29 T, not 1.30 T (tt, +0.3).** Cause:
  six halvings of a 0.55 V bracket leave 9 mV, and the line's gain near 0.7 V is about 6 ns/V. Fix: a
  last trial interpolated between the bracket's ends.

## Design failures: tables, bias, refrx, wincmp

- **wincmp, first cut: hysteresis from cross-coupled pfet loads spread 5x over corners.** Cause: with
  loads M3/M4 and cross-coupled M6/M7 (Allen-Holberg), the trip is set by the cross pair turning on in
  weak inversion, not by the W ratio b: b = 1.4 gave 9.5 mV at tt, 25 mV at ss and 4.6 mV at ff, and
  ratios near W = 1 um also moved with the model's W bins. Fix: a plain 5-transistor pair with a
  second stage, and hysteresis from a ~55 nA source/sink switched onto the pair's output by the
  comparator's own output (dI/gm, both from the same bias): 9.0 to 10.9 mV at all three corners.
- **wincmp, first cut: 36 to 50 ns response.** Cause: 5 um² pfet loads (W 5, L 1) on the internal
  nodes at 1 uA. Fix: loads W 2 L 0.5; the redesigned comparator answers a 0.1·VDD step in 6 to 8 ns.
- **wincmp: vmid cannot feed the pump's replica.** Cause: a ladder that moves vmid under 5 mV at 3 uA
  needs a 1.7 kOhm source, 270 uA of ladder current (0.49 mW against the block's 0.1 mW). Fix: the
  ladder runs at 10 uA (45 kOhm at vmid, 134 mV per 3 uA) and the pump buffers vmid.
- **refrx: 0.2 % duty error.** Cause: stage 1 at the minimum inverter's Wp/Wn (2.38) trips below
  VDD/2, so the input's rising edge is seen early. Fix: stage 1 Wp 3.5 (ratio 2.78): 0.04 % at tt,
  under 0.1 % at every corner, 0.3 % with 300 ps input edges.
- **Benches: ngspice control-language traps.** `<` inside `let` is a file redirection (use `lt`);
  `$var` takes `_`, `.` and letters after it as part of the name (`$dev_x` is the variable `dev_x`),
  so names are built as `$dev$u$name`; `{param}` does not expand inside `.control` (read the value
  from a node, e.g. `v(vdd)`); vectors of an earlier analysis are not visible after the next one
  (keep them in `set` variables). Each showed as a failed measure or a missing figure.
- **Kit: pfet gm/ID shelf.** The pfet_01v8 model's gm/ID has a shelf near 17.5 S/A (|VGS| 0.8 to
  0.95 V at L >= 0.3 um), so a gm/ID above it lands in deep weak inversion at nA/um. doc/tables.md
  marks those rows (deep); pfets are sized at 16 S/A or below.

## Design failures: lbias, dcell, fbmux, vcdl

Written against the line's last revisions in this issue. The committed dcell and lbias are the
revision that the loop runs used (commit 144a297); the later revisions of those two cells, which
the notes on lbias's OTA tail, the sense inverter and the pfet leg finger describe in part, were
not run in the loop and are not committed yet.

- **dcell, first cut: the classic starved inverter (input pair next to o1, starving legs below) had no
  starving at all: o1 fell to 0.3 V within 100 ps of the input edge.** Cause: with every band leg at
  W*L >= 4 um2 (the mismatch rule), the node x under the input nfet carries 100 to 900 fF (leg drains, the
  triode channel of the legs at rest, and the off legs' channels when their switches sit at the source),
  against ~20 fF on o1; the legs rest in triode at x = 0 and the edge dumps o1's charge into x. Moving the
  input switches to the rails failed the same way from the other side (the pfet legs kept y tied to o1).
  Fix: the legs never switch; their current is steered between o1 and a dump to the rail by two followers
  with their gates at vdd, so x stays at vdd - VGS and the legs stay in saturation.
- **dcell: self-steering dumps (gate o1, then gate out) took the current back from o1 only after o1 had
  fallen by a Vov, and left x to follow o1 to 0 after the trip.** Cause: the followers split the current by
  their gate voltages; the legs went to triode once per cycle, kicking vn/vp (stage delays along the line
  varied 535 to 573 ps at tt) and making each ramp depend on how long the previous phase lasted. Fix: the
  path is cut by a switch on o3 once the sense inverter has switched, the dumps are driven by NAND(in, o3)
  and NOR(in, o3) (full swing, on except while a ramp runs), and a conditional keeper rails o1 after the
  trip: stage delays within 1 ps along the line.
- **dcell: compressed band range (code 0 / code 15 delay 2.1 instead of 2.9).** Cause: with the trip below
  x's rest level, the end of the ramp also discharged x, whose capacitance grows with the number of legs
  on. Fix: followers at minimum width (x at 0.35 to 0.9 V over the current range, below the 0.88 V trip) and
  the path cut at the trip; band ratio 2.6 in the 1/I_u term.
- **dcell: rising and falling stage delays 20 to 30 % apart at ss, pulses merged down the line.** Cause:
  the sense inverter's trip at 0.55 VDD at ss and the pfet side's y nearer the trip. Fix: pfet leg finger
  1.1x lbias's (W 4.4), sense nfet W 2.6 L 0.2 (trip 0.49 to 0.52 VDD): within -6..+13 % from ff to ss.
  Left: at ss the slowest codes at the window's bottom (tau above ~1.6 ns) still merge (line bench
  dead_points); see the report.
- **lbias, first cut: source-degenerated nfet V-to-I could not keep gm*R >= 5 over the window.** Cause: at
  the window's bottom (0.67 V at ss) an nfet with its source above ground is barely on; K_dl near 4 ns/V
  needs I_u nearly proportional to vctrl. Fix: an OTA (pfet pair behind matched nfet followers) forces
  r = vctrl across R; G flat to < 1 %.
- **lbias, first cut: vp and vn settled in 13 and 23 ns (90 %).** Cause: the bias lines carry ~5.5 pF and
  ~7.5 pF of leg gates (the mismatch rule's area), against a 30 uA OTA tail and an OTA-driven vn. Fix: OTA
  tail 120 uA for vp, vn from an 80-finger diode: 90 % in 4 and 8 ns (line_bias bench). Still slow beside
  the loop's 10 MHz: see the report.
- **Bench: an ideal ibl source pushed current into the diode instead of sinking it.** Cause: `I vdd ibl`
  instead of `I ibl 0`; the OTA had no tail and vp floated, yet the line still ran. Fix: ibl sinks; the
  line_bias bench checks I_u against vctrl.
- **Kit: wide single fingers mirror badly.** A W 16 L 2 device carries 18 % (nfet) and -26 % (pfet) off
  eight W 2 fingers (the model's W bins). Fix: every ratioed device is written as nf fingers of the unit W.

## Design failures: dff, lockdet, swdet, retime

- **dff, first cut: clock-to-q 134 ps (q rising) and 153 ps (q falling) at tt into 2 fF.** Cause: a
  two-inverter local clock (ck -> cn -> cp) put two gate delays before the slave opened, and the
  minimum master NAND drove the slave node through the slave TG. Fix: one clock inverter, each TG
  taking ck on one gate and cn on the other; master NAND 0.84, slave TG pfet 1.26, q inverter nfet
  0.64: 61 / 82 ps at tt, 81 / 111 ps at ss. The falling clock edge was checked for a race (d moved
  -100 to +100 ps around it): q moves under 16 mV at every corner.
- **dff: a 150 ps reset with the clock high did not hold.** Cause: rn acts on b at once, but the
  master keeper needs rn -> b -> NAND -> TG -> a to settle before rn is released, about 200 ps.
  Fix: none in the cell; rn and sn low pulses must last 300 ps or more (the bench uses 300 ps). In
  use they last 2 ns (lockdet's force) or many periods (retime's rn).
- **swdet, first cut: outputs cleared 343 ps after the ref fall.** Cause: the clear went through the
  flops' clock inverter, the flops, the AOI222 and the output inverter. Fix: the output stage is
  NOR(fupb, not ref), so the ref fall ends the force two gates later (97 ps at tt); the flops take
  the new sel 150 ps after that with the output already low.
- **lockdet, first cut: upper and lower both high for 66 ps when fup came in the lower region.**
  Cause: lower was gated by fup through an inverter, an AOI21 and an inverter (3 gates) while upper
  rose through 2. Fix: NOR-NOR outputs, upper = NOR(fdn, NOR(fup, ur)), lower = NOR(fup, NOR(fdn,
  lr)): a force reaches the opposite output in one gate and its own in two.
- **lockdet, thesis logic: false lower and active pockets inside upper at N = 8 and 7.** Cause: with
  A = Q2 (tap 2 samples ref), A falls at a line delay (N/2)(D + dl) while C = Q6 wraps back to 0 at
  (N/6)(1 + D + dl) (duty D, sampling offset dl about 0.02 T); for D + dl over 1/2 the wrap comes
  first, leaving lower then active just above a stage delay of T/4: measured d = 1.78 to 1.83 T at
  N = 7, duty 50 %, and 2.0 to 2.2 T at N = 8, duty 55 %, a false lock wherever the slow band codes
  reach 1.25 ns a stage. Fix: for N = 8 and 7, A comes from a fifth flop clocked by t2 delayed
  0.07 to 0.12 T (two L 0.65 inverters): no pocket in a fine scan from 1.0 to 1.45 ns a stage at
  any duty; upper now holds to 2.1 ns a stage or more. Regions near lock unchanged.
- **retime, first cut: bank A moved 512 ps after the ref rise at tt (limit 450 at every corner).**
  Cause: four gates in the gated clock (ref -> refn -> clkA -> NAND -> gclk, 217 ps) and outputs
  taken from the flops' qb (140 ps) through one inverter into 40 fF. Fix: the gate NAND takes ref
  straight from the pin (EN moves only after ref is low there, so gclk still has no runt), and each
  output is two inverters from q: 257 to 368 ps at tt.
- **Benches: ngspice traps met here.** A d edge 2.5 ps before a clock breakpoint with a 1 ps maximum
  step aborted the run ("timestep too small"; 22 of 100 offsets); a 2 ps maximum step never did
  (500 offsets). `let x = a < b` is a redirection, not a compare (use `if`). Each finished plot stays
  in memory, so a bench of hundreds of runs grew to 2.6 GB and slowed down: `destroy all` after each
  run. The default SPARSE solver took 22.9 s for 20 flops against 0.58 s for one; `.options klu`
  took 10.9 s (linear in the device count).

## Design failures: pfd, reshaper, cp (and their benches)

- **PFD reset pulse 200 ps.** Two delay inverters in the reset path on top of the five-gate loop
  gave 200 ps at tt (270 ps ss). Fix: no added stages, stronger reset NAND and output-stage pullup:
  148 ps tt, 197 ss, 117 ff (benches/unit/pfd.sp).
- **Reshaper complements with a gap.** rup/rdn came through a transmission gate and rupb/rdnb through
  an inverter; both switches of a steering pair were off for 30 to 50 ps at each edge, the pump's
  source nodes jumped 0.3 to 0.6 V, the sink's gate line vbn was kicked by 40 mV, and the static
  offset was about 40 ps (Q(0) = +7 fC). Fix: an overlap latch (cross-coupled NAND2) in each channel,
  so that each pair switches make-before-break.
- **Unequal latches.** A NOR2 latch for the dn channel (the natural overlap polarity for nfets)
  waited on a slower edge and made the dn charge window 50 ps shorter than the up one: offset
  -24 ps. Fix: the same NAND2 latch in both channels, one inverter after it for up and two for dn.
- **Latch too weak for larger switches.** With the steering switches doubled (next item) the
  minimum-size NAND latch could not drive the bigger output inverters: rup stayed under 1.2 V, the
  vrep-side pfet never turned off and the up charge at lock fell by 40 %. Fix: latch W 2.
- **Up current lost at ss.** Steering pfet W 6 dropped 0.29 V at 280 uA (I_icp 40 uA): the up
  fingers left saturation at vctrl 1.1 V at ss and I_up fell 17 % under I_dn (spe 37 ps). Fix:
  steering pair W 12 (pfet) / 10 (nfet), mode switches W 16 / 8: mismatch 4.6 %, spe 8 ps there.
- **Mirror diodes at other VDS than the fingers.** The pfet diode on icp had 0.7 V more VSD than the
  bank fingers, so I_up was 2 % (tt) to 5 % (ss) under I_dn. Fix: replicas of the steering switches
  (same current density) in series with the pfet diode, its copy and the nfet diode.
- **Boost legs kicked icp.** Switching 14 unit fingers at their sources traded their gate charge
  with icp (the boosted up current came out lower than the plain one); with a drain switch on the
  same fingers (triode gate capacitance) icp moved 34 mV and every leg carried +27 % for
  nanoseconds. Fix: boost device L 0.3 (a tenth of the gate area) with a drain switch: icp moves
  3 mV.
- **weak and sel switched at the supply side.** Turning 18 fingers off when weak rose pulled icp down
  100 mV: the weak current was 2.5x I_cp/4 for several ns (force kick 2.6x too large). Fix: weak
  and sel steer those fingers to vrep (mode pairs); the supply-side switches open only in rst.
  Force kick now 0.93 to 1.18 of I_cp/4 x T/2.
- **Replica amplifier too weak.** With a 10 uA tail and 0.3 pF on vrep, a 2 ns one-sided pulse took
  vrep to 0.1 V and it needed 10 ns to come back; the next dn pulse then kicked vbn (+20 % sink
  current). Fix: 40 uA tail, 1 pF on vrep.
- **Bench: negative source delay.** For e = -0.3T the first fb edge had a negative pulse delay and
  was lost, so Q(-0.3T) was 17 % too large. Fix: cycles at 2 ns and 7 ns.
- **Bench: lost ngspice vectors.** Vectors first made after a `run` live in that run's plot and are
  gone after the next `run` (the bench failed with "RHS invalid"). Fix: all bookkeeping vectors are
  made before the first run, in the const plot.

## Design failures: combiner, outbuf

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
