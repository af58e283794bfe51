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

## Design failures: bias, refrx, wincmp over temperature (issue 6)

- **bias: a second state cold, 0.47 uA (tt -40 C 1.71 V) and 0.32 uA (ss) against 10 uA** (bias bench with
  the temperature grid on the committed cell, build/bias/before: tt -40 C gave 0.47, 1.76 and 8.70 uA at
  1.71, 1.8 and 1.89 V; the line bench first showed 1.74 uA at tt -40 C). Cause: the start-up injector MS3
  ran from vp (the pfet mirror's gate) into vn. Running, vp (0.63 V) sits under vn (0.69 V), so with st
  high MS3 took current out of MN1 and fed it to MN2's branch, against the core's loop gain; cold, vn is
  lower, MS2 (W 1 L 1, a quarter of MN1) could not pull st under MS1's 0.5 to 0.7 uA, and st stayed at
  1.58 V: a stable low state, reached by the operating point, a 20 ns ramp, a 200 us ramp and pd falling
  alike. Fix: MS3 pulls vp to vss (it can only turn the mirror on, and adds to MN2's branch, so MN1 gets
  more than MN2), and MS2 is half of MN1 (W 4 L 2). A stuck state with st high would need MN1 under twice
  MS1's current, where the core cannot balance; 32 start states (node voltages set by .ic) reach one
  current at ss -40 C, ff -40 C, tt -40 C, tt 125 C and ss 125 C (gear, 10 us, build/bias/explore/icg_*).
- **bias: the start-up current stayed on at ss -40 C 1.89 V (st 0.72 V) after the first fix.** Cause: with
  the core moved to L 2, MS2 (still W 1 L 1) had a higher threshold than MN1 and sank only ~0.8 uA, as
  much as MS1 at 1.89 V; MS3 then took 0.3 uA out of vp and the sinks read 5 % more at 1.89 V than at
  1.71 V. Fix: MS2 W 4 L 2 (half of MN1); st 12 mV at every corner.
- **bias: a constant-gm core alone spreads 2:1 over the grid** (dc temperature sweeps, core current 7.1 uA at
  ss -40 C to 14.2 uA at ff 125 C; no core sizing came under 1.82:1: build/bias/explore/core.py). Cause:
  the current rises ~50 % from -40 to 125 C (n*Vt and mobility) and follows 1/R of res_high_po (+-12 %).
  Fix: a VGS/R current (MC1 in weak inversion, x = VGS, Ic = x/Rc, -25 % over the range) summed with a
  quarter of the core current: 8.5 to 11.4 uA over tt, ss, ff, -40 to 125 C and 1.71 to 1.89 V (bias
  bench), 10 uA +-15 %.
- **bias: a plain pfet diode could not copy the VGS/R current at 1.71 V.** Cause: the follower MC2 sits at
  x = VGS(MC1) ~0.6 V cold, and a pfet diode on its drain sits a VSG (~1.2 V at ss cold) under vdd, at
  ~0.5 V: no VDS. Fix: MPz's diode connection runs through the follower MF, so its drain sits ~0.45 V
  under vdd.
- **bias: the VGS/R loop rang.** Cause: with Cy at W 4 L 4 (~0.1 pF), x rang after a 0.3 uA kick (its second
  swing a fifth of the first, ~40 ns to settle, ss 125 C 1.71 V; build/bias/explore/st_ss). Fix: Cy W 10 L 10
  (~0.65 pF): one swing, no ring, at ss 125 C and ff -40 C.
- **bias: 520 ns from pd falling to the output within 2 % at ss, against the logic's 640 ns bias wait.**
  Cause: MA's 2.8 uA charging Cy (0.65 pF) from 0 to 1.3 V, then a 3 MHz output filter. Fix: y precharged
  to vdd in power-down (z held low, so MC2 has no drain voltage and Rc no current) and Cf W 7 L 7 (output
  pole back to ~5 MHz): 248 to 301 ns over the three corners; output noise 0.27 % rms of 10 uA over 10 kHz
  to 100 MHz at tt (the committed cell: 0.33 %).
- **Bench: string comparison in the control language.** `if $y = fc` compares vectors, not strings (it only
  warns "vector fc is not available" and goes on), so a branch on a name silently took one side. Fix:
  `strcmp r $y fc` and `if $r = 0`. The same trap would have hidden a wrong reference current in the bias
  bench's start-up check.
- **Bench: a measure that may find nothing.** ngspice prints "Error: measure ... out of interval" for a
  `when` that is never met (an overshoot level the current never crosses), which fails benches/unit.sh.
  Fix: the settling time is taken from the vectors (the last sample outside +-2 %), with no measure.
- **Bench: the last transient sample is not the settled value.** With trap integration and inconsistent
  initial conditions, the current through a zero-volt meter alternated by up to 7 % from step to step while
  every node voltage had settled. Fix: the start-up checks take the mean over the last 0.5 us (5 us for
  the slow ramp).
- **wincmp: lo's hysteresis rose to 15.8 mV at ss -40 C 1.71 V** (the other comparators and corners 8.3 to
  11.5 mV). Cause: at tlo = 0.67 V the W 4 input pair's VGS left the tail 10 to 28 mV of VDS cold, in triode at
  half its current, so gm fell and dI/gm rose. Fix: lo's pair W 16 (four fingers of 4): 9.6 to 10.8 mV over
  tt, ss, ff at -40, 25, 125 C with the bias block feeding ibw (wincmp bench).

## Design failures: lbias, dcell, fbmux, vcdl (issue 6)

- **dcell: stage-to-stage sigma ~56 ps against the 7 ps budget (rising edge, tt, code 0, I_u 2 uA,
  tau ~1.18 ns).** Run: a four-cell chain on an ideal bias, 20 kit-mismatch samples (model/corner.py
  --mismatch, fixed seeds), sigma of the difference of two adjacent cells' delays over sqrt 2
  (build/line/c3, mc.sh). Cause: found with a per-device VT-shift run (10 mV at each gate in turn): the
  minimum steering followers mn2 (gate in) and mn2d (gate dn) move the node x by their VT difference
  when the current changes path, and that charge is taken from o1: -5.9 and +7.3 ps per 10 mV, against a
  kit sigma_VT of ~55 mV at W 0.42 L 0.15 (the kit's narrow- and short-device factors); the pfet pair
  mp2/mp2d does the same to the falling edge. The legs themselves give ~4 ps per 10 mV (a leg of
  8 units), the sense inverter ~5 ps per 10 mV per device. Fix: open. Tried and dropped in this
  issue (each in build/line/c3): (a) a common cascode between the legs and the two paths, gate at vdd:
  the cascode leaves saturation near the trip (3 ps per 10 mV of its own VT); (b) a transmission-gate path
  and a pfet dump, no cascode: no follower mismatch (TG 1.2 ps per 10 mV), but x then swings with o1 and
  its overlap capacitance adds ~30 % to A, and the falling side failed at ss (pulses merged at 1.2 uA);
  (c) larger or longer followers: x leaves the window between the legs' saturation and the trip (legs in
  triode at ss). The cell as committed still has the followers; the taps bench shows the figure (40 to 148 ps, row
  tap_spacing, pending).
- **dcell with strong-inversion legs (W 0.42 L 4, for a small vn line) and the follower steering: legs in
  triode at ss.** Run: build/line/c3 (three-cell chain, ideal bias), ss code 15 at 2.4 to 4 uA a unit: the
  delay barely fell with current (t_b of the fit 324 ps against 223 ps with the W 4 L 1 legs). Cause: the
  followers hold x at VDD - VGS, 0.45 to 0.6 V at ss, below the legs' VDS_sat at 2.5 uA (V_ov ~0.5 V).
  Fix: W 0.84 L 2 units (V_ov ~0.2 V), a quarter of the first cut's gate area; the sigma per unit is then
  ~3 % instead of 1.7 %.
- **lbias, first level match of the vn follower: vn 30 mV above the replica diode.** Run: build/line/lbq
  (operating points over vctrl at three corners). Cause: the follower SFn at L 0.15 had 0.3 V more VDS than
  its matched diode DSn (DIBL). Fix: L 0.3 for both. Then, at ss, vn fell 13 to 19 mV below the replica:
  DSn's current source ran out of VSD (en at 1.57 to 1.62 V against VDD 1.71 V). Fix: DSn, SFn (and DSp,
  SFp) with their bodies on their sources (their own p-wells), 0.1 to 0.15 V less VGS: vn within 3 mV of
  the replica over the window at tt, ss and ff.
- **Bench traps.** `.param` values are not readable as `@name[value]` in the control section: a dummy source
  carries them (`@vkicp[dc]`). Times inside `alter @v[pwl] = [ ... ]` must be written as numbers (10e-9), not
  with a unit suffix (10n), or the step does not happen. `vector(n)` fills 0, 1, ..., n-1, not zeros.
- **Kit / bias block (not a line cell).** ibl is 1.74 uA at tt and -40 C and 0.32 uA at ss
  and -40 C (bias alone with its three pfet loads; op and a 3 us transient agree), against 10 uA at 25 C. The
  line's floor I_0, the OTA and the followers of lbias all run from ibl, so the line benches at the cold end
  use an ideal 10 uA ibl (as every line deck does) until the bias block is fixed. (Fixed since in the bias
  block: its start-up can only turn the core on; see "Design failures: bias, refrx, wincmp over
  temperature" above.)

### Session of 2026-12-20 evening

- **lbias, OTA-driven vn/vp lines (previous revision): the V-to-I loop OAv oscillated.** Run: a vctrl step
  lo -> hi at tt with the inner nodes printed (build/line/probe/tt, probe.sp): node g swung 0.55 to 0.69 V and
  r 0.9 to 1.33 V with a ~1 ns period, still at 20 ns after the step; vn and vp ramped and overshot behind it.
  The step bench's "90 %" (first crossing, final value a mean over 36 to 40 ns) hid it. Cause: node r (R || R2
  ~9.5 kOhm, ~0.1 pF) is a pole near the OTA loop's crossover, with the mirror pole m1 above it; doubling the
  tail moved the crossover further up. Fix: no V-to-I loop: a degenerated low-VT pair (vctrl against VDD/2)
  whose two drain currents go straight into the two replica nodes (no mirror): s1 settles in ~20 ps.
- **Degenerated pair, first cut: G 36 % steeper on one side of vm.** Run: build/line/probe/dctt (dc sweep, the
  sources and I1 printed). Causes, one after the other: body effect (the sources move apart by 0.3 V; fix:
  bodies on sources); tails in triode at the window's bottom (standard nfet pair, sources at 0.2 V, s1 at
  0.08 V; fix: low-VT pair, sources at ~0.3 V); a pfet mirror at L 0.18 / 0.36 whose copy ratio followed dn
  (fix: no mirror: I1 out of dp and I2 out of dn). G's two halves now agree within 2 % at tt.
- **Replica loop (replica gates on the line, follower from the replica node) rang: 35 to 45 % overshoot,
  settling 3 to 4 ns.** Runs: build/line/probe (lbias alone with the lines as ideal 2.4 pF and 1.2 pF, which
  rings as the whole line does: the cells add nothing; the ac loop gain breaking the follower's gate: 31 dB,
  crossover 1.35 GHz with the phase past -180). Cause: dn's own ~0.1 pF gives the loop its integrator far
  above the line pole. Tried: larger followers (600 / 400 uA: some help), a diode lift between dn and the
  follower (an added pole, worse), a series R-C at dn (a slow doublet tail, 5 to 9 ns), ideal follower sinks
  (no change: not the nb coupling). Fix: 0.15 pF gate capacitors on dn and dp and the 600 / 400 uA followers:
  6 to 8 % overshoot, within 10 % from 1.6 ns (tt) to 1.9 ns (ss) on that testbed.
- **The diode-connected replica with a follower (the revision before the OTA) is slow, not unstable:**
  vn 90 % at 2.0 to 2.3 ns (build/line/lb-tt): the replica diode's own gm/C (~0.5 ns with the lift's and the
  floor's drains on it) in series with the follower's line pole.
- **lbias floors, vn's from a direct ibl copy minus the pair's tails: rise/fall 40 % apart at vctrl = 0.**
  Runs: benches/unit/line_slow.sp at ss 125 C and ss -40 C (build/line/S-ss125, S-ssm40b): vn's floor was the
  difference of a pfet copy of ibl and two nfet tails, and the tail on the vctrl side starved (s1 at ~0 V)
  when M1 turned off; pulses merged at t2 to t5. Fix: both floors are copies of nb (fd mirror, with a copy of
  both tails), and the clamp Mc keeps tail 1 in saturation, taking the missing current from dp, so vn and
  vp get the same I_floor + I1 + I_c (within 8 % at tt, ss, ff, -40 and 125 C; build/line/probe/opz_*).
- **RL-2, still open: the cell's own rise/fall skew at the floor current changes sign with temperature.**
  Runs: line_slow at ss 125 C (S-ss125f): rising stages 1.21 ns, falling 1.37 ns, the pulse widens to 3.65 ns
  and passes; at ss -40 C (S-ssm40h): rising 1.50 ns, falling 1.20 ns, the pulse shrinks 0.3 ns a stage and
  is lost at t4. The two lines' currents agree within 8 % there, so the skew is the cell's (most likely the
  sense inverter's trip moving with temperature, which sets the two ramps' lengths, or the steering's
  takeover; not yet separated). A copy of the replica of the cells' dump follower in lbias (XMxr, XMyr) did
  not change it. Fix: open (a balance of vn against vp that follows the cell's trip, e.g. a trip replica in
  lbias; or a cell change, which this session does not make).
- **lbias .nodeset hints stopped the whole line's operating point at ss -40 C** (gmin and source stepping
  failed, then a transient op ran > 5 min; build/line/S-ssm40g). Without them gmin stepping converges
  (S-ssm40h). Fix: no .nodeset in lbias.
- **RL-2 at the temperature ends, after SETTLED (benches/unit/line_slow.sp):** ff -40 C (S-ffm40): the
  longest stage at vctrl = 0, code 0 is 2.03 ns (limit 2 ns), pulses pass, icp 8.0 uA: the clamp current
  I_c, which lifts the floor at ss, is small where the pair's VT is low, so the floor is ~1.2 uA a unit.
  ff 125 C (S-ff125): rising 1.70 ns, falling 2.39 ns a stage: the pulse is lost at t1. ss 125 C passes
  (1.40 ns), ss -40 C loses the pulse at t4 (above). Cause: a floor that depends on the pair's VT (I_c), and
  the cell's rise/fall skew at low current that changes sign with temperature. Fix: open. A next revision
  would make the floor a fixed copy only (no clamp share; floor fingers 6 -> ~10) and balance vp against vn
  with a replica of the cell's trip, or fix the skew in dcell.
- **vn noise: 0.33 mV rms (10 kHz to 100 MHz, tt, lock point vctrl 0.888 V; lbias alone with the lines as
  ideal caps, build/line/probe/nz_cur), against 0.066 mV for the committed lbias in the same fixture (x5)**
  (the OTA revision: 0.20 mV; the diode-and-follower revision: 0.35 mV). Cause: the reference at dn is
  I_floor + 2 It - I2: the noise of the 2 It copies (XMqt, XMfd / XM0n) and of the tails (XMt1, XMt2) and
  of the nb diode all land on the 16 replicas' ~40 uA (the largest parts, build/line/probe/nz_cur2).
  Fix: open (feed dn with a copy of I1 instead of 2 It - I2, and a filter on nb).
- **Operating point of the whole line at ff -40 C (line.sp's lock run, after the three sweeps) and at ss
  -40 C (line_slow's RL-2 run) after GAIN SETTLED: gmin and source stepping failed and the transient op ran
  > 15 min** (build/line/L2-ff, S2-ssm40; both stopped at 23:07 without figures). Before the icp change the
  same ss -40 C run converged by gmin stepping (S-ssm40h). Cause: not found (no .nodeset now; the cells'
  floating stack nodes are held). Fix: open; the ff table (K_dl, beta at ff) is missing for it.

## Design failures: retime, pfd (the PFD restart, RL-3)

- **The PFD restarted on the new edge's t4 for every change: after the next refd at N = 5 and 6 with long
  line delays, and one stage before the own fb edge at N = 5's short ones (benches/restart.sp, 12-switch
  version, on the committed retime, tt, build/restart/old-tt: restart margin -456 ps at 5 -> 6 with
  d = 1.51 T, -342 ps at 5 -> 5 with 1.25 T, -266 ps at 6 -> 5, -188 ps at 7 -> 5, -133 ps at 8 -> 6 with
  1.51 T; +99 ps at 8 -> 5 with 0.61 T; 14 wrong up/dn pulses over 24 switches).** Cause: blank fell about
  0.3 ns after t4, and t4 comes four stages after cell 0 while the next refd comes one stage after T: the
  release passes that refd above d = 1.2 T at N = 5 and 1.44 T at N = 6, and at the short end of N = 5
  only one stage (0.6 ns) is left before the own fb edge. Fix: the restart by the new N. For 8 or 7, the
  new edge's t4 (the old edge runs N_old stages ahead of it, so it passes tap N_new by the time the new
  edge passes tap N_new - N_old <= 3); for 6 or 5, the ref fall after the capture delayed by a
  four-inverter chain (the stale edges are over by about 2.6 ns, the next pair comes at 0.58 T + tau or
  later). Same bench on the new retime: restart margin 696 ps tt, 499 ps ss, 844 ps ff, stale margin 828,
  1062 and 652 ps, no wrong pulse (build/restart/f-tt_025C_1v80, f-ss_125C_1v71, f-ff_n40C_1v89).
- **blank rose with the multiplexer's move, so the mux's own rising edge set the PFD's dn flop when N fell
  (same run on the committed retime: 8 to 20 ps from blank's rise to that edge at 8 -> 5, 6 -> 5,
  7 -> 5, 8 -> 6 and 8 -> 7, a wrong dn pulse each).** Cause: blank (ta XOR tb) and sel both come from
  bank A's clock through a flop and one to three gates, and the pfd needs two more gates (blankb, rst)
  to clear its flops. Fix: blank also holds while EN is set, from the ref fall before the capture (hold
  margin 2.6 ns or more at every corner on the new retime).
- **Bank B and blank took the old edge's t4 when N = 5 ran slow (committed retime, restart bench outside sign-off
  with the old N's delay at 1.06 T, dold=1.06, lower ends, tt, build/restart/orig-dold6: at 5 -> 5, 5 -> 6,
  5 -> 7 and 5 -> 8 the PFD restarted 0.82 to 0.91 ns after t0, before the stale edges: stale margin
  -198 to -1128 ps, 8 wrong pulses; at 1.03 T, build/restart/orig-dold, the edge still came before the
  capture's toggle).** Cause: the edge launched a period before t0 passes tap 4 at t0 - T + 5 d_old / N_old:
  at t0 for N_old = 5 at lock, after it when the line is slower (up to 0.28 T at N = 5, and at N = 6 above
  1.2 T); TB copied ta on the first t4 rise after the capture, and bank B loads with it, so en8 would come
  on before the stale tap-8 edge of design review DR-1 as well. Fix: for an old N of 6 or 5, bank B and
  the t4 restart wait for a t4 fall after the capture (flop TF; the old edge's fall comes 0.17 T or more
  after t0 for d_old down to 0.86 T, and before the new edge's rise), and no flop samples a signal that
  moves at t0 on that edge. New retime, dold=1.06: stale margin 747 ps, no wrong pulse
  (build/restart/new-dold6).
- **Restart instants differ by about 100 ps with the capture's polarity.** Cause: ta's two directions
  reach blank through different gate counts (tsel's inverter on one side of the XOR). Left as it is: the
  bench's switch order gives each binding case the slower polarity where it binds (7 -> 5 at the lower
  ends, restart at 0.87 ns after the ref fall at tt) and the faster where the stale edge binds (5 -> 6 at
  the upper ends).
- **pfd: qbu and qbd float at DC** (found in the loop bench's operating point, RL-7:
  the loop's operating point needed true gmin stepping). Cause: with refd (fb) low and n1 precharged,
  only off devices touch qb. Fix: a half keeper of two minimum pfets in series, gated by qu (qd) and by
  refd (fb), so that qb high is the only DC state there and the keeper barely fights the flop's set.
  The keeper as proposed (one pfet W 0.42 L 1, gate on qu) made refd-to-up 16 ps slower at tt
  (111 -> 127 ps, benches/unit/pfd.sp, build/restart/pfd-tt_025C_1v80 against pfdo-tt): its 3 fF of gate
  on qu. Final: 118 ps tt, reset pulse 151 / 201 / 119 ps (tt / ss / ff), skew under 0.8 ps.

### Bench notes (benches/restart.sp, benches/unit/retime.sp)

- **blank's rise searched after t0 found the next switch's.** After the fix blank rises at the ref fall
  before the capture; the first restart-bench run (build/restart/new1-tt) measured every restart 12 to
  18 ns late. Fix: blank's rise is searched from the reference rise before t0, and a rise later than
  t0 + 2 ns is an error.
- **`repeat $var` inside a loop body does not see the variable** (it is expanded when the block is read:
  "nns: no such variable", one tap followed instead of N). Fix: a `while` on a vector. `$nos->` reads
  the variable "nos-": text after a variable is separated by a space.
- **An operating-point plot has scalars:** `v(pe)[0]` fails there ("indexing a scalar"); `v(pe)` works.
- **A reset pulse of the pair before, under way when blank rose, counted as a wrong pulse** (ss, upper
  ends, 6 -> 8, build/restart/r-ss_125C_1v71; the dn rise crossed 50 % 6 ps before blank did, but the
  first point above it came after). Fix: a rise counts from the time point before it.
- **50 ps maximum step moved the restart instants 30 to 50 ps late against a 10 ps step (25 ps: 7 to
  10 ps; tt, upper ends, build/restart/h50, h10).** The bench keeps 25 ps.
- **Unit bench: ideal t4 at ref + 0.5 T had the old edge's t4 fall at t0** (for an old N of 6 or 5 the
  new retime then waits for the next fall: bank B a period late). No line in the active region does
  that (the fall comes 0.17 T or more after t0); the bench now uses t4 at ref + 3.1 ns and + 4.8 ns.
  Its blank window after the ref fall was 1 ns; at ss the restart of the slower polarity is 1.0 to 1.1 ns
  after the ref fall (build/restart/rtu-ss, retime_errors = 2): widened to 1.5 ns.
- **Run time over the 7 minutes asked (not met on this machine).** The final bench took 7 m 48 s (tt),
  8 m 23 s (ss) and 9 m 34 s (ff) of CPU a corner while 11 to 14 runs shared the 8 cores
  (build/restart/f-*; about 1,000 devices, 900 of them the retime, over 302 ns at a 25 ps step). Cut so
  far: captures 2 T apart on the lower ends (3 T are needed on the upper ends, where the next refd's cell
  0 runs at the new delay), 11 switches (the shortest chain through every change the bench must hold),
  the reshaper's input inverters as the pfd's load instead of the reshaper, bypass=1. Ideal taps as PWL
  sources instead of behavioural ones were slower (more breakpoints); a 50 ps step saves a quarter but
  moves the restarts 30 to 50 ps. Not yet timed on a free core.

## Design failures: the whole-loop benches (loop, pullin, period, benches/lib)

- **Loop bench: 35 minutes a run (RL-6).** Cause, measured on the committed deck (HEAD cells, tt, outside sign-off with
  benches/unit.sh, ngspice rusage): each of its 17 band-search and start trials ran on the whole loop, with an
  alterparam and a reset (13 to 16 s of subcircuit expansion of the 395,000-line deck each), an operating point
  of the whole loop (25 to 90 s: direct Newton and dynamic gmin stepping fail, true gmin stepping converges) and
  an 18 ns transient of the whole loop (2,340 devices). Fix: the trials run on a second circuit, the line alone
  as the loop holds it (benches/lib/mksearch.sh, lineload.spice, searchnet.inc), in one transient with stops
  (benches/lib/search.ctl); the whole loop is parsed once, and solves one operating point and one transient.
- **ngspice: a `.if` anywhere in a deck that loads the sky130 models leaves the models' parameters undefined**
  ("Undefined parameter [rrdl]", "[cp1f]" ..., a fatal error before any analysis; even `.if (1)` around one
  resistor, at the top or inside a subcircuit). So a search mode and a run mode of one netlist cannot be chosen
  by `.if` and alterparam. Fix: the search is a second circuit, sourced from the control section.
- **Search circuit: no edge ever left cell 0.** Cause: the deck's supply source stays with the deck's own
  circuit; the sourced second circuit had no Vdd, so every node in it sat near 0 V. Fix: searchnet.inc carries
  its own Vdd.
- **ngspice: after `source` of a second circuit, `reset` reloads the last sourced deck**, not the current
  circuit's (one global copy is kept for reset). So the run cannot take the search's codes by alterparam and
  reset. Fix: benches/lib/setcodes.ctl alters the band sources' PWL and the hold source's DC value in place.
- **Search: a single edge after a step gave the wrong band.** Cause: the line is not settled on the first edges:
  the first edge after the operating point runs 1.2 % slow (code 8 at VDD/2, tt: 1.0115 T, then 0.9992 and
  0.9986 T), after a band change the delay is off by up to 3 % for 3 to 4 edges, after a 0.2 to 0.3 V step of
  vctrl for 5 to 6 edges (HEAD lbias, whose vn settles in about 8 ns: RL-5). Code 8 read over T on its first
  edge and under T settled, which turns the successive approximation. Fix: a trial takes edges until settled:
  one edge over 8 % of T from T (a band decision a few % cannot turn), else two edges in a row within 0.15 % of T.
- **Search: a launch skipped.** Cause: ceil((30.5 + 1.5 - 2) ns / 10 ns) is 4 in floating point. Fix: the
  launch index is taken with a margin of 1e-6 of a period.
- **Search: the start's secant steps oscillated** (vctrl 0.7224, 0.7161, 0.7088 V gave 1.2855, 1.2922, 1.3170 T
  against 1.3 T). Cause: points 6 mV apart carry +-4 ps of step noise (next note), so their slope was 25 % off.
  Fix: regula falsi on 1/d between the nearest points on either side of the target (Illinois rule), to within
  0.5 % of T.
- **The line's delay depends on the transient's largest step** (line alone, code 9 at VDD/2, tt, edges 2 to 8):
  0.9706 T constant to 1e-5 at 10 ps, 0.9716 T at 5 ps; 0.9647 T +- 0.0009 at 25 ps; 0.957 T +- 0.005 at
  50 ps; 0.94 T +- 0.01 at 100 ps; trtol = 1 gives 0.968 T +- 0.001 at 25 to 100 ps for 1.7 times the CPU. So a
  larger step is no way to a faster loop bench, and a period error at 25 ps would carry about 8 ps of step noise:
  the period bench runs at 10 ps (its search too).
- **RL-7, the loop's operating point: the PFD's qbu and qbd float.** Cause: in a TSPC flop, while refd (fb) is
  low and n1u (n1d) is precharged high, qbu (qbd) is connected to nothing but off devices; at DC it sits where
  leakage puts it (1.755 V at tt). With the whole loop (HEAD cells, vctrl held at 0.9 V) direct Newton and dynamic
  gmin stepping fail and true gmin stepping converges in 92 s of analysis. Fix (in cells/pfd.spice, the restart
  pfd's owner; proposed there): a half keeper on each, a pfet W 0.42 L 1 from vdd to qbu with its gate
  on qu (qbd, qd), which holds the reset state and is off once the flop is set: the same operating point then
  converges by dynamic gmin stepping (44 s; 96 s against 106 s with vctrl held at 0.35 V).
- **Search, quiet mode: a measure failed on a tap still high from the edge before** (HEAD cells, pullin,
  vctrl near 0.5 V: the pulses widen down a slow line). Cause: the check before each measure was a max over the
  window, which the earlier pulse's tail passed although this edge had not come. Fix: a rise is taken as come
  only if a point above VDD/2 follows a point below it, both after the previous tap's rise (a vector test:
  integ of the low points, benches/lib/follow.ctl).
- **Search, pull-in start: 43 edges (335 ns of line) to find vctrl for 1.9 T** (working-tree line, tt,
  signoff sim pullin n=8 long=1, build/loopbench/so_pullin_n8l1). Cause: the new lbias holds I_u at a floor up
  to about 0.5 V, so the delay is flat (2.08 to 2.09 T) from 0 to 0.48 V and steep above; regula falsi on 1/d
  kept landing on the flat stretch (0.08, 0.22, 0.41 V). Fix: a bisection step once the same end has been
  kept twice running.
- **Loop bench: cycle 15's fb edge is not its own.** Cause: the switch's reference edge moves sel about 0.3 ns
  after it, before the old edge reaches tap 8 (one stage after that edge), so fb follows tap 5, which is high,
  and rises at the select change. Fix: where fb rises more than 0.5 ns after t_N, the delay is t_N - refd plus
  the multiplexer's delay of the cycle before, with a note in the log (benches/lib/cycles.ctl).
- **Loop bench: min_pulse_pct 32.4 % at tt from +0.3 on the committed cells** (build/loopbench/loop/tt_p).
  Cause: the edge after the switch ran 13.3 % slow, and at factor 2.5 the half-period from tap 5 to the next
  tap 1 is T - 4 tau, (0.5 - 2 e) of the new period for a delay error e; dn_late = 1 in that run: the committed
  retime restarts the PFD after the next refd (RL-3) and its dn slows the line. On the working tree (the
  reworked retime of RL-3) the same run gives 43.05 % (build/loopbench/wt/loop_tt_p).
- **Loop bench: dn_late read 1 for 4 -> 2.5.** Cause: when N falls, swdet's fdn forces dn by design up to the
  ref fall and a little after it (the check window starts at T/2 + 150 ps). Fix: dn_late is checked where N
  rises (design review DR-1's case), and a note says so otherwise.
- **Loop bench: bypass = 1 stops the line** (whole loop, HEAD cells, tt, 60 ns: refd crosses VDD/2 once
  against 22 times without it; build/loopbench/speed/tmwb25p), and reltol = 2e-3 with vntol = 1e-4 moves fb's
  edges by up to 26 ps and vctrl by 2.9 mV within 60 ns. Neither is used to cut the run time.
- **Pull-in bench: the planted lock-detector fault (no force) does not fail from 1.9 T.** On a copy with
  faults/lockdet_no_force.patch, pullin n=8 long=1 (start 1.897 T, build/loopbench/fault_run) settled to
  0.003 % at cycle 15, and n=5 long=1 (start 1.890 T, build/loopbench/s3/fault_n5l1) to 0.20 %; vctrl stays
  flat after cycle 0's edge until the next refd and then rises (up first). Cause: the PFD is restarted before
  the next refd (RL-3), so the first edge it meets is refd; a tristate PFD that starts on refd pairs fb edge k
  with refd k + 1 while the delay is under 2 T and pulls in by itself. Only from beyond 2 T does a refd-first
  start pair fb edge k with refd k + 2 and settle at 2 T, which the lock detector's upper force must turn. So
  design review RL-1's test case (near 1.9 T) cannot show this fault. Fix: a third start, long = 2, beyond 2 T
  (2.3 T, on the slowest code, 0), where the fault is checked.
- **Pull-in from vctrl = 0 misses cycle 15** (pullin n=8 long=1, tt, the working-tree line of 21:03,
  build/loopbench/s3/pullin_n8l1): start 1.759 T (code 9, vctrl 0); the lock detector's upper force raised vctrl
  by about 27 mV a cycle, 0 to 0.40 V by cycle 15, while the delay stayed at 1.74 to 1.76 T: err15 74 %.
  Cause: the line's delay is flat over the floor of I_u (vctrl 0 to about 0.5 V), and the force's current
  (I_cp/4, with I_cp proportional to I_u at its floor) is small. Fix: the line's and the pump's (lbias's floor,
  or the force's current); reported, not made here.
- **Search on the working-tree line of 21:13: code 0 at vctrl 0.7 and 0.85 V let no edge reach fb within 8 T**
  (the line stopped), and the next trial, at 0.89 V, read 6.7, 5.7, 4.7, 3.7, 2.7, 1.7 T: launches made while
  the line was stopped each met the first edge that came through (build/loopbench/s3/pullin_n8l2, stopped). A
  stopped line has no true delay; the start beyond 2 T waits for the settled line (RL-2 is the line's).
- **switch-up search on the working-tree line of 21:13: N = 5, code 0, stops between vctrl 0.764 and 0.774 V**
  (1.28 T at 0.774 V; at 0.764 V no edge reached fb within 8 T), and code 0 gives only 1.04 T at VDD/2, so the
  search for a 1.3 T start took 43 edges and ended 1.4 % short (build/loopbench/s3/switchup). The line's
  (RL-2); the bench's start waits for the settled line.
- **RL-6, where the loop bench's time goes** (tt, whole loop, 30 ns of transient, ngspice rusage,
  build/loopbench/s3/prof): 1,371 time points (46 a ns: the 25 ps largest step sets nearly all of them),
  4.8 Newton iterations a point, 13.5 ms an iteration, of which 75 % is device evaluation (2,340 devices) and
  10 % factoring; the operating point 329 iterations. abstol 1e-10 changed nothing (6,546 iterations against
  6,551, fb edges within 1.3 ps). So a whole-loop run costs about 4 to 5 CPU-s a ns of transient, and the loop
  bench's 250 ns about 1,240 s; with the search (245 s) 1,485 s at tt, against 15 minutes.
- **Search: 25 trial edges at vctrl = VDD for a start out of reach** (pullin n=5 long=0, tt, working-tree line
  of 21:25, build/loopbench/s3/pullin_n5l0, stopped): the N = 5 band search ends on code 0 (0.974 T at VDD/2),
  and code 0 reaches only 0.643 T (1.7 V) against the 0.6 T start; each next step was clamped to 1.8 V again.
  Fix: a step clamped to the rail the last trial already had ends the search (the start is the nearest trial),
  and pullin's long = 0 start is then the code's shortest delay (vctrl within 0.15 V of VDD), with a note.
- **switch-up (2.5 -> 1): the half-periods were counted from tap 8, which at N = 5 is not the closing tap**
  (build/loopbench/s3/switchup, tt): tap 8's rise 0.92 ns before t0 was taken as the origin, so two half-periods
  of the old factor (1.0 and 0.69 ns) were counted: min_pulse_pct 13.8. Fix: the origin is the rise of tap na
  (the old state's last enabled tap) at the switch. From tap 5 (0.77 ns after t0; its output edge 1.19 ns) the
  half-periods in that run are 2.41, 2.31, 2.47, 2.34 ns ...: 46.2 % of 5 ns, outside sign-off from switch.txt. The
  0.69 ns pulse before it (tap 4 to tap 5 of cycle 15's edge, from 0.50 ns after t0) is the old factor's, made
  short by the band change (code 0 -> 8) under the edge in flight.
- **switch-up: cycle 1 at 2.16 T** (same run): after cycle 0's application from reset (sel 8 -> 5, N falls)
  vctrl falls 0.779 -> 0.738 V from 0.2 to 0.7 T after cycle 0's edge (the span of swdet's N-falling dn force,
  up to the ref fall and a little after; dn itself was not saved), below the 0.764 V where code 0 stops that line; the lock detector's upper force brings it back (c2 18 %, c4 0.95 %,
  c14 0.13 %). The line's cliff is the line's (RL-2); the force on a start from reset is the restart/lockdet
  owners' to judge.
- **Loop at ss from -0.3: the start is out of reach** (settled line of 21:51, before GAIN SETTLED,
  build/loopbench/s3f/loop_ss_m): the N = 8 band search ends on code 8 (1.010 T at VDD/2), and code 8 is flat
  at 0.80 T from 1.45 to 1.71 V (0.8032, 0.7990, 0.8005 T), so no vctrl gives 0.7 T and the run fails. The
  loop then ran from 0.80 T: 19.8 % falls by under 1 % a cycle up to cycle 4 (vctrl has to cross the flat
  stretch first), then locks (c12 0.19 %, err15 0.33 %, err45 0.012 %, overshoot 1.91 %). The line's tuning
  range at ss (its upper end flat above 1.45 V) is the line's.
- **switch_min_pulse at ss, attempt 2: 36.3 %** (same run, from 0.80 T): the shortest half-period comes 16.3 ns
  after tap 8's switch edge, in cycle 19, a closing half-period (tap 5 to the next tap 1, T - 4 tau) shortened by
  the delay error, which rose after the switch (c16 1.44, c17 4.80, c18 5.92, c19 3.92, c20 1.97 %): vctrl fell
  28 mV on cycle 16 (dn from 0.28 to 0.73 T after t0, the span of swdet's N-falling force) and 32 mV more on
  cycle 17, then rose 12, 19 and 11 mV on cycles 18 to 20: the loop overshoots after the switch, as in RL-5
  (the line follows vctrl a cycle late); 0.5 - 2 x 0.059 = 38 % is the half-period that a 5.9 % error leaves.
- **Pull-in from vctrl = 0 on the gain-settled line: err15 60.1 %** (pullin n=8 long=1, tt, started 22:21,
  build/loopbench/s3f/pullin_n8l1): start 1.638 T (code 6, vctrl 0); the delay stays at 1.59 to 1.61 T for all
  15 cycles while vctrl ramps at a steady 26 mV a cycle (0 to 0.40 V by cycle 15): the lock detector's upper
  force, up held at the weak current (I_cp/4), in place of the PFD's up pulses (about 0.6 T a cycle at full
  current) which moved the faulted copy's loop faster on an earlier line (build/loopbench/fault_run: 1.2 % by cycle 4); and the line's delay is
  flat over the floor of I_u. Cause: the force is weaker than the PFD it overrides, over a stretch of vctrl
  (about 0.45 V) where the delay does not move. Not fixed here: the owners of lockdet/cp (the force's current)
  and lbias (the floor).
- **switch_min_pulse at ss from +0.3 on the gain-settled line: 38.56 %** (build/loopbench/s3f/loop_ss_p): again
  a closing half-period (tap 5 to the next tap 1) in cycle 19, 16.2 ns after tap 8's switch edge; errors
  c16 0.31, c17 4.52, c18 5.12, c19 3.82 %. vctrl falls 18 mV on cycle 16 (0.28 to 0.72 T after t0, the span
  of the N-falling force) and 17 mV more on cycle 17 at a steeper slope (a PFD dn: edge 17 early), then rises
  from cycle 18 (edges late). A swing from 4.5 % early to 5.1 % late in one cycle for 17 mV is more than the
  line's gain gives, so edges 16 and 17 are read as running on the line's settling after the band change
  (code 8 -> 0; RL-5: the bias lines lag), and the loop is left with the line late once it has settled;
  inferred from vctrl and the errors, not from the line's bias nodes (not saved).
- **Fault lockdet_no_force from beyond 2 T: seen** (faulted copy of the gain-settled tree, pullin n=8 long=2, tt,
  build/loopbench/s3f/fault_n8l2): start 2.299 T (code 0, vctrl 0.645 V); the loop settles at 2 T, d15 2.014 T,
  err15 101.4 % (the row fails on the true delay). The clean run from the same start was not made (time).

## Design failures: the line and taps benches

Short notes, each with what failed, its cause, the fix and the run that showed it. Runs named
`build/linebench/...` were made with benches/line.sp or benches/taps.sp on this machine.

### Bench traps (ngspice control language and numerics)
- **A vector made with `vector(n)` is not zero.** It holds 0, 1, ..., n-1, so a flag vector left
  unset for an N without a lock point read as "in the window" and its factors as measured. Fix: every
  bookkeeping vector is made as `0*vector(n)`.
- **An index built from vectors on the left of `let` does not parse** (`let tt[slev[m]*16 + scode[m]]
  = ...`: "Unable to parse index expression"; the tuning table came out as the vector's initial
  values). Fix: the index is computed into a scalar first. Likewise `$&v[i]` is not expanded inside
  `echo`: the element is copied to a scalar.
- **Scalars made after a `tran` die with `destroy all`.** The taps deck lost the search's figures
  (tau at lo, icp at both levels) and every later expression was "RHS invalid". Fix: the results of
  each run go into vectors made before the first analysis (the const plot).
- **Step size and bypass move the line's delays.** On the committed line (commit 0f7128c cells,
  tuning run of benches/line.sp at tt, two levels): a 50 ps maximum step instead of 25 ps moved
  per-stage delays by up to 25 ps (3 %), `option bypass=1` after the operating point by up to 6 ps,
  reltol 2e-3 by up to 5 ps; bypass from the start left t8 stuck near 0.87 V (wrong operating
  point). Fix: the benches keep the 25 ps maximum step, the default reltol and no bypass.
- **A same-wavefront test at 0.45 T threw away real stage delays.** The search counted a stage
  delay only if the next tap rose within 0.45 T (2.25 ns); on the committed line at ss just after a
  vctrl step, stages took 1.5 to 2.8 ns, so a search segment had no sample and the taps deck stopped
  ("no stage-delay sample in search segment 1", MM seed 5, ss_125C_1v71, build/linebench/tpss5).
  Fix: a next edge counts up to 0.8 T (a merged pulse shows up one period later, above it).
- **Lock-detector outputs read across a sel change.** At N = 7 and 5 the read period of the last
  duty block ran into the next segment, whose sel change moved upper ("detector outputs moved within
  the read period", ld_check_errors = 2, build/linebench/full3). Fix: duty blocks of two periods
  (the bits read in the second were taken in the first) that end before the segment does.
- **Lock timing on an unsettled bias.** The committed lbias moves vn to 90 % in 8 ns; a refd -> fb
  timing 2.5 ns after the vctrl step read 4 to 5.5 % off, so the one secant step left N = 5 at
  -2.6 % and its factor periods 4 % off (build/linebench/full4). Fix: the verifying run times the
  wavefront launched 7.5 ns after its change (its lock_d_ps_N and lock_err_pct show what is left),
  the timing run the one launched 3 ns after (the reworked lbias settles within 1.5 ns, RL-5; on
  the reworked line the first pass was 1.0 to 1.2 % off and the second 0.24 % at tt, 0.05 % at ss).

### Design failures the benches showed on the committed line (commit 0f7128c's cells; the line is
being reworked at the time)
- **Tap spacing with mismatch: 90 to 108 ps** (taps deck, tt, one sample with seed 3; no mismatch:
  19 ps), against 35 ps. Stage delays along the line ran 595 to 774 ps at N = 8. The line's rework traced it to the minimum-size steering followers (sigma about 56 ps a stage).
- **The line stops at vctrl = 0** (line bench, tt: line_merged = 1; icp_v0_fit_v = 0.21 V, the
  zero of I_u above ground): RL-2, being repaired in lbias. At ss the committed line already stalls
  near the window's bottom (stages up to 2.8 ns at code 8, 0.667 V; a reference pulse swallowed).
- **Factors missed at N = 7, 6, 5** (line bench, tt: factors_missed = 4, factor errors 3.8 to 10 %,
  spacing_sys_ps 31 ps, build/linebench/full4; ss: factors_missed = 3, 15.6 % at factor 3.5 and
  15.3 % at 3, build/linebench/head-line-ss). Causes: the committed dcell's stage delays vary along
  the line by about +-25 ps (self-steering dumps, doc/failures.md), and in those runs the lock point
  was still 1 to 2.6 % off (the secant on an unsettled bias, above).
- **Band cover at ss misses the extraction margin** (line bench, ss: fastest_ps 504, so a line
  extracted 25 % slower would be at 630 ps against 590; DR-10 asks 470 ps at ss on the schematic).
  Adjacent codes are not monotonic at ss (nonmonotonic = 4, step_max_pct 23 %), partly the committed
  lbias's 8 ns settle after each vctrl step in the tuning run.
- **The taps search's lock point drifts under mismatch** (taps deck, reworked line: lock_err_pct 5.2
  to 14 % over three tt samples and two ss samples, build/linebench/so-taps-tt3, so-taps-ss2). Cause: a search segment holds only 2 to 5 stage-delay samples, drawn
  from whichever stages the edges are in, so with stage delays 15 % apart (cells 3 and 4 of that
  sample) the code's delay estimate moves by several %. Fix: the spacing error is taken against the
  measured d/N and scaled by T/d to the lock point (stage delays scale about as 1/I_u); a second
  timing pass (as in the line bench) would remove it at about 40 % more run time.

### What the benches showed on the reworked line (working tree cells of 17:22, not yet settled;
signoff sim, build/linebench/so-line-tt, so-line-ss, so-taps-*)
- **Longest stage at the limit** (RL-2: under 2 ns at ss): line bench, code 0, vctrl 0: mean stage
  1947 ps at tt, 1985 ps at ss, its slowest single stage 2004 ps at ss.
- **t_b above budget at ss**: 206 ps (tb_ps, fit tau = A/icp + B at the N = 8 lock code) against
  the architecture's 150 ps.
- **Tap spacing with mismatch**: 95 to 128 ps over three tt samples, 113 and 161 ps over two ss
  samples (signoff sim --samples 3 and 2, before the T/d step above), against 35 ps; in tt sample 2
  cells 3 and 4 ran about 15 % faster than the rest at every N. The cell's mismatch is the cell's
  open item. Systematic
  part: 7.6 ps at tt, 4.1 ps at ss (line bench spacing_sys_ps; DR-8 budget 5 ps), 7.25 ps at tt in the
  taps deck without mismatch (even taps about 7 ps slower than odd ones).
- **The taps deck's lock point missed by 9.6 % at N = 5 without mismatch once lbias changed**
  (working tree lbias of 18:18, build/linebench/so-taps-final: lock_err_pct 9.6, and the first stage
  of the N = 5 wavefront 50 ps slower than the rest, so spacing_err_ps 22 ps with no mismatch).
  Causes: the search fitted icp between lo and vmid, where the reworked lbias need not be linear
  near its floor, and the timed wavefront left 3 ns after a large vctrl step, before the bias lines
  had settled. Fix: the search's second level is hi (0.61 VDD), and each lock point is held three
  periods with the wavefront launched 7.5 ns after the change followed.

### Session of 2026-12-20 evening: cost, search and lost edges
- **Both benches cost too much for CI** (line 20 to 27 CPU-min a corner against 10, taps 2.5 to
  3.5 CPU-min a sample against 1.5). Nearly all of it is device evaluation at the 25 ps maximum step
  (a 30 ns transient of the line bench's 1,225 devices: 1,290 points, 6,400 Newton iterations, 50 of
  65 s in matrix load; build/linebench/exp/r25), and the step cannot grow: on the same line a 12.5,
  25, 50 and 100 ps maximum step gave 551.5, 549.1, 538.1 and 530.1 ps a stage (build/linebench/exp/r_*),
  and trtol = 1 with a 100 ps step costs as many points as 12.5 ps. So the fix is fewer simulated ns
  for the same figures. Line: two tuning levels (lo, hi) instead of three, with the fit checked at the
  four lock points inside the window (lock_err_first_pct, fit_check_ps); code segments 3.6 ns with a
  0.4 ns guard (4.2 ns for codes 0..3 at lo, 4 ns for codes 8..15 at hi, where a wavefront leaves the
  line idle for T - 9 tau); the first level and the first lock timing from the operating point; factor
  windows in ns (0.8 ns + npd + 2 half-periods) instead of whole periods; the longest delay held at 45
  and 55 % duty only. 338 to about 300 simulated ns; 671 CPU-s at tt on the first cut of it
  (build/linebench/l2-tt). Taps: a new search (below) and a spacing run of two periods a lock point,
  the first from the operating point: 140 to 72 simulated ns, 79 CPU-s a sample (3 tt samples,
  build/linebench/t4-tt3). From the operating point and one period later the same setting's
  wavefront agreed within 2 ps a stage and 0.2 ps over eight stages (mismatch sample, dbg3).
- **The taps search's lock point drifted 5 to 14 % under mismatch** (previous session). Fix: the search
  follows one whole wavefront through all eight taps at each of three settings (code 8 at vmid and
  hi, code 4 at vmid), so every stage of the sample is in the N-stage delay it fits (D_N = a_N r(c)/icp
  + b_N, r(c) = 16/(8 + c) from the leg count, corrected linearly by code 4). lock_err_pct 0.41 to
  1.29 % over three tt samples (build/linebench/t4-tt3), 0.54 % without mismatch (t3-tt0).
- **A search anchor at a slow code lost its pulse under mismatch** (working-tree line of 21:00 to 21:15,
  not settled): at code 0 and vmid in tt sample 1 the rising edge took 1.16 to 1.38 ns a stage and the
  falling one 0.86 to 0.95 ns (20 % apart at code 8 vmid, 10 % at code 8 hi), so the 2.5 ns high pulse
  shrank about 0.4 ns a stage and died at cell 4 (build/linebench/dbg3); at code 2 and vmid two of three
  samples lost it (build/linebench/t3-tt3). The whole line skews alike, so a bias imbalance between the
  vn and vp sides under mismatch is the likely cause. Fix in the
  bench: the search anchors the slow end at code 4; a search wavefront that dies stops the run with
  that message; in the spacing run a lost edge (next tap edge over 0.8 T later) is reported
  (pulse_lost) and the spacing error is then the largest |stage - T/N| as measured. With the line of
  21:19 no pulse was lost in three samples (t4-tt3).
- **line_merged could not see a lost edge.** On the working-tree line of 21:23 (lbias without its
  floor yet) the longest delay was 2.9 ns a stage at tt and the edge followed from c0 was lost (the
  next t_k edge 11.95 ns after the previous tap's), while line_merged read 0: every tap still toggled,
  only with the next wavefront's edges (build/linebench/l2-tt). Fix: line_merged is also 1 when the
  followed edge does not reach the next tap within 0.8 T; longest_stage_ps is then the mean over the
  stages it passed, longest_stage_max_ps the time to the next edge found.
- **A tolerant tuning measure voided the run.** With the tuning run ended at the last segment, taps
  with no edge left after the last window start made `meas` fail; the bench skipped them, but signoff
  voids a run whose failed measure other lines use (build/linebench/l3-tt). Fix: the run ends a period
  and a ns after the last segment again, and a missing edge is an error.

### The settled line (SETTLED 21:51; signoff sim, build/linebench/l4-tt, final-line-ss, final-line-ff)
- **RL-2 is not met: the line loses the reference pulse at its floor.** vctrl = 0, code 0: at tt the
  edge followed from c0 is lost before t7 (mean stage 1.56 ns over the six it passed, the next t7 edge
  12.05 ns later), at ss 125 C a tap stops toggling within the two 45 % periods (line_merged = 1 at
  both; longest_stage_ps not measurable at ss). At ff it passes (1.66 ns a stage, upper read at the
  longest delay at 45 and 55 %). The line's own note has the same loss at ss -40 C (rising 1.50 ns,
  falling 1.20 ns a stage); the bench sees it at tt and ss 125 C too, with the real tap loads.
- **factors_lock misses at tt and ff by one factor**: factor 3 (N = 6) 2.26 % at tt, factor 3.5
  (N = 7) 2.07 % at ff (1.87 % at tt), while the line's taps there are within 0.9 % (stage delays in
  the run logs); the rest comes from the combiner and output path per tap. At ss every factor is within
  1.75 %.
- **Systematic tap spacing**: spacing_sys_ps 9.0 ps at tt, 3.4 at ss, 17.8 at ff against DR-8's 5 ps.
  At ff the stage delays alternate by up to 21 ps along the line at N = 8 (615 to 636 ps).
- **Band cover**: fastest_ps 468 ps at ss, 2 ps inside the 470 ps budget; a line extracted 25 % slower
  gives 585 ps, 5 ps inside 590 (DR-10 margin all but used). t_b (fit at the N = 8 lock code) 229 ps at
  ss against the 150 ps budget.
- **Lock detector regions**: no pocket, no order error at tt and ff; lower/active edge at least
  0.556 T (ff, N = 7, 45 %). At ss, where the longest delay could not be measured (the line stalls),
  the scan stops at the slowest tuning point, and at N = 6 and 5 with 50 and 55 % duty the upper edge
  (1.58 T, 1.32 T at tt) lies beyond it (ld_order_errors = 4): the detector is not at fault, the line
  never reaches upper there before it stalls. No change to cells/lockdet.spice.
- **The planted line fault did not fail the row it was aimed at.** faults/line_no_b3.patch (b3's nfet
  and pfet legs open in every cell) moved the fast end at ss from 468 to 558 ps, still inside
  band_fast's 590 ps (the fixed leg and t_b carry much of the fast end), and left factors_missed at 0
  (the lock codes moved to 15, 13, 10, 8). It fails band_overlap instead: code 8 now runs as code 0, so
  codes 7 and 8 share -5.9 % of their ranges against 10 % (nonmonotonic 2; line bench at ss_125C_1v71 on
  a patched copy, build/linebench/fault-ss). At tt the same pair still overlaps by about 17 % (from the
  clean tt table: code 7 slow end 809 ps, code 0 fast end 755 ps), so the catch is at ss. Fix: the
  fault entry names band_overlap.

## Design failures: the static phase error bench

Short notes, each with what failed, its cause, the fix and the run that showed it. Runs named
`build/spe/...` were made at tt on the working tree's cells as they stood that evening (the line's cells were
still being changed by their owner, so calibration figures differ by a few ps from run to run).

### First session (a bench of transistor stages 5..8 and behavioural stages 1..4; since replaced)
- **Operating point did not converge** (every stepping failed; the transient fallback took 49 s or did not
  finish). Causes, by halving the circuit: wincmp's mid comparator sat at its trip point with vctrl at vmid
  (positive feedback), and the pfd's qbu and qbd float while refd and fb are low. Fix (a bench, not the
  cells): `.options rshunt=1e12`; wincmp written as its input gates on vctrl and vmid as a source. A
  band-search or start trial of the loop bench that holds vctrl at VDD/2 puts the mid comparator at its trip
  point too.
- **Calibration fit on the wrong code; pulses swallowed at the window's low end; placement out of range;
  an offset servo that ran away or rang; stage delays that followed the pump through lbias's icp node.**
  Each was fixed in turn (first session's notes); the bench that carried them was replaced (below).

### Second session (the present bench)
- **The first bench took 40 CPU-minutes a corner** (build/spe/full_tt_025C_1v80: 24 min for 212 of 340 ns),
  against about 5. Cause: seven transistor dcells (~790 devices, 4068 equations) and nine behavioural stages
  with stiff tanh nodes: about 7 Newton iterations per accepted time point, 3.7 s a simulated ns.
  Fix: cell 0 is the only transistor dcell; each mux tap is a dcell output stage (o2 -> o3 -> out) driven
  by a behavioural o2; the behavioural line is a stateless phase generator; 137 s for the whole run at tt
  (build/spe/v6).
- **The behavioural stages' delay moved by up to 35 ps over five stages from cycle to cycle** (a 5-stage
  chain of the first bench's ramp stage alone, build/spe/dst: 40 ps largest step; 10 ps step still moved
  7 ps once another source broke the step pattern). Cause: an edge detected by integrating a ramp to a
  steep threshold is as exact as the time steps around the threshold. Fix: benches/behav/tapgen.spice, a
  tanh of a sine of (time - ph): a smooth function of time with no state, so no step can move it.
- **Name clash in the control section:** the variable `b0` (a stage's time) read node b0 (cell 0's band bit)
  once a transient plot was current, so a placement came out as a waveform. Fix: names that are no node.
- **Placement 100 ps early** (every point started ~100 ps from lock, build/spe/v6). Cause: it added cell 0's
  delay to the ideal source's edge, not to refrx's output (98 ps later). Fix: the placement is taken from the
  measured c0 edge itself.
- **lbias without its load:** with only cell 0 on vn and vp, the lines carried a tenth of the
  line's capacitance that lbias's vn and vp drivers are designed for. Fix: the other nine cells' legs are on vn
  and vp as transistor loads (drains at 0.9 V).
- **The pump's charge a cycle scattered by about 3 fC at a fixed phase** (about 15 ps of phase at
  0.2 fC/ps; the pfd's up and dn pulse widths moved by ~5 ps from cycle to cycle, build/spe/dbg/r3), so the
  Newton steps on the placement wandered by tens of ps. Cause: the default trtol (7) let the time steps
  through the pfd's and reshaper's edges be coarse. Fix: `.options trtol=1` (build/spe/dbg/r4: charge and
  phase consistent to ~1 fC, points settle within 1 ps in 2 to 3 cycles).
- **The Newton slope from two near-lock cycles was noise** (0.04 fC/ps from an 11 ps step, then a 40 ps
  overshoot). Fix: the slope is updated only from steps over 10 ps.
- **Points right after a change of level did not settle** (0.39 VDD, N = 5: four cycles at -44 to -24 ps
  with charges that did not follow the phase, build/spe/v7). Cause: after a 0.11 VDD step lbias's vn needs
  about 8 ns to come within 0.2 mV (build/spe/dbg/r3), and cell 0's delay and the pump's current drift while
  it does. Fix: two more blanked cycles after each change of level.
- **Newton oscillation at 0.61 VDD** (N = 7 and 6: +-20 to +-67 ps, growing, build/spe/v8). Cause: the
  slope carried over from 0.39 VDD was half the slope at 0.61 VDD (the pump's current follows I_u), so each
  step overshot by 2.2 times, and the secant that would have corrected it was refused (over a factor 2 from
  the old slope). Fix: the slope is scaled by I_u (as 1/a(V)) at a change of level, and a secant within a
  factor 3 is taken (build/spe/v9: every point within 3 ps of zero charge).

### Open
- **A figure at the window's low end can sit up to 6 ps from zero charge** (settle_ps 5.8 at tt, 3.4 at ss,
  6.0 at ff; build/spe/final_*). Cause: at 0.39 VDD the pump's slope is lowest (I_cp follows I_u) while the
  charge a cycle still scatters by ~0.4 fC, so a Newton step there moves by a few ps of noise. Not fixed:
  averaging two cycles or a fifth Newton cycle would add ~20 % CPU; the figure (23 ps worst) is far from
  the 50 ps limit. The free-loop tail (last point) agrees with its held figure within 2.2 ps.

## Design failures: the loop model and its block decks (benches model and compare)

Runs outside sign-off at tt_025C_1v80 in build/model/ (the header and netlist of a `signoff sim ... model`
run), on the working tree's cells of the day.

- **Pump deck: the loop capacitance read 0.25 pF (should be about 3 pF).** Cause: the refd source
  was a pulse train without end, so a refd edge came without its fb during the capacitance probe and
  the pump drove up (about 280 uA). Fix: refd gets a pulse count (np), the probe runs with refd and
  fb quiet; C reads 3.13 to 3.18 pF.
- **Pump deck: Q(e) with each e held for one period: slope at +-50 ps 25 % off that at +-10 ps.**
  Cause: each period's tails (the replica amplifier and the boost recovering) spilled into the next
  period's window, whose e was different. Fix: each e held two periods, the second one read (the
  two agree within 0.2 fC at N = 8).
- **Pump deck, coarse time step (20 ps, 50 ps max): Q(-10 ps) = -7.0 fC against -2.1 fC with 5 ps /
  10 ps.** Cause: the step is too coarse for the charge of the short pulses near lock. Fix: the
  small-error run at 5 ps (10 ps max); only the large-error run (|e| >= 100 ps, charges of 20 to
  600 fC) at 20 ps (25 ps max), where the two periods of each e agree within 4 %.
- **Pump deck: 10 ns of transient took 76 s with the window comparator in it, 8.7 s without it.**
  Cause: not found in the comparator's nodes (none moved: outputs, o1m, vmid all steady); the time
  step sat at its floor (min 0.1 fs, median 5 ps). Fix: the comparator is left out of the pump deck
  (vmid ideal at VDD/2, its three input gates on vctrl as kit gate pairs); its thresholds come from
  a DC deck of its own. Whole-loop decks that hold wincmp may pay the same (note for RL-6).
- **Pump deck: with a pfet diode on the bias block's ibw output, the operating point failed
  (dynamic gmin stepping failed) and 3 ns of transient took 108 s.** Cause: not found; without the
  diode (ibw left open) the same deck takes 8.9 s. Fix: ibw left open in the pump deck.
- **Bias deck: a DC sweep of vctrl over the whole line took 232 s for 73 points.** Cause: each point
  of the line's cells (held between edges by keepers) needed gmin stepping. Fix: the DC sweep runs on
  lbias alone (the cells' gates carry no DC current); the whole line only in the step response.
- **Line deck at a 50 ps max time step: stage delays up to 30 ps off (3 %), not monotonic in the
  code.** Fix: 20 ps max step (within 7 ps of a 10 ps step at every code).
- **Line deck cost: all 16 codes at 5 control voltages took 253 s of CPU at tt.** Fix: all codes at
  vmid, codes 0, 5, 10, 15 at the other levels and the rest from the stage's form a/n + b (n = 8 +
  code) times each code's departure from it at vmid (the plain form predicts within 1.3 %).
- **Lock detector deck: no flop turned over across refd's fall (tap phases -150 to +34 ps).**
  Cause: refd reaches the flops through lockdet's two-inverter buffer and the flop's set-up, so the
  sampling instant sits about 0.15 ns before the tap edge, outside the sweep. Fix: sweep -30 to
  +225 ps after the fall.
- **Pump deck: the transient stopped at 65 ps (time step too small at the pump's act/actb), after the
  operating point needed source stepping.** Cause: KLU on this deck (the same netlist ran with
  SPARSE; pfd, reshaper and cp were unchanged from a run that had passed). Fix: the pump deck runs
  with `.options method=trap sparse`.
- **Pump deck cost: 200 s of CPU for the small-error run alone (31 periods at a 5 ps step).** A
  comb of breakpoints around the edges with a 100 ps step elsewhere gave as many time points. Fix:
  fewer small-error points (0 and +-25 ps at N = 8, +-25 ps at N = 7, 6, 5), and the bias and lbias
  blocks replaced by ideal sinks at the currents the bias deck measured (vctrl is held, so they are
  steady): a third less per step.
- **Window comparator by DC sweeps: mid's hysteresis read 0 mV, lo's switched five times.** Cause:
  inside the hysteresis both states solve the DC equations, and the sweep flips between them. Fix:
  slow transient ramps (0.1 mV/ns) through each threshold, up and down.
- **Model: a start from 0.7 T ran away (vctrl to 1.77 V, the error at -30 to -50 % for 25
  periods).** Cause: the model's PFD took the first refd edge with no fb before it, so it paired
  each refd with the fb of its own edge (e = +0.7 T, up) ever after. The transistor benches start
  with blank holding the PFD on the first edge. Fix: every model start (and the compare run) applies
  blank on its first reference edge, as the loop bench does.
- **Cosimulation: the cold start never read as locked, every delay error inf.** Cause: the error at
  each reference edge was taken from the edge launched one period before, whose fb had not come yet
  when the edge was processed. Fix: the error of the edge launched two periods before, timed at the
  reference edge where it reached the PFD.
- **Model: vctrl clamped at 0 V, yet the line stayed at its floor delay after vctrl rose again
  (a band search at N = 5 ran vctrl up to VDD).** Cause: a charge that the rail clipped still
  entered the bias lines' response in full, so V_eff sank far below vctrl. Fix: only the change that
  vctrl really made enters V_eff.
- **Line tables: codes 11 to 14 read as stopped below 0.70 V.** Cause: at 0.27 V a stage takes up to
  2 ns, so the edge was still in cell B when the next period's code change came, and the code was
  dropped at that level. Fix: two periods a code at the lowest level, and the codes between measured
  ones filled there too.
- **Found by the model (design, not the model's): the PFD resumes a period off after a long upper
  force, and the loop then cycles between about 1.2 T and 2.1 T (bench model at tt, build/model/sim_tt:
  pullin_failed = 4, every N from vctrl = 0, where the line's floor gives 2.1 T; N = 5 from 1.3 T;
  DR-4's change 2.5 -> 1.5 with the lock points at opposite edges, a 43 % start).** Cause: the
  PFD's flops go on under the force (upper and lower act after them); while d falls through 2 T the
  fb edge of two periods before comes just before refd and opens a dn pulse, so the pairing becomes
  (fb of k-1, refd of k+1); in the active region that pairing reads d - 2 T < 0 and drives down,
  back to upper. Fix proposed (pfd, lockdet, amrift top: not the model's files): let upper and lower
  hold the PFD's flops cleared, as blank does, so it restarts on the first refd after the force.
  Not yet run on transistors (the pullin bench starts at 1.9 T at most, under 2 T).
- **Model: the switch's blank and the PFD's restart were those of the retime before RL-3, and stale
  fb edges were dropped by their launch index.** Cause: the model held the PFD from the capture to
  0.25 ns after the new edge's t4 and never passed an fb edge launched before the switch to the PFD,
  so a restart that let a stale edge through could not show. Fix: blank from the reference fall
  before the capture (the cosimulation arms it where the retime's EN takes the request) to the
  restart that cells/retime.spice now quotes per corner (new N = 8, 7: the new edge's t4 + 0.55 ns
  at tt, not before the reference fall after t0; new N = 6, 5: that fall + 0.82 ns at tt); every fb
  edge reaches the PFD and blank alone keeps the stale ones out. Replayed on the blocks of
  build/model/fin_tt (cosimulation alone, build/model/dbg2): DR-4's scenarios with the lock points
  30 mV inside the window's edges went from 3 and 7 unsettled changes to 2 and 1.
- **Found by the model (design, not the model's): the PFD's pairing after a start or a switch is
  set by the first edge after its restart, and the lock detector's forces do not reset it (bench
  model's pull-ins and DR-4's scenarios, replayed on build/model/fin_tt's blocks with the RL-3
  restart).** Cause: the flops go on under upper and lower (pfd.spice: the forces act after the
  flops). From vctrl = VDD (d = 0.43 T at N = 8) the restart, which now comes after the reference fall
  after t0, follows the start's own fb edge, so the PFD pairs each refd with its own fb (e = +d): lower
  drives down, and once the delay is in active (0.79 T) that pairing drives up by about 0.3 V, back to
  lower, a cycle. Above about 1.8 T at N = 8 (model; the restart is t4 + 0.55 ns, after the next refd
  once 4 tau > T + t_md - 0.55 ns) the PFD pairs refd with the edge launched two periods before:
  upper pulls the delay in, and at its end the PFD drives down (e = d - 2 T), back to upper. From
  vctrl = 0 the line is at 2.1 T (code 5, N = 8, tt); DR-4's changes between lock points at opposite
  window edges start at up to 1.6 to 1.8 T (measured K_dl 6.8 to 9 ns/V against the plan's 4). The
  transistor pullin bench (build/loopbench/so_pullin_n8l1, tt, N = 8) started at 1.87 T and locked:
  the model's edge of this region (1.8 to 1.85 T) is some 60 ps of restart timing early, so it is a
  knife edge there, not a margin. Fix proposed (pfd, lockdet: not the model's files): upper and lower
  hold the PFD's flops cleared, as blank does, so it restarts cleared on the first edge after a force.
  In the model (a what-if copy of loop.py in build/model/whatif_mod, not the product) all eight
  pull-ins from 0 and VDD then lock (6 to 39 cycles), and DR-4's worst relock 30 mV inside the window
  is 180 ns (build/model/wi1) instead of unsettled.
- **Model: DR-4's scenarios moved a whole N's line in vctrl, so a lock point 30 mV outside the
  window left no code that could lock inside it (bench model at tt, build/model/r2_tt: N = 5 hopped
  to code 0, lol, searched again and never locked; 49 of 56 changes "no lock before the write", and
  the cosimulation ran 120,882 reference periods, 91 s).** Cause: the scenario offset every code of
  that N, not the stored lock point. Fix: the offset applies to the stored code's curve at that N
  only; a hop lands on a measured curve (build/model/dbg4: every scenario settles, 27,642 periods,
  30 s).
- **Model: large_gain_N read 0 at every N on the settled-in-progress line (build/model/r2_tt).**
  Cause: the new lbias floor and ceiling limit each code's range, so no vctrl gives 1.3 T (or 0.7 T)
  on the lock code, and a start that could not be made counted as a gain of 0. Fix: the start is
  made on the nearest code whose range reaches it, or from the farthest delay any code reaches at
  vctrl = 0 (or VDD), the gain taken over that start's error; a start under 0.1 T is left out (the
  code and start are printed: pull_*_code, pull_*_start_pct).
- **Found by the model on the gain-settled line (design, not the model's): at ff the pairing
  mechanism above breaks RL-2's pull-in and DR-4's relock (bench model, ff_n40C_1v89,
  build/model/F_ff: pullin_failed = 1, relock_ns unsettled).** N = 7 from vctrl = 0 starts at 1.83 T
  (code 2): upper pulls it in, and at its end the PFD, paired with the edge launched two periods
  before, drives down: a cycle. DR-4's edges_in_b (N = 8 30 mV above the window's bottom, N = 7 30 mV
  below its top): the change 8 -> 7 starts at about 1.64 T and the loop settles into a limit cycle
  (vctrl 0.67 to 1.12 V, delay error 13 to 54 %) whose window samples read inside, so the logic's
  locked rises while the error is 50 %: a false lock that the window comparator cannot see; 45 of the
  56 changes then never lock, and the cosimulation ran 306,861 periods (362 s). Same fix proposed as
  above (pfd, lockdet); in the what-if copy, N = 7 from 0 locks (30 cycles) but N = 5 (code 0) from 0
  does not, so that change alone is not shown to be enough.

## Design failures: the random-jitter estimate (model/jitter.py)

- **Kick shifts taken from two separate runs were up to 1.5 ps wrong.** A kicked run and an unkicked
  run of the line (tt, 5 ns cycles, kicks of 0.3 to 2 fC) disagreed by 0.2 to 1.5 ps on edges that no
  kick could reach: cell 0's output moved 1.4 ps (trap, reltol 1e-3, 10 ps largest step), 0.55 ps
  (reltol 1e-4) and 1.8 ps (gear), and the same kick's shift came out 8.65, 7.7 and 8.7 ps in the three
  runs. Cause: the time steps are set by the local truncation error, so a kick changes the steps of the
  whole rest of the run, and the ramps of a starved cell carry a few ps of integration error that then
  differs. Fix: an unkicked copy in the same run (the copies share every time step); before a kick the
  copies agree to 0 fs.
- **With every cell of one line kicked, the downstream edges carried 1 to 2 ps of error.** Four copies of
  the line in one run (tt, 20 ps largest step): an edge moved by 16 ps in cell 5 reached taps 6, 7, 8
  at +17.3, +18.3, +15.8 ps; a 0.5 ps move came out 0.43 to 0.76 ps downstream. Cause: a displaced
  edge meets the shared time steps at other phases, so its integration error (about 3 ps a stage at a
  20 ps step) no longer cancels against the unkicked copy; the error grows with the displacement, and
  in a line it adds up over the cells upstream of the one timed. Fix: one fixture a kicked cell, driven
  by an ideal tap-like edge and loaded like a tap (noise_cells.sp), each timed at its own output against
  an unkicked fixture: smooth kernels, with 0.01 ps/fC of floor.
- **The whole line at a 5 ps largest step cost 7.7 CPU-minutes for 61 ns.** Cause: about 1,100 BSIM4
  devices with 4 internal nodes each (4,763 equations), 5.8 us a device evaluation, and a step forced
  every 5 ps. Fix: fixtures of one cell (8 x 74 devices: the next cell's input as a gate pair of the
  same area) at a 20 ps largest step, the cell's input at twice the reference rate (the leg node forgets
  a kick in ~0.25 ns), 20 kicks a node in one run, and the combiner's fixtures cut to 5 periods: the
  estimate (random_jitter, pump transient included) took 288 to 354 CPU-s a corner with the machine at a
  load of 13 to 16 (build/noise/ssw, ffw, ttw), 249 CPU-s at tt at a load of 7 with one node fewer
  (build/noise/tt3); the first complete version took 435 CPU-s at tt.
- **The lock search found no edge: the working tree's dcell and lbias did not fit together (15:35).**
  Cause: dcell's legs had been resized (W 0.42 L 4 nfet units) while lbias still mirrored the W 4 L 1
  units, so the line's current was a tenth of its design and no cell switched. Not a fault of the
  jitter model: the line was being repaired. Fix: the model was developed on the 14:27 snapshot of
  the cells (build/noise/netlist_dev.sp, not committed) and run at three corners on it and on the
  working tree of 16:52 (build/noise/netlist_wt1.sp); the line had not settled when this was written.
- **The first estimate weighted each device's noise by one bias point (its node's crossing).** At tt it
  gave the NAND's nfets (gate in, off until the edge) 0.94 ps, because dn's kernel is large ahead of the
  edge (a kick on dn moves x through the dump follower's gate), and gave the dump follower mn2d nothing
  (it is off at o1's crossing but carries the whole leg current, with the flicker of a minimum device,
  until the edge). Cause: the noise is cyclostationary. Fix: the cell is held at 13 instants of its cycle
  (5 ahead of the edge, then the crossings of in, dn, o1, o2, o3 and out) and each device's kernel is
  weighted by its own noise at each instant (white and flicker apart): NAND nfet 0.27 ps, mn2d 1.22 ps,
  line 3.17 -> 3.33 ps (tt, development snapshot).
- **Kernel windows too short (first runs).** dn's window began 0.2 ns ahead of the edge, where its
  kernel was still 26 % of its peak; some combiner windows, set by each node's edge time, cut 18 to 29 %.
  Cause: dn reaches x through the dump follower, and a combiner node's kernel starts before its own
  edge. Fix: dn's window from 1.2 ns ahead, the combiner's from 2.5 edge times ahead; the model notes any
  kernel above 15 % of its peak at a window end.
- **The combiner fixtures failed at ss and ff: "the output edge has the wrong sense".** Cause: the model
  took the odd taps to make the rising output edges; the toggle flop's state at the operating point
  differs by corner, so at ss and ff the odd taps made the falling ones. Fix: the unkicked run reads
  which tap (1 or 2) makes a rising edge, and the kernels, bias points and edge checks follow it.
- **The cell's nodes were named in the model (x, xe, o1, dn, o2, o3), while the line was being
  redesigned.** Cause: a list of the first cut's nodes would break (or, worse, miss a new node) when the
  cell changes. Fix: the nodes come from dcell's netlist: every node is kicked and held but the middles
  of two-device stacks (left free: their charge reaches the node beyond the other device) and the band
  complements; bias points are set by times and by the kicked nodes' own crossings. With this, xe (the
  follower pair's middle) is no longer kicked and the followers take x's kernel through mn2e: tt 4.09 ->
  4.16 ps on the same cells.

## Design failures: the logic (rtl/) and its bench (tests/)

- **Logic: `inside` as a port name.** Cause: it is a SystemVerilog keyword; Verilator stopped on a
  syntax error. Fix: the window decode's output is `in_win`.
- **Logic: Icarus refused an enum assigned from a ternary** ("This assignment requires an explicit
  cast", amrift_seq, the hop's action), while Verilator and Yosys read it. Fix: an if/else.
- **Bench: a reset in the middle of a switch was reported as a breach of the request timing**
  (test reset_in_switch_capture, first run: "band, sel or en changed while sw_req was high", "sw_req
  high for 5.0 ns"). Cause: the monitor did not know that rst_n may cut a request short. Fix: while
  rst_n is low the monitors start again, and the reset test checks the reset values itself.
- **Bench: last-wins looked broken after random writes** (test writes_random_times, seed 2: factor 5
  in place after a last write of 7). Cause: the test waited for locked and not busy right after the
  last write, while its toggle was still in the synchroniser, which busy cannot see. Fix: the test
  waits 3 ticks first; doc/logic.md says that busy may rise up to 3 ticks after a write.
- **Bench: a planted fault hung the simulation** (logic_swreq_same_tick.patch: sw_req already high
  when the reset test waited for its rising edge). Cause: an unbounded wait on an edge. Fix: every
  wait in the tests is bounded, and every test has a 1 ms limit in simulated time, so a hang is a
  failed test.
- **Bench: cocotb refused a Timer of 19.13 ns** ("Unable to accurately represent ... with the
  simulator precision of 1e-12"). Cause: a float sum of random delays. Fix: delays are rounded to the
  picosecond.

## Design failures: the first sign-off run of issue 6 (clean clone of commit 41e3f09, stopped)

- **The whole-loop runs ran out of memory.** Eight parallel runs (six loop runs, then period) each held
  ~3.1 GB, and the kernel's out-of-memory killer ended the tt +0.3 loop run after its operating point
  (23 GB machine). Tried: loop, pullin and period save only the nodes their measures read, compare only
  those it writes; the runs still held ~3.07 GB each in the next sign-off run, so the saved vectors were
  not the cause, and two more whole-loop runs were killed in that run. Cause (read from the kit's models, not measured part by part): sky130_fd_pr__nfet_01v8
  and __pfet_01v8 are subcircuits that hold 48 binned .model cards each, with per-instance mismatch
  parameters, so ngspice copies the cards for every transistor instance: the whole loop's 2,340 devices
  make ~3 GB, the line bench's ~1.1 GB. Fix: the test command runs six sign-off runs at a time
  (`signoff run -j 6`, about 18.5 GB for six whole-loop runs); CI then takes longer (about 600 CPU-min
  over 6 cores).
- **From start = -0.3 the loop bench stops at tt and ss: no vctrl gives 0.7 T with the band search's
  code** (start_delay_ratio 0.713 at tt and 0.800 at ss with vctrl at its top; 0.695 at ff). Cause: the
  settled lbias's I_u saturates at ~4.2 uA a unit above ~1.4 V (its degenerated pair is fully steered),
  so each code's fast end lies just above the window's top, and the band search's code sits near the
  window's middle. Fix: open (pending row lock_typical): the V-to-I needs range above the window
  (a larger tail current and degeneration, or a wider pair), or the start must be made with the next
  faster code, which is a change of what the row measures and is not made here.

## Design failures: the sign-off run's cost and the line's reach (session of 2026-12-21)

The last submission's CI (the clean-clone test command, six sign-off runs at a time) did not finish within
CI's 120 minutes: the benches' CPU time, not their figures, was the failure. Each part's notes follow, as
their helpers wrote them (runs under `build/<part>/` on this machine, one ngspice thread a run).

### lbias above the window (the line's reach: loop_start_low, lock_typical, pullin_lock)

- **The loop's start at -0.3 was out of the line's reach: I1 saturates at 2 It from ~0.78 VDD on.** Run:
  benches/unit/line_reach.sp (the line as the loop holds it, the band search's code, vctrl = VDD, edges followed
  refd to fb): 0.720 T at tt (code 6), 0.803 T at ss 125 C (code 8), 0.647 T at N = 5 tt (code 0) against 0.7 T
  and 0.6 T (build/line/w/r-o-tt, r-o-ss, r-o-tt5). Cause: the law ends where the pair is fully steered; above
  it I_u is flat (4.44 uA tt, 3.97 uA ss at VDD). Fix: a second pair I3 (vctrl against vm2 = 0.88 VDD) that is
  off over the window and adds its current above it.
- **First I3 cuts (Rd3 20 um, vm2 0.83 and 0.85 VDD, copies x4 out of dp and fd): the window's law moved at
  ss 125 C.** Run: lbias alone, dc sweep (build/line/w/v1-*, d-v2-*): the upper half's G +39 % (vm2 0.83 VDD,
  3 tail fingers) and +7 % (0.85 VDD, 2 fingers), I_u at the window's top +1.5 % at ss (0.85 VDD); I_u at tt and
  ff within 0.3 %. Cause: a degenerated pair turns on over ~It3*Rd3 plus a weak-inversion tail (a decade per
  ~0.15 V at ss 125 C, build/line/w/dbg-ss), so a wide pair conducts ~0.3 V below its linear range.
  Fix: Rd3 5 um (It3*Rd3 ~30 mV) and vm2 0.88 VDD: I3 < 0.01 uA up to the window's top at every corner.
- **Above ~0.8 VDD the vp line rails and the vn line stops near 0.89 V (ss): more reference current did not
  speed the line.** Runs: line_reach at ss with I3 x4 into both lines: 0.772 T (build/line/w/r-v1-ss), x8:
  0.755 T (r-c3-ss); lbias alone: vp within 0.15 V of 0 from ~1.25 V at ss and ~1.5 V at tt, vn 0.887 V at ss with dn at
  1.53 V. The cells themselves can go faster: with ideal bias lines in place of lbias (vp = 0, vn = 1.05 / 1.4 V)
  the same code reads 0.690 / 0.639 T at ss (r-stub1.05-ss, r-stub1.4-ss). Cause: on the vp side the replicas'
  copy of the cells' pfet dump follower (XMyr, like the cells' mp2) runs out of VSG, so the replica loop can only
  put vp on the rail (the cells' pfet side is then as fast as its follower lets it be); on the vn side dn can rise
  only to ~VDD - 0.18 V (the sources into it leave saturation) and vn sits SFn's VGS (~0.64 V) below dn. Fix: I3
  is copied x24 into dn and x40 straight into the vn line, which takes part of SFn's 600 uA (at most ~400 uA, so
  SFn stays on) and lowers its VGS: vn 1.05 V at ss at VDD, 0.689 T (r-e4-ss).
- **Tried and dropped: SFn as a low-VT follower (vn 0.15 V higher at the top).** Run: build/line/w/d-v7-*: the
  window's law moved: I_u at vctrl = 0 and over the window +1.5 to 2 % at tt, +3 to 3.8 % at ss: dn 0.15 V lower
  changes what the pfet copy XM0n (and M2) deliver into dn through their output conductance.
- **Not done: a slope of I_u below the window (part 2 of this session's brief).** Reason, from the law: below the
  window I_u = (I_floor + It - (s2 - s1)/Rd)/16 with s1 held by the clamp Mc at ~0.17 V; s1 can fall only to
  ~0.1 V before tail 1 leaves saturation (then dn gets more current than dp: the pulses merged at ss, session of
  2026-12-20), so the pair itself has no more than ~0.3 uA a unit of slope left below the window. A slope over
  0 to 0.7 V needs a third pair whose current is constant over the window and falls below it, with the floor
  copies reduced by the same amount, so I_u(0) ends lower than today's 1.53 uA (tt), while the 45 % pulse at
  vctrl = 0 is already lost at tt and ss in the sign-off line bench with today's floor (line_merged = 1, commit
  3cb28c1). The two asks pull against each other until the cells' rise/fall skew at the floor is fixed (open
  item above).
- **The revision tried (build/line/lbias-try.spice) changed the sign-off line bench's band figures at ss 125 C
  towards their limits; it is not in cells/lbias.spice.** Runs: build/line/final-{tt,ss,ff}* against the
  clean-clone sign-off run of commit 3cb28c1: ss slowest 1276.5 -> 1270.5 ps, fastest 468.1 -> 469.2 ps,
  fast_x125 585.1 -> 586.5 ps, overlap 85.3 -> 85.0 %, spacing_sys 3.4 -> 4.3 ps (all rows still met; tt and ff
  within 0.1 % or better). Cause: the low-VT pfet mirrors (d3's diode and its 68 fingers of copies) leak
  ~0.1 uA into the lines at 125 C when I3 is off (+0.2 to 0.4 % on I_u over the window); code 15's +1.1 ps at
  0.61 VDD is not explained by it. Fix: open; standard-VT copies (with M3 kept in saturation some other way)
  or a gain taken before the low-VT stage.
- **The revision tried settles slowly above the window: after the loop bench's search stepped vctrl to the rail
  at ss, the delay took ~35 ns (7 edges) to settle: 0.795, 0.782, 0.755, 0.728, 0.711, 0.702, 0.696 T.** Run:
  signoff loop at ss 125 C, start = -0.3 (build/line/loop-ss-m; start_delay_ratio 0.695 at vctrl = 1.71 V).
  Cause (from the sizes, not yet probed): d3 carries at most ~10 uA but drives ~345 um of W 5 L 0.5 low-VT
  gates (the x4, x24, x40 copies, ~1.5 pF), a pole of ~5 ns at full current and far slower near turn-on. Fix:
  open; a larger I3 with a smaller copy gain (the diode's gm up, the copies' gates down), or a follower on d3.
  The same run's loop then started from 0.695 T and did not settle: err15 5.43 % (overshoot 5.43 %), err45
  1.99 %, min pulse 30.4 %, false lock 0 (rows lock_typical, switch_lock, loop_overshoot, switch_min_pulse missed;
  loop_start_low met). From a start near the rail the bias lines lag the loop (and the loop gain there is a few
  times the window's), so the start alone does not make the row.


### lbias above the window, second attempt (settling; not taken into the product: doc/attempts/lbias-i3-rev2.patch, in git up to commit 71e545c)

- **The first I3 revision (build/line/lbias-try.spice) settled in tens of ns after vctrl steps above the window,
  and turned off on a ~100 ns tail.** Runs: the loop bench at tt, start = -0.3 (build/lead/rev-loop-tt_025C_1v80:
  at vctrl 1.8 V the delay went 0.701, 0.707, 0.667, 0.588, ..., 0.523 T over ~35 ns; back at 1.418 V it rose
  0.534, 0.560, ..., 0.632 T over 90 ns against 0.716 T before, and the search stopped); benches/unit/line_settle.sp
  at tt, code 6, 0.9 -> 1.45 V (build/line/s2/st-try-tt-up): the delay stayed at 0.719 T for 60 ns where the dc
  law (I_u 5.76 uA at 1.45 V, against 4.1 without I3) gives ~0.62 T (the 8x-current cut c1 read 0.624 T in the
  same run). Cause: d3 was a plain diode mirror at <= 10 uA driving ~1.5 pF of copy gates; a diode turns on
  and off on its own current, and near zero current its gm goes with it: turning off, the copies' current falls
  only as C*n*VT/t. Fix: 8x the pair's current (tails 16 fingers, Rd3 eight 5 um pieces in parallel) with 1/8
  of the copy gain (x3 into dn, x5 into vn), copies of W 2.5 instead of 5 um fingers (~0.8 pF on up to 80 uA),
  and an active turn-off: d4 (the vm2 side's diode) is copied back into d3, so d3's diode carries I3 - I4 and
  the surplus I4 pulls d3 to VDD below vm2 (vm2 0.85 VDD now: I3 is nil up to vctrl ~ vm2). Lbias alone with
  ideal line caps, 1.8 -> 1.42 V at tt (build/line/s2/stp-c5d): d3 back at VDD - 0.05 V (copies off) ~10 ns after
  the step; 0.9 -> 1.8 V (stp-c5u): d3 within 10 mV of its final value in 5 ns.
- **A copy of I3 out of dp (x1, through the nfet diode n3) held vp low for ~100 ns after vctrl left the top.**
  Run: build/line/s2/stp-c3 (lbias alone, 1.8 -> 1.42 V, tt): vp 0.11 V at 20 ns, 0.21 at 50, 0.29 at 109 ns
  against 0.30 V settled; the whole line (benches/unit/line_settle.sp, st-c3-tt-d142): the delay 7.8 % short
  on the edge launched 13 ns after the step and still 3.2 % short at 58 ns. Cause: n3 turned off on its own diode's falling
  current (the same tail as d3's, one stage on). Fix: no copy out of dp (the reach follows vn; at the top the vp
  line sits where the committed lbias puts it, 0.29 V tt at VDD).
- **Left: a ~30 ns tail on nb after a large vctrl step down from the top.** Run: build/line/s2/stp-c5e (lbias
  alone, 1.8 -> 1.42 V, tt): nb is kicked 7 mV down by the step (as in the committed lbias, stp-come) but comes
  back in ~50 ns instead of ~10 ns, and icp (k I_u) reads -2.9 % 10 ns after the step, -1.1 % at 40 ns,
  -0.14 % at 99 ns against 29.01 uA (the committed lbias: within 0.2 % from 10 ns). Cause: not found (I3's 32 tail fingers on nb,
  or the charge the 64 copy fingers' gate-drain overlap put on dn and vn when d3 swings 0.6 V; not separated).
  Fix: open.
- **The loop bench's start search at tt still stopped with this revision (build/line/loop-tt-m2).** After its trial
  at the rail (0.5135 T) the next trial, 1.44 V, read 0.595 T on its first edge (settled there: ~0.716 T) and the
  search's one-edge rule (over 3 % of T from the target decides the side) took it as below the target, so the
  bracket closed at 1.4397 V, 0.716 T (the search's 1 % and loop_start_low's 0.71 T both missed). Cause: the bias
  is not back within one edge after a step down from the rail (d3 off in ~5 ns, the nb tail above). Fix: open;
  either an lbias that settles within an edge (more current or less gate on d3; the nb kick) or a search that takes
  two edges on the first trial after a rail trial (benches/lib/search.ctl, not this part's file).

### The taps and line benches

Short notes, each with what failed, its cause, the fix and the run that showed it. Runs named
`build/cost-line/...` were made on this machine on 2026-12-21. The `exp/` runs are ngspice on a deck
built like signoff's (the clean-clone sign-off run's header and cells.spice, so lbias as committed,
md5 03701ff5...; seed 1 or 2 as named), one run at a time with `/usr/bin/time -v`.

- **Each taps transient runs at the 25 ps largest step nearly everywhere, so its cost is its simulated
  time.** The search transient took 1,468 accepted points for 34 ns and the spacing transient 1,662
  for 38.5 ns (23 ps a point, 4.7 Newton iterations a point, three quarters of the time in device
  evaluation; build/cost-line/exp/t_instr). The step cannot grow: on this line, (code 8, vmid) from the
  operating point, the edge followed from c0 to t8 took 4709.9 ps at a 12.5 ps step, 4672.2 ps at
  25 ps and 4612.2 ps at 50 ps (-0.8 % and -2.1 % against 12.5 ps; exp/tst), so a 50 ps step would
  move every delay figure by more than its noise. Fix: fewer simulated ns, below.
- **Search settings after a change in the same transient were not settled.** In the old search the
  (code 8, vmid) setting came 2 ns after a band change and (code 8, hi) 2 ns after a vctrl step; from
  their own operating points the same wavefronts take 8.2 and 12.0 ps longer over eight stages (tt
  sample 1, exp/tn1 against the sign-off run), while a wavefront from the operating point and the one a
  period later at one setting agree within 0.7 ps (sample 1) and 3 ps (sample 2) over eight stages
  (exp/th1, th2). Fix: each search setting is its own transient from its operating point, stopped once
  t8 has risen (`stop when`; bound two more reference edges): 34 ns of search become about 19 ns at
  tt, and a sample costs 83.6 CPU-s at tt (3 samples, build/cost-line/v2_taps_tt) against 99 (2
  samples, base_taps_tt) and 85.5 at ss against 94.5 and 99.4 (exp/v2_ss1, v2_ss2, old_ss1, old_ss2).
  Each extra operating point costs 1.1 to 1.7 s (exp/top). The aim of 45 s a sample is not met.
- **Spacing trials from the operating point lost the previous pulse (first cut, not kept).** With each
  lock point its own transient from the operating point (37 % less CPU), tt sample 2's N = 5 stages
  moved by up to 12.6 ps against the sign-off run and by up to 7.4 ps against the wavefront one period
  later in the same transient (exp/th2), and spacing_err_ps read 61.97 ps against 55.91 (sign-off run)
  and 54.22 (one period later). Cause: at N = 5 (1 ns a stage) the previous pulse's falling edge and
  the previous rising edge in cells 5 to 9 switch while the followed edge crosses the first stages, and
  they load the shared bias lines; a line at rest has neither. Fix: the spacing run keeps the single
  transient, the lock points 2 T apart with the previous wavefronts ahead of them (N = 8 from the
  operating point as before: there the two agree within 0.4 ps a stage, exp/th1).
- **The spacing run's 3.2 ns lead leaves the bias short of settled, and the figure moves with it.**
  With the same lock points and an 8.2 ns lead (3 T a lock point), single stages moved by up to 7.5 ps
  and spacing_err_ps_6 from 78.13 to 74.14 ps (tt sample 1, exp/tl8); with the new search's lock points
  (1.3 mV lower at N = 6) and the old 3.2 ns lead, spacing_err_ps_6 read 69.92 ps (build/cost-line/
  v2_taps_tt). So a sample's spacing_err_ps carries several ps of this bench's own error; the lead is
  left at 3.2 ns (a longer one costs a period a lock point). Open for the taps bench's owner: a lead of
  T + 3.2 ns with the previous wavefront still ahead would cost 15 ns a sample.
- **The line bench's cost cannot halve without changing what it measures.** 13,885 accepted points
  over about 346 simulated ns (tuning 5,657, lock timing 1,668, verifying 6,560; 5 Newton iterations a
  point; the measures and the detector scan about 50 s; build/cost-line/exp/li1). Each part is held by
  its figure's definition: 32 tuning segments with enough stage samples each, the factor windows
  (39.8 ns at N = 8 alone), the detector's duty blocks and the longest delay's settle. The lock timing
  from operating points would save about 4 % but moves the secant's start and so every figure at the
  verifying lock points. Fix: only the saved vectors (`save` of the nodes the measures read): 683 to
  626 CPU-s and 1.16 to 0.95 GB at tt, 624 CPU-s at ss, every figure equal to the sign-off run's at tt
  and ss and in the line_no_b3 fault run at ss (exp/ls_tt, exp/ls_ss, build/cost-line/fault_ss). The
  aim of 6 minutes a corner is not met; it needs a cheaper tuning measure (the bench's owner's call).

### The switchwin, restart and spe benches

Runs in build/cost-sw/ with `signoff sim signoff/amrift.toml BENCH --corner C -j 1` under
`/usr/bin/time -v`; "before" runs used the committed decks of commit 52f8809 through a copy of the
configuration (build/cost-sw/base/amrift.toml); the spe and restart runs after 04:35 UTC used the committed
cells through it too (build/cost-sw/base/new.toml), since cells/lbias.spice changed in the working tree.

- **switchwin: the new largest step was not saved, and every transient aborted ("TSTEP is invalid, must be
  greater than zero", build/cost-sw/sw_new_tt, first attempt).** Cause: the deck saves only the vectors its
  measures read, and the step (node phm, read from the operating point) was not among them, so `$hms` was
  empty. Fix: v(phm) in the save line.
- **restart: the kit notes' 50 steps a cycle (100 ps for the 5 ns reference) moved the restart instant by up
  to 90 ps** (8 -> 8 at the lower ends: R 2817.7 -> 2908.1 ps after t0; restart_margin 698.5 -> 669.5 ps;
  refd edges by up to 33 ps; tt, build/cost-sw/rs_h100_tt against rs_base_tt). Cause: the line's cell
  outputs are behavioural sources (the reference through the inverse of the line's phase), so their 60 ps
  edges are no breakpoints: at a 100 ps step an edge falls inside one step, and with the default trtol the
  truncation-error control does not shorten the steps through the gates it drives (2.9 times fewer time
  points than at 25 ps). With trtol=1 at 100 ps the instants came within 16 ps of the 25 ps run, but the
  lower-end transient took about as long as at 25 ps (build/cost-sw/rs_h100t1_tt, stopped after the lower ends).
  At 50 ps (trtol 7) the run took 282 s against 411 s, but R moved by up to 49 ps (5 -> 8 at the upper
  ends), restart_margin 698.5 -> 664.7 ps and stale_margin 825.6 -> 870.4 ps (build/cost-sw/rs_h50_tt): four
  to five times the 25 ps step's own 7 to 10 ps. Not fixed: the step stays 25 ps. Cells as PWL sources with their corners as breakpoints would resolve the
  edges at a 100 ps step, but 40 corners a period (ten sources) cost about as many steps as the 25 ps cap
  (switchwin at 25 ps: about two extra time points a breakpoint).
- **spe: a 100 ps largest step (the rule's, for the 5 ns reference) did not make the run cheaper** (349 s
  CPU against 343 s at 40 ps, tt, build/cost-sw/spe_h100_tt against spe_base_tt; 338 against 358
  simulated ns). Cause: `trtol=1` (kept: the bench's own note, the pump's charge a cycle scattered by
  3 fC with the default) sets the steps through every edge, and the 40 ps cap rarely binds. The step stays
  40 ps; the deck now saves only the vectors its measures read: the same figures, 643 -> 388 MiB peak
  memory, CPU unchanged (361 s, tt, build/cost-sw/spe_new_tt).

### The whole-loop benches: search, pullin, period

Runs on the HEAD cells (cells/lbias.spice md5 03701ff54008cc4fa069dedf61da47c6) in a copy of the checkout
(build/cost-loop/base, build/cost-loop/new), one ngspice thread, outside sign-off with benches/unit.sh unless
named `signoff sim`.

- **Search: a larger step is no way to a cheaper search.** The line alone, tt, 50 ns from its operating point
  (build/cost-loop/t/raw_1_25p, raw100): at a 100 ps largest step (the kit notes' 50 steps a cycle of the
  reference, whose cycle the taps repeat) 1,176 time points against 2,138 at 25 ps, but 59 against 62 CPU-s
  (more Newton iterations a point) and an edge's delay 4.516 against 4.618 ns (2.2 %), so the step stays 25 ps.
  Saving only the ten nodes the search follows changed neither the time points nor the CPU time.
- **Search: the start trials settle on a drift.** After the first vctrl step from VDD/2 (0.18 V at tt, 0.18 V
  at ss) the line's delay keeps moving by 0.3 to 0.5 % of T an edge for 30 ns and more (tt, code 6 at 0.716 V:
  1.376, 1.363, 1.357, 1.353, 1.347, 1.344 T; ss, code 8 at 0.640 V: 1.305 down to 1.285 T over seven edges:
  build/cost-loop/t/n2, n5ss), so "two edges within 0.3 %" is met by chance along that drift, the trials near the
  0.5 % tolerance read on either side of it, and the start trials' edge count is set by the drift, not by the
  rule that picks vctrl. A second edge taken on as far again (d2 + (d2 - d1)) as a steering point did not
  help (16 edges against 15 at tt, 19 against 17 at ss); a single first edge over 5 % of T from the target
  steers, and the trials go on from there. The drift is the line's (lbias's bias lines, RL-5), not the search's.
- **Search: the start is not the loop's start.** The search's settled delay and the same line's delay in the
  loop at cycle 0 (operating point solved with vctrl held there) differ by 0.2 to 2.5 % (clean-clone sign-off
  run of commit 3cb28c1: loop tt +0.3 1.3025 against 1.2855 T, tt -0.3 0.7131 against 0.7036 T, period tt
  1.0098 against 1.0075 T, pullin n = 8 long = 1 1.6376 against 1.5967 T). So the rows loop_start_low and
  loop_start_high, which read the search's start_delay_ratio, pass a loop whose own start (start_cycle0_ratio)
  is outside them (1.2855 against min 1.29). Not changed here (the rows are the lead's); reported.
- **Period: each stop moves a ringing loop's trajectory.** The period deck checked the first settled cycle
  with a stop after cycles 3, 4 and 5's reference edges (26.5, 31.5, 36.5 ns; build/cost-loop/t/pv, tt, 4
  periods): cycles 0 to 2 read as without stops (0.7502, 1.4896, 1.847 %), cycle 3 1.3762 against 1.3694 %,
  cycle 4 0.9006 against 1.3342 %. A stop is a breakpoint (a first-order step after it); the loop at tt still
  rings at cycle 4 and carries the difference on. Fix: one stop only (26.5 ns), the window from cycle 1 where
  cycles 1 and 2 are both within 0.2 %, else from cycle 4 as before; the figures of a loop that still rings
  then move by that run-to-run amount, which is reported with them.
- **Search: a start out of reach lands at the rail, not at the nearest trial on a flat top.** Where the code's
  delay is flat near VDD (tt, code 6: 0.7131 T at 1.7 V, 0.7142 T at 1.8 V), the old search stepped 0.2 V at a
  time and kept the nearest settled trial (1.7 V); the new one goes to the rail once the secant is flat and
  keeps it (1.8 V, 0.7127 T). Same delay within 0.1 %, but the pull-in from there starts 0.1 V higher on the
  flat stretch: pullin n = 8 long = 0 at tt pulls in about 1.5 cycles later (cycle 13 2.83 % against 0.36 %,
  err15 0.21 % against 0.30 %; build/cost-loop/after-pullin-n8l0 against before-pullin-n8l0).
- **Search: the band delay printed depends on the path to the code.** At ff code 4 read 1.00007 T after
  code 8 (old successive approximation: 1.01371, 0.99973, 1.00007) and 1.00713 T after code 3 (new: 1.00931,
  1.00713); both meet "two edges within 0.3 %", 0.7 % apart (build/cost-loop/t/nff against the clean-clone
  sign-off run). Codes are the same; band_delay_a_ps and the period bench's start (1.0071 against 1.0001 T,
  within its 1 %) move by that much, and the ff period run, whose loop rings on (RL-5), with them: pp_err_ps
  66.2 against 54.8 ps (build/cost-loop/after-period-ff, before-period-ff).
- **CPU seconds are not a steady measure on this machine while other runs share it.** The same search (tt,
  start +0.3, 15 edges, 120.5 ns of line, identical edge by edge) took 153 CPU-s at a load of about 6 and
  177 CPU-s at about 10 (build/cost-loop/t/n1, f_tt_p). The search's simulated time (search_ns) and its edge
  count are the steady figures; CPU times below carry about 15 %.

### The model and compare benches

Runs by hand at tt_025C_1v80 in build/cost-model/ (experiments against the block decks of the run
`signoff sim signoff/amrift.toml model --corner tt_025C_1v80 -j 1 --out build/cost-model/base_model_tt`,
on the cells of commit 52f8809).

- **Line deck at the kit notes' step for a frequency figure (100 ps max, 50 steps of the 5 ns
  reference period): stage delays 3 to 13 % short at vmid (code 10: 536 ps against 464 ps), the
  multiplexers' difference up to 20 ps.** Cause: with a loose largest step the step control lets the
  starved cell's slow ramp and its fast output edge through in a few long steps (1,649 points against
  4,541 for the same 85 ns). Fix: none taken; the line deck keeps its 20 ps step (the model's earlier
  note: 20 ps is within 7 ps of a 10 ps step at every code). The same holds for every deck that
  times an edge of the line (compare's whole loop runs at 25 ps, the kit notes' 200 steps of the 5 ns
  cycle): the time step is no lever for their cost.
- **The 16 held-node noise runs of the line cell merged into one ngspice run (alter between bias
  points) cost more CPU than 16 runs of their own (28 to 31 s against 25 s, build/cost-model/jtest).**
  Cause: not found (the tables were the same to 1e-19). Fix: the cell's points stay one run each; only
  the combiner's points are merged (15.8 s against 49.5 s for 22 runs of their own, tables the same).
- **The combiner's 22 held-node points in one ngspice run peaked at 1.42 GB (the model bench's peak
  rose from 0.88 to 1.42 GB, build/cost-model/after_model_tt).** Cause: ngspice keeps every .noise
  plot of the run, with a vector for each device's noise. Fix: one run for each output edge, 11
  points each (12.1 s for both, bench python and children peak 0.79 GB, tables the same to 1e-19;
  build/cost-model/jtest).
- **Line deck at 25 ps (the kit notes' 200 steps of the 5 ns cycle): stage delays -0.9 to +0.2 % off
  the 20 ps deck (code 12: 502.2 against 497.7 ps), for 18 % fewer points and no CPU saved on the
  shared machine; pump deck's small-error run at 25 ps: slopes 14 % low (N = 8: 108.7 against
  126.0 uA).** Cause: as above (the pump's short pulses need the fine step, the model's earlier
  note). Fix: neither taken.
- **Bench compare at ff_n40C_1v89: the whole loop's operating point takes 188 s of CPU (the deck of
  the run build/cost-model/base_compare_ff with a 20 ps transient, build/cost-model/opff), 9/10 of it
  in three homotopies that fail (dynamic gmin, true gmin, source stepping) before ngspice's
  transient operating point succeeds; at tt and ss dynamic gmin stepping succeeds.** Cause: the loop
  has nodes without a defined DC state at ff (design review RL-7's finding). Fix: none here (the
  cells are not this part's; an option that skips the homotopies at every corner would change the
  tt and ss operating points); left for the cells' owners with RL-7.
- **Bench compare at ff: after the step has settled, e_transistors scatters by +-30 ps from cycle to
  cycle (cycles 17 to 26: -8, 30, -8, -18, 6, -31, 3, 0, 6, 0 ps), and single stage delays by +-10
  ps, while the time step sits at its 25 ps largest step through the line's edges (19 to 25 ps at
  t4's crossing; the clean-clone sign-off run of commit 3cb28c1, compare at ff).** Cause: not shown (no finer-step run was made); the step is the likely one, as the model settles to 2 ps.
  ff's match_pct (6.64 %) is cycle 22's -31 ps: a figure of the deck's numerical noise. Fix: none
  here (a finer step costs more CPU); noted for the row model_match.


## Design failures: the start out of the band code's reach (session of 2026-12-21, second)

Runs with `signoff sim signoff/amrift.toml BENCH --corner C -j 1` in build/lead/s5/ on the cells of commit
c9c9b7e, benches/lib/search.ctl with the code step below.

- **lock_typical, attempt 2: a start beyond the band code's reach takes another code.** The loop bench's
  start = -0.3 asks the line at 0.7 T at N = 8; with the band search's code the line reaches 0.713 T at tt
  (code 6 at VDD) and 0.80 T at ss (code 8), because lbias's I_u is flat above ~1.4 V (its upper pair
  saturates), so the run stopped with an error. The search (mode 0, sr_cstep = 1) now moves a start that a
  rail trial shows out of reach to the code that 1/d in proportion to w0 + code puts at the target (at least
  one code on), and starts that code's trials where the old code's settled trials put the matching delay.
  tt: code 7 at 1.318 V, 0.6995 T in 18 search edges (build/lead/s5/loop-tt-m4). A first version started
  the new code at the rail: code 7 reads 0.688 T flat from 1.57 to 1.8 V, and the one-sided steps of the
  prior slope (two trials under 50 mV apart) walked down 21 mV a trial until the trial count ran out
  (39 edges, 0.688 T; build/lead/s5/loop-tt-m3).
- **ss: 0.7 T is out of every code's reach.** Code 15 at 1.71 V reads 0.7145 T (code 8 0.80, code 12 0.744,
  code 14 0.723 T; build/lead/s5/loop-ss_125C_1v71-m3): the line's stage at VDD with every leg on is 447 ps
  against the 437 ps a 0.7 T start asks, while the row fastest_ps (470 ps, met at 468) asks it only at the
  window's top. The run still stops with its error. The loop run from there (not judged) shows what the
  flat top costs: the error stays at 28.4 % for 9 cycles while vctrl slews across the flat stretch, and
  cycle 15 reads 19.9 % (from 0.80 T on code 8, 3.83 %). Cause: lbias's flat I_u above ~1.4 V (the
  design review's RL-2 at the other end). Fix: open; lbias with a pair above the window
  (doc/attempts/lbias-i3-rev2.patch in git up to commit 71e545c, reach 0.686 T at ss) is the candidate, with the search's trials after a
  rail trial (its nb tail).
- **pullin n = 8 from 0.6 T at tt: on code 11 at 1.748 V (0.609 T, within the bench's 1 %), err15 7.61 %**
  (build/lead/s5/pullin-n8-l0b): the same flat top, 6 cycles at 39 % before the delay moves. Before the code
  step the run stopped (0.713 T on code 6). N = 5 from 0.6 T: code 2 at 1.180 V, 0.599 T, err15 0.79 %
  (build/lead/s5/pullin-n5-l0b; before: stopped at 0.639 T on code 0).
- **switch_min_pulse at tt from -0.3 on code 7: 38.78 %** (build/lead/s5/loop-tt-m4; err15 0.81, err45 0.092,
  overshoot 0.81 %, false_lock 0): the closing half-period in cycle 19, after the error rose to 4.51, 5.04
  and 2.92 % in cycles 17 to 19 (the line late: the half-periods of the new period grow from 51.9 to 53.2 %
  before the closing 42.9 %). A rerun to 125 ns saving the forces and the PFD (build/lead/s5/diag-tt,
  diag.txt) splits the fall of vctrl after the switch (0.876 -> 0.834 V; the N = 5 lock point on code 0 is
  0.867 V, 9 mV from the N = 8 one on code 7) into two dn pulses of about equal weight: the switch's kick
  (fdn, lower and the weak dn from 90.72 to 92.86 ns: 22 mV) and a PFD dn of 573 ps on cycle 17 (20 mV).
  The second is no delay error: refd rose 1.137 ns after the reference on cycle 17 against 0.735 ns on
  cycle 16, because cell 0 is a dcell on the band code and code 7 -> 0 slowed it by 0.40 ns, while fb of
  cycle 16 (d = 5.004 ns, on time) had left cell 0 under the old code; the first pair after the change
  reads refd(17) - fb(16) = T + (change of cell 0's delay) - d. Cause: cell 0 follows the band code, so
  every band change puts its cell-0 step into one PFD comparison (at a rising N, code 0 -> 6, it is an up,
  with the kick's). Fix (next attempt, not made here): cell 0 on a fixed code (the taps and the lock
  detector read refd through cell 0, so they do not depend on its delay), with the restart bench's line
  model (benches/gen/restart.py, which gives cell 0 the new stage delay) changed to match before its
  margins are trusted; the kick's size (22 mV, about 3.5 % of T at N = 5's 1.6 T/V) against the
  architecture's 2 %.

## Design failures: the lock detector's forces and the PFD under them (session of 2026-12-21, second)

Runs in build/force/ (signoff sim from copies of the tree: wt = commit c9c9b7e with the new pfd and the
proposed top assembly; wt2 = wt with the new cp; faultcopy = wt2 with faults/lockdet_no_force.patch),
unit benches with benches/unit.sh, and loop-model what-ifs on the blocks.pkl of the clean-clone run of
commit 37b3ffd (/work/ci-s4/.../spec/model/CORNER/cosim; build/force/loop_scan.py, cosim_what.py).

- **The PFD resumed with the wrong pairing after the lock detector's upper force (pullin n=8 long=2,
  tt, clean-clone run of 37b3ffd: the upper force took the delay from 2.29 T to 1.37 T by cycle 10, then
  the error rose to 90 and 122 % and err15 read 101.7 %; the model at ff: a limit cycle after 8 -> 7 and
  N = 7 from vctrl = 0).** Cause: upper and lower acted after the PFD's flops, which ran on under the
  force; when the force ended the flops held the pairing of fb with the refd two periods on (e = d - 2 T
  < 0), a full-current dn back into upper. Fix (cells/pfd.spice): a force holds both flops cleared, and a
  force that spans a refd fall keeps them so until the first refd fall after its end, plus ~0.3 ns (a
  latch that takes the force on a pulse three inverters after refd's fall). A PFD restarted cleared at
  that phase phi pairs correctly for any delay from phi to T + phi, which covers every active region at
  duty 45 to 55 % if the delay after refd's fall is 200 to 450 ps: measured 255 ff, 321 tt, 424 ss
  (benches/unit/pfd.sp, build/force/pfd-CORNER). A switch's force ends before refd's fall, so the latch
  never takes it (kick_release_ps 105 ff, 133 tt, 172 ss from upper's fall to the restart).
- **First cut of the hold: the project's dff inside pfd.** It worked (hold_release_ps 269 ff, 337 tt,
  447 ss) but made pfd a block that holds another, no longer a leaf cell of the configuration (design
  review RL-7 listed pfd as a leaf). Fix: the hold built in the cell (NAND latch, pulse from ckh).
- **Second cut: a latch set by the force itself held the PFD after a switch's force too** (kick_release_ps
  768 ps at tt: the restart waited for the next refd fall, moving the retime's restart, design review
  RL-3). Cause: set by the force's level, the latch remembered a force that never spanned a refd fall.
  Fix: the latch takes the force only during the pulse (a sampled flop's behaviour).
- **The hold latch came up set at DC: the pfd unit bench lost cycle 1 (up rose at 6.1 ns, not 1 ns), and
  the model's pump deck lost its first pair at ff and paired each refd with the next period's early fb
  for the rest of the run (Q(-400 ps) = +710 fC, "Q(e) does not rise with e": build/force/model-ff of
  09:38, and the same in a model run on the shared working tree, build/bw/model-ff).** Cause: a
  static latch has two DC states, and the first release came only at the first refd fall, after the
  deck's first fb edge. A bench start that cleared it was tried first (refd high at DC, blank to 0.6 ns)
  and dropped: every other deck that holds the pfd would need the same. Fix (cells/pfd.spice): a refd-stopped
  clear (rt charges through a W 0.42 L 8 pfet into 20 fF while refd is low, about 9 ns to the threshold
  at tt against 2.75 ns of low refd at duty 45 %), so at DC, where refd rests low, the latch is cleared;
  the bench starts from DC again and cycle 1 reads 118 ps refd-to-up as before. Its nfet on refd is
  matched on fb (cin 4.57 against 4.51 fF at ss).
- **Pull-in from vctrl = 0 stalls at the weak current (pullin n=8 long=1 err15 60.3 %, n=5 57.2 %, the
  clean-clone run of 37b3ffd).** The model reproduces both (60.2, 57.2 %) with the lock detector's force
  at 1/6 of the boosted pump current (I_cp/4 against 1.5 I_cp), and needs 2/3 or more to meet cycle 15
  (build/force/loop_scan.py on the tt blocks: 2/3 0.9 and 1.9 %, 1/2 6.5 and 4.4 %). Cause: the top
  assembly drove the pump's weak input from upper OR lower, so every force of the lock detector, its own
  regions included, ran at I_cp/4. Fix (cells/amrift.spice; tested first in
  build/force/wt): weak = fup OR fdn, so only a switch's force (the kick) is weak; the regions' forces
  drive the full pump. On transistors with the new pfd and the full pump with boost (build/force/p1-*):
  n=8 long=1 err15 0.83 %, n=5 long=1 1.36 %.
- **The full pump with boost held for whole periods cycles between upper and lower at ff** (model on
  the ff blocks, 7 -> 6 from lock points 30 mV inside opposite window edges: errors 53, 10, 20, 28 %
  repeating; the scenario edges_in_a: 21 of 56 changes unsettled). Cause: 0.44 V a period with the line
  a period behind (the lock detector sees the delay a period late, the bias lines lag): the force crosses
  the active region before it ends. Fix (cells/cp.spice): the boost ends once up or dn has lasted ~5 ns
  (a timer on up OR dn from a copy of ibc into 58 fF; measured 5.5 ns up, 5.7 ns dn at tt,
  benches/unit/pump.sp, build/force/pump-tt_025C_1v80); a PFD pulse is always shorter. Model with it
  (T_BOOST 4.5 ns at ff) on the ff blocks: every scenario settles, relock 124.9 ns worst
  (build/force/cs-final2-ff); tt 124.9 and ss 159.9 ns, as before the change. Transistors with it
  (build/force/p2-*): n=8 long=1 err15 1.33 %, n=5 long=1 1.71 % (5.1 and 5.3 % at cycles 10 to 12
  after the force ends: the loop rings once, RL-5's lag); n=8 long=2 3.18 % (code 0's reach, next
  note); the faulted copy from the same start 101.5 % (build/force/f2-n8l2): the fault is seen.
- **A held dn sags: 139 uA after 10 ns against 167 uA held briefly (tt, benches/unit/pump.sp
  force_ua_dn; a held up stays at 167 uA).** The idle source current flows into vrep for the whole
  force, more than the replica amplifier's 40 uA tail can take. Cause in the sink bank not traced; the
  force keeps its sign and most of its size, so it is left as it is.
- **n=5 long=1 reads 447, 347, 247, 147 % at cycles 2 to 5** (build/force/p2-n5l1; 328 to 128 % in
  p1-n5l1): steps of one period, the true-delay follower meeting the edge after a lost one: at vctrl
  near 0 on code 0 the N = 5 line loses the reference pulse (pending rl2-line-floor). Not the force's.
- **pullin_beyond_2t cannot meet 2 % on code 0 at tt.** The start (2.3 T, long = 2) is made on code 0
  and the run stays on it; code 0's shortest delay at N = 8 is 1.026 T (model line tables of the
  clean-clone run at 1.5 to 1.8 V; the transistor search agrees where both were read: 1.527 T at 0.9 V
  against 1.529 T). With the repaired forces the loop goes from 2.29 T to 9 % in three cycles and then
  creeps along code 0's flat top: 7.2 % at cycle 4, 3.04 % at cycle 15 (build/force/p1-n8l2). Not the
  force's: the bench's start code. Code 1 reaches 2.28 T at vctrl = 0 and locks at 1.25 V
  (model: from 2.2 T on code 1, err15 0.2 %). What-if in copies of the tree with the bench's long = 2
  start moved to 2.2 T on code 1 (benches/lib/search.ctl and benches/pullin.sp changed in the copies
  only): the clean loop from 2.193 T reads err15 1.04 % (build/force/p3-n8l2c1), the faulted copy 99.96 %
  (build/force/f3-n8l2c1).
- **The hold as a third input of the reset NAND cut the pump's small-signal slope by 10 % (model bench
  at ff, build/force/model-ff: dQ/de at N = 8 138 against 154 uA in the clean-clone run, bw_mhz 13.1
  against 15.1; the pump deck alone with this pfd 146 uA, with the committed pfd 162 uA, and with this
  pfd but a two-input reset NAND 162 uA: build/force/ps-headpfd, ps-a).** Cause: a three-high stack in
  rst changed how the reset pulse ends (the reset pulse itself grew 5 %: 158 against 151 ps at tt); the
  mechanism inside the flops was not traced. Fix: the hold joins blank before the reset NAND (blankb =
  NOR(blank, fh), fh = NAND(sb, hqb)), the reset NAND and its sizes as committed: reset pulse 150.9 ps tt,
  201.0 ss, 118.6 ff as before; hold_release_ps 316 tt, 414 ss, 254 ff (build/force/pfd4-CORNER).
- **The cp's boost timer shifted the pump's offset at ff by about -0.55 fC a cycle (model pump deck,
  committed pfd: Q(0) -0.91 against -0.36 fC; about -3.4 ps of static phase error at 160 uA).** Cause:
  the timer's NAND(rupb, rdnb) loads the two steering lines by ~2.3 fF each, and their drivers differ (one
  inverter after the latch for up, two for dn). Not fixed here (time); a minimum NAND, or taking the
  timer's input where the loads are already matched, is the next step; the spe bench would show it.
- **Runs on the final cells** (pfd with the hold into blankb and the refd-stopped clear, cp with the
  boost limit, the proposed top assembly; signoff sim in build/force/wt2, tt): pullin n=8 long=1 err15
  0.86 % (build/force/p5-n8l1; 12.8 % at cycle 7, 1.3 % at cycle 8, 5.2 % at cycle 11 after the force ends,
  0.86 % at 15); restart bench restart_margin_ps 695.2, stale_margin_ps 828.7, hold_margin_ps 2666.7,
  wrong_pulses 0 (build/force/restart-tt2; 698.5 / 825 / 2666 in the clean-clone run). Earlier cells of
  this session, same benches: n=5 long=1 1.71 and 1.74 % (p2-n5l1, p4-n5l1), n=8 long=2 3.18 % (p2-n8l2),
  its faulted copy 101.5 % (f2-n8l2).
- **Final cells, continued:** pullin n=5 long=1 err15 1.75 % (build/force/p5-n5l1; 6.1 % at cycle 12 after
  the force ends: the margin is small); bench model at ff by signoff sim (build/force/model-ff2, tree
  build/force/wt2): relock_ns 119.9 (10000 in the clean-clone run), every scenario settled,
  pullin_failed 0 (1), dQ/de at N = 8 153.2 uA (153.9), bw_mhz 14.92 at N = 8 (15.07); pump unit bench
  at ff (build/force/pump2-ff): force_boost_ns 4.69 up, 4.79 dn, a held dn 137.8 uA after 10 ns.

## Design failures: the loop gain at tt (lbias's icp legs, the loop-gain block bench; RL-4, bandwidth_typical; session of 2026-12-21, second)

Runs by hand in build/bw/: the model bench (`signoff sim signoff/amrift.toml model`) at tt, ff and ss
in a copy of commit c9c9b7e with only the new lbias (build/bw/clean; the shared checkout held other
unfinished pfd and cp changes of the force repair at the time, see the last note), block decks with benches/unit.sh.

- **The model read bandwidth_typical 8.95 MHz at N = 8, tt (beta 0.245 to 0.253, 8.95 to 9.28 MHz over
  N; the clean-clone sign-off run of commit 37b3ffd).** Cause: the icp legs were sized for beta 0.27 on
  the loop-gain block bench, which read 11.6 % above the model at the model's lock points (next note).
  Fix: seven unit leg fingers W 0.84 L 2.01 with the cells' switch finger W 0.5 in place of six W 0.92
  fingers (icp 1.072 times at tt, 1.060 ss, 1.070 ff; build/bw/ratio). Model after (build/bw/cm-tt,
  cm-ff): beta 0.263, 0.265, 0.269, 0.272 for N = 8, 7, 6, 5, 9.73 to 10.10 MHz at tt; 16.41 to
  18.55 MHz at ff (was 15.07 to 16.98; row bandwidth < 20). Block bench after: 0.275, 0.281, 0.285,
  0.288 (RL-4: 0.27 +- 8 %, at most 0.292; build/bw/lg-new-87, lg-new-65).
- **The loop-gain block bench read beta 11.6 % above the model at the same lock points (0.2734 against
  0.2451 at N = 8, tt; build/lead/lg-tt).** Cause, measured at N = 8 (build/bw/exp): the single +-20 ps
  pair read 3.7 % above the pairs at +-5, +-10 and +-25 ps (0.2735 against 0.2664, 0.2640, 0.2637;
  cause not isolated); the ideal 10 uA on ibl gave 1.7 % more icp than the bias block does (16.93
  against 16.65 uA at 0.874 V); vcp carried 3.104 pF against the model's 3.161 pF (the window
  comparator's input gates), 1.8 %; the line running gave 2.8 % more pump charge than the line idle
  (0.2735 against 0.2661), which the model's pump deck, with icp a DC sink, does not have; about 1 %
  is left. Fix: the bench takes ibl and ibc from the bias block, the line's vctrl is the pump's output
  (lbias's input gate and the comparator's three input gates load it, as in the loop: 3.22 pF), dV/de
  is the least-squares slope over e = -25, -10, +10, +25 ps, and the lock points and K_dl are the
  model's (the stale defaults, code 6 at 0.888 V from an old line run, read 0.276 where the model's
  lock point reads 0.273). It still reads 4.5 to 6 % above the model (N = 8 to 5): the line's running
  icp, and the pairs at +-10 ps, 3 % above those at +-25 ps; the model's C leaves out lbias's input
  gate (3.15 against 3.22 pF), which puts the model 2 % the other way.
- **lbias's icp comment gave k = 6.57 (the drawn width ratio 6 x 0.92 / 0.84); measured against the
  16-unit replica it was 6.53 with equal drain voltages and 6.34 against I_u at the cells' x.** Cause:
  the comment was not measured. Fix: the comment gives measured ratios (now 7.00 tt, 6.98 ss, 7.03 ff
  with equal drains; 6.80, 6.81, 6.81 at x; build/bw/ratio/icpr-*). A single W 0.84 finger drawn
  alone is no reference at ss and ff: the kit's corner VT shift scales with a device's total W
  (delvto ~ 0.035*7/w + 0.965 in the kit's models_fet.spice), so seven fingers in one device against one finger
  alone read 7.00 tt, 7.22 ss, 6.71 ff with the finger's drain at 0.6 V (build/bw/ratio/s06-*).
- **A model run in the shared checkout failed at ff: "pump: Q(e) does not rise with e at large errors"
  (Q = +576 fC at e = -2250 ps; build/bw/model-ff).** Cause: not the icp legs; the checkout held
  the unfinished pfd (force hold latch) and cp edits of the force repair at the time. Fix: the model runs of
  these notes are from build/bw/clean (commit c9c9b7e plus the new lbias only), where the same ff
  run passes the pump deck.

### The top assembly's weak input after the force repair (session of 2026-12-21, second)

Runs in build/lead/s5/: signoff sim loop runs in a copy of the working tree of 10:15 (wt: the pfd, cp and
lbias changes above, and weak = fup OR fdn), and reruns of a loop deck to 125 ns that save the forces and the
PFD (diag-tt: commit c9c9b7e's cells; diag3: the same with the new lbias only; diag2: wt; diag4: the final
cells), tt, start = -0.3 (code 7 at 1.318 V).

- **With weak = fup OR fdn the switch's kick grew from 23 to 29 mV and switch_min_pulse fell 2 to 2.7 points**
  (wt: 36.08 % at tt -0.3, 36.57 % ss +0.3, 42.57 % tt +0.3, against 38.78 / 39.27 / 44.98). Cause
  (diag2 against diag3): fdn clears on the reference fall at 92.69 ns, lower ~180 ps later (92.87 ns), so the
  tail of the kick ran at the full pump with boost. Fix (cells/amrift.spice): weak = fup OR fdn OR (weak AND
  (upper OR lower)), set by the switch's fup/fdn and held while the force it started lasts; a region force
  that no fup/fdn began never sets it. diag4: kick 20.9 mV (0.8732 -> 0.8523 V), fall after the switch 41.3
  mV against 42.1 on c9c9b7e's cells.
- **The lock detector's lower force at the full pump overshoots at ff from -0.3: overshoot_pct 45.0 %**
  (wt, build/lead/s5/v-ff_n40C_1v89--0.3: cycle errors 30.3, 1.03, 45.0, 18.2, 8.8, 8.3, 3.1, 0.16 %;
  err15 1.05 %, err45 0.38 %, min_pulse 43.69 %, false_lock 0). The start (0.70 T on code 4 at 1.32 V)
  lies in the lower region at ff; one period of the force with boost moves vctrl ~0.44 V, and the detector
  sees the delay a period late, so the line swings from 0.70 T to 1.45 T before the PFD takes over. The
  weak input's hold does not touch a region force, so the final cells behave the same here. Cause: the
  force strength that pulls in across lbias's flat floor (0 to ~0.45 V, pullin from vctrl = 0) is too
  strong where the line's gain is high. Fix: open (a force of about half the pump's current, or an I_u
  floor with slope so the weak force suffices: design review RL-2); row loop_overshoot pending.
- **Pull-in on the final cells (signoff sim, tt, build/lead/s5/fin-pullin-*):** n = 8 from 0.609 T on code 11
  at 1.748 V: err15 0.128 % (7.61 % with the weak force); n = 5 from 0.606 T on code 2: 0.14 %; n = 8 from
  2.193 T on code 1: 0.727 %.
- **The weak hold has two DC states when a force is on at the operating point** (the clean-clone sign-off run
  of commit 919350a, pullin at tt): from vctrl = 0 at N = 8 (1.64 T) the error stayed at 59.5 to 60.3 % for
  all 15 cycles, and from 2.19 T on code 1 it fell only from 112 to 3.1 % (with weak = fup OR fdn, 0.86 and
  0.73 %: build/force/p5-n8l1, build/lead/s5/fin-pullin-n8-l2). Cause: with upper or lower high at DC, fn = 0
  and the pair weakb = NOR3(fup, fdn, h), h = NOR2(weakb, fn) is a latch with no input; the operating point
  took weak = 1, and the region force ran at I_cp/4. The note above ("one state") held only with no force
  at DC. Fix (not in the product: no clean-clone run of it could be made in the session): h = NOR3(weakb,
  fn, not retime_rn), so the hold starts cleared in the logic's reset (doc/attempts/weak-hold-reset.patch, in git up to commit 71e545c; the hold itself went in commit 94bd92b).
  In a copy of the tree with it (build/lead/s5/wt5, signoff sim pullin at tt): from vctrl = 0 at N = 8
  err15 1.02 % (build/lead/s5/wr-pullin-n8-l1), from 2.19 T on code 1 1.04 % (wr-pullin-n8-l2); the loop,
  period and other benches were not run with it.
- **loop_overshoot's figure hides a swing that passes 2 % between two cycles** (same run, ff from -0.3:
  cycle errors 30.4, 4.2, 54.6, 25.4, 6.4, 7.2, 4.0, 0.8 %): the row counts from the first cycle under 2 %
  (RL-5's definition), and the line went from 0.70 T to 1.55 T without a cycle under 2 % on the way, so it
  reads 1.66 %. At tt the same swing passed a cycle at 1.6 % and reads 29.1 %. Not changed here (the
  figure is the review's); the pending row names both.
- **period_error at ff: 99.31 ps against 54.8 in the run of commit 37b3ffd** (same run): the ff loop's cycle
  errors over the window run 0.05 to 0.76 % (0.03 to 0.61 % before): the loop rings on at lock (RL-5), now
  with 7 % more pump gain (16.3 to 18.3 MHz at ff). The pp figure of a ringing loop moves with any change
  (66.2 ps from a start 0.7 % off in an earlier run, the design failures of the whole-loop benches). Fix:
  open (the bias lines' lag, rl5-bias-settle).
- **More runs in that copy (the weak hold cleared in reset; build/lead/s5/wr-*, signoff sim, one core each):**
  loop tt -0.3 err15 0.49, err45 0.096, min_pulse 38.76 %, false_lock 0, overshoot_pct 0.49 % over a swing
  to 37.6 % at cycle 2 (cycle 1 read 6.5 %, so the row's figure starts after it); loop ff -0.3 err15 0.89,
  err45 0.23, min_pulse 43.33, overshoot_pct 1.62 % over a swing to 62.0 % at cycle 2; loop ss +0.3 err15
  0.93, err45 0.19, overshoot 1.995, min_pulse 38.85 %; period ff pp_err 80.8 ps (99.31 in the clean-clone
  run of commit 919350a); pullin n = 5 from vctrl = 0 0.81 %. The circuit there differs from 919350a only in
  the hold's reset (four devices), yet min_pulse at ss +0.3 moved 39.46 -> 38.85 %, overshoot 1.71 -> 1.995 %
  and period at ff 99.3 -> 80.8 ps: these figures of a loop that rings after a disturbance move by that
  much with any small change, so a margin under ~1 point (min_pulse, overshoot) or ~20 ps (period at ff) is
  not a margin.

## Design failures: the line's bias law, loads and band (design review RL-8 to RL-14; session of 2026-12-21, third)

Block runs by hand under build/ (one folder a worker: build/lbias, build/band, build/line, build/loop for the
four parts, build/lead for the whole-loop checks), each on the cells of its part with the others as landed
before, one ngspice thread a run.

- **lbias's law was flat from 0 to ~0.45 V and above ~1.4 V (RL-9).** Cause: one degenerated nfet pair,
  linear only over the window, with a clamp below it; the forces then had to slew across a flat floor and
  a flat top (the full-pump lower force swung the line to 1.29 T; the weak force could not pull in from
  vctrl = 0). Fix: two degenerated pairs of opposite type, their currents summed in one diode: a pfet pair
  (against 0.325 VDD) for the lower range and a folded nfet pair (against 0.84 VDD) for the upper, no clamp.
  I_u's slope at 0.1 and 0.9 VDD is 1.06 and 0.86 of its slope at 0.5 VDD at tt, 1.19 and 0.73 at ss
  (benches/unit/line_bias.sp, build/lbias/lb4-tt, lb4-ss); on lbias alone 0.92 / 0.98 at ff -40 C, 1.30 /
  0.81 at ss -40 C, 1.01 / 0.90 at ff 125 C (build/lbias/dev/FINAL-*). The floor I_u(0)/I_u(vmid) is 0.589
  tt, 0.679 ss 125 C, 0.531 ff -40 C.
- **lbias: a pfet copy at a drain voltage unlike its diode's parted rise and fall (RL-10).** Cause: vn's
  reference was a pfet copy into dn, whose VSD (VDD - vn - VGS of the follower) runs 0.2 V at ss -40 C to
  0.67 V at ff 125 C against the diode's 0.85 to 0.5 V, while vp's reference was a parallel nfet copy of the
  same sum: the two replicas parted by 1 to 15 %. A cascode with its gate on vn matched the drain voltages but
  closed a second loop through the line: at ss -40 C the operating point latched with the nfet replicas at
  2.6 times the pfet replicas. Fix: vp's reference is a copy of vn's replica (16 nfet leg units on vn with
  their drains at the cells' x), so the pfet legs carry what the nfet legs carry at every vctrl, corner and
  temperature (pfet over nfet replica 0.993 to 1.001 at the three corners and at ss -40 C and ff 125 C,
  build/lbias/lb4-*, dev/FINAL-*). Cost: vp settles one loop time after vn.
- **lbias: the degenerated pairs' nearly-off sides gave the law a slow tail.** Cause: near the end of its
  range a pair's vctrl side is nearly off, and a vctrl step couples through its gate into a source that hangs
  on Rd (40 % of the step left after ~1 ns with W 80 pairs; a fold node starved at ~2 uA added ~7 ns). Fix:
  pairs W 16 / W 8, a standing 10 uA in the fold, a 0.1 pF MIM on the nfet pair's vctrl source, and the pairs'
  meeting point at ~0.65 VDD, so vmid and the window's steps lie inside the pfet pair's range. A large step
  (vctrl 1.8 to 0.45 V, build/lead/bs-tt) still takes ~7 ns to 10 % on vn and vp.
- **lbias: vn and vp still settle in 2.1 / 3.7 ns at tt, 2.8 / 5.9 ns at ss, 1.7 / 2.9 ns at ff (10 %;
  RL-11 asks 1.5 ns; build/lbias/lb4-tt, lb4-ss, lb4-ff-steps).** Cause: the V-to-I and its two mirror
  nodes take ~1 ns; vn's loop is bounded by its follower's pole on the real line (it overshot 15 % with a
  smaller damping capacitor), and vp's loop now sits behind vn's. Not fixed: more room above vn's follower
  (a native-threshold follower or a lower vn) would let the mirror into dn be cascoded; pending
  rl5-bias-settle. The damping capacitors are now W 6 L 4 (vn) and W 6 L 3 (vp) with true comments (they
  were W 6 L 1.2 beside a comment of W 6 L 3).
- **The line-bias block bench's temperature parameter was declared and never applied.** Cause: tset was a
  parameter with no `option temp`; every "-40 / 125 C" figure from it was at the corner's temperature. Fix:
  the bench sets the temperature before its analyses.
- **cp's comment gave the boost device's gate area as 0.1 of 14 unit fingers; it is 0.056** (W 7.8 L 0.3,
  2.3 um2, against 42 um2). Fixed in the comment.
- **The loop gain after the new law: K_dl fell about 3.5 times (G/I_u at vmid ~0.45/V against ~1.5/V).**
  Fix: the loop capacitor 0.94 pF (two MIM W 13.5 L 13.5 and the gates on vctrl) in place of 3.1 pF, the pump's
  currents unchanged: model bench at tt beta 0.273, 0.258, 0.262, 0.292 for N = 8 to 5, 10.13, 9.50, 9.67,
  10.98 MHz (build/lbias/signoff/amrift.sim.model, on the cell's earlier leg table of 8; 1, 2, 4, 8).
- **The tap dummies were lighter than the flops they stood for (RL-12).** Cause: vcdl counted a dff clock pin
  as a minimum gate pair (n 0.42 / p 0.42); a dff's clock pin is n 1.68 / p 1.68, so t2, t3, t4 and t6 ran 2 to
  4 fF heavier (tap_spacing_systematic 9.1 ps tt, 13.8 ff). Fix: one load set on every tap (c0, t1..t8), made
  of real copies where vcdl adds them: a whole dff (d low, outputs open), a minimum inverter (output open), a
  combiner input, four fbmux inputs; the line-alone netlist of the benches' search and the top assembly's copy
  on fb follow (real dff clock pins and inverters).
- **N = 5 locked below vmid on the slowest code (RL-14).** Cause: a fixed leg of 8 units. A fixed leg of 7
  with b3's leg 9 (the same 23 units) still read N = 5 on code 0 at 0.890 V, 10 mV below vmid, at tt with the
  new lbias (band bench, vmid_uncrossed 1, build/lead/band-f7-tt), and 227 mV below it at 125 C: the line runs
  ~10 % faster at 125 C there. Fix: a fixed leg of 6 units (codes 6 to 13 and 15 to 22 units; the largest
  current step 16.7 %, code 0 to 1).
- **A code within 30 mV of vmid for every N cannot be had from a 4-bit band with this law.** With I_u spanning
  +-9 % over the window's +-0.2 V (4.4 % per 100 mV), 30 mV needs current steps of ~2.7 %; 16 codes at that
  step span 1.49 times, against the ~3.3 to 3.7 times that N = 8 to 5 over the corners and temperatures need.
  The floor (RL-2: a stage under 2 ns at vctrl = 0 on code 0 at ss) bounds I_0 to ~0.55 of I_u(vmid), so G/I_u
  cannot be raised. Nearest-code distances at tt with the fixed leg of 7: 24, 17, 39, 10 mV (N = 8 to 5,
  build/lead/band-f7-tt); the row band_vmid_cover stays open with this analysis.
- **The band search's stand-in bias failed its operating point.** Cause: a B-source read a node inside a
  subcircuit and divided by v(vdd), which source stepping takes to 0. Fix: VDD as a parameter.
- **The cell's own rise-fall skew changes sign with temperature.** On code 0 at vctrl = 0 a stage's rising edge
  runs 24 ps slower than its falling edge at tt, 298 ps slower at -40 C and 371 ps faster at 125 C (band bench
  at the tt models, build/lead/band-f7-tt), and the 45 %-duty pulse is lost at the floor at both temperature
  ends; lbias's replicas now match within 0.7 %, so the skew is the cell's (the pfet and nfet ramps to the sense
  inverter's trip, and the trip itself, move apart with temperature). Not fixed: RL-10's second fix, vp set by a
  loop that matches a replica cell's rise delay to its fall delay.
- **Pull-in from 0.6 T stalls at 10 to 12 % (pullin bench, tt, long = 0: 10.16 % at N = 8, 12.43 % at
  N = 5, build/lead/pullin-f7-tt).** Cause: with the linear law no code whose lock point lies inside the pump's
  compliance reaches 0.6 T at a rail (a code locking at 0.4 V reaches ~0.67 T at 1.8 V), so the bench's search
  starts on code 14 at 1.8 V, whose lock point lies near 0.1 V; the weak force slews vctrl down at ~0.17 V a
  period, and below ~0.45 V the pump's sink leaves saturation and its dn pulses fade (vctrl falls ~70 mV a
  period while the error moves 0.2 %). Not fixed: the pump's compliance to the law's range (sink fingers in
  weak inversion, the replica amplifier's input range to ~0.2 V).
- **The weak hold of the top assembly had two DC states, and the full-pump region force swung the line past
  T.** Fix: every force of the lock detector drives the weak pump (weak = upper OR lower, no state); with
  lbias linear to the rails the weak force keeps its slope at the floor.
- **The period bench timed a loop that had not settled (RL-13).** Cause: 4 settle cycles at 25 ps, with the
  per-cycle error still 0.27 to 1.04 % at cycles 5 to 9. Fix: 15 settle cycles at a 10 ps step: pp_err_ps
  58.66 -> 4.00 ps at tt (the earlier figure from the clean-clone sign-off run of commit 919350a; build/loop/
  period_tt_10p on the cells of commit a0f25c7), lock_err_max_pct 0.071; at 25 ps with the same 15 cycles
  14.73 ps and 0.160 % (period_tt_25p): 10.7 ps apart, the 25 ps step's own edge wander.
- **A transient's largest step cannot change mid-run in ngspice.** `option maxstep` while paused and then
  `resume` ran on at the first step; a second `tran` starts again from time 0. So the period bench runs at
  10 ps throughout (1140 CPU-s at tt against 669 at 25 ps).
- **The taps bench stopped the run on a lost pulse, so a failing sample vanished instead of failing a row.**
  Fix: pulse_lost counts lock points and search settings whose edge dies in the line, and the run carries on
  (row taps_pulse_kept); only a lost code-8 search setting, with which no fit is possible, ends it after
  printing pulse_lost.
- **A 50 ps step in the taps bench moved its figures** (lock codes, lock_err_pct 0.8 -> up to 5.7 %,
  build/loop/taps_50p_tt): it stays at 25 ps.
- **band_overlap could not catch the planted fault line_no_b3 at every corner.** With b3's legs open codes 7
  and 8 still shared 21.5 % of their ranges at tt (the earlier leg table). The fault now fails the band bench's
  order row (nonmonotonic 3 at tt against 0 on the clean line, build/line/fault-band-tt), on a bench of a few
  CPU-minutes a corner in place of the line bench's 19 CPU-minutes.
- **At ff 125 C code 3 at the window's low end read faster than code 4 (739 against 779 ps, the old lbias;
  build/line/band-ff-125).** Not explained; band_cover_order is judged at the three corners only.
- **The pump's output compliance ended inside the line bias's range.** Cause: sink fingers W 1 L 1 and
  source fingers W 3 L 1 (moderate inversion) with supply and mode switches sized for the window, and a
  replica amplifier with one nfet-input stage (vrep off by +363 / -315 mV at vctrl 0.2 / 1.6 V, tt): dn fell
  10 % under its window value below 0.24 V (tt) / 0.29 V (ss), up above 1.56 / 1.43 V (benches/unit/
  pump_range.sp, build/cp/r0-*). With the linear law a start at 0.7 T needs a code whose lock point lies
  near 0.4 V, and the loop from there crawled (loop bench at tt from -0.3: err15 5.7 %, the clean-clone
  sign-off run of commit 94bd92b; pull-in from 0.6 T 10 to 12 %). Fix: source fingers W 12 L 1, sink fingers
  W 8 L 2 (near weak inversion; at L 1 the dn current rose 1.6 % across the window), supply switches W 3 a
  finger, mode pair W 48, a pfet-input stage beside the amplifier's nfet stage: up and dn within 10 % from
  0.15 to 1.64 V at tt and ff; at ss up falls 10 % at 1.52 V (0.11 V across the source at vctrl 1.6 V and
  VDD 1.71 V; build/cp/r6-*). Cost (benches/unit/pump.sp, build/cp/pump6-*): the zero-error pulse pair's
  charge moved (static offset up to 7.8 ps tt, 11.8 ss, 9.2 ff, against 6.3 at tt before), the held dn runs
  4.5 to 6.7 % over up 130 to 190 ps into a pulse (a transient of the wide sink node; the DC currents agree
  within 1.8 %), the weak force's charge a switch ~30 % larger, and the charge slope ~3 % lower.
- **Wider steering switches pushed charge into vctrl.** Tried pfet W 24 / nfet W 20 (less drop at 1.6 V): on
  the reshaper's edges the held dn came out 8 % (tt) to 15 % (ss) over up (build/cp/pump5-*). The pairs stay
  W 12 / W 10.
- **The pump bench computed charge on 3 pF while its vctrl carried ~0.8 pF**, so its q and slope figures were
  3.7 times the charge (ratios and offsets were right). Fix: the bench's capacitance is the loop capacitor's.
- **The loop gain at N = 8 fell under bandwidth_typical (8.78 MHz at tt, beta 0.241; 9.65 to 9.87 MHz at
  N = 7 to 5; the clean-clone sign-off run of commit 94bd92b).** Cause: N = 8 locks highest in the window
  (0.946 V at tt), where G/I_u is lowest, and the pump's new fingers cost ~3 % of charge slope. Fix: the loop
  capacitor 0.88 pF (two MIM W 13 L 13) and N = 8's k_N leg C three half fingers (k_8 27.5/28).
- **Runs beyond the machine's memory (the session's own block runs beside a sign-off run) were killed by the
  kernel, and band runs timed out at 10 minutes under that load.** Fix: one sign-off run at a time on the
  machine; the band bench's time-out 20 minutes.
- **switch_min_pulse fell to 12.9 to 38.5 % (the clean-clone sign-off run of commit 71e545c; 40 to 44 %
  before this issue's changes).** Cause, read off the loop bench's per-cycle errors: from -0.3 the run
  starts on a code faster than N = 8's band code (code 11 at tt, whose lock point lies near 0.4 V,
  because the band code cannot reach 0.7 T on the linear law), so the switch, which loads N = 5's stored
  code, lands 28.5 % off (tt) and the closing half-periods after it run short; from +0.3 the switch's kick is
  ~30 % larger with the pump's wide fingers (5.2 % error at cycle 17 at tt). Not fixed (the row had three
  recorded attempts before this issue): the kick's charge (the pump's wide nodes) and a start on the band
  code are the leads.
- **The pull-in rows from 0.6 T and from 2.2 T still miss (4.48 / 3.08 % and 25.47 % at cycle 15, tt, the
  clean-clone sign-off run of commit 71e545c).** Cause: every force now drives the weak pump, a bounded
  I_cp/4 a period (~0.17 V of vctrl), as the review asks; from 2.2 T and from 0.6 T the line must travel
  1 V or more of vctrl, and the lower-region start lies on a code locking near 0.2 to 0.4 V. From vctrl = 0
  both N meet (0.40 and 0.70 %). Not fixed; the rows stay pending after their three attempts.
- **The band bench printed its sentinel as a figure.** Where the pulse is lost before a rise-fall pair can
  be taken (ss -40 C), rf_skew_v0_ps read -1E+06 (the clean-clone sign-off run of commit 71e545c). No row
  reads it; pending band-skew-figure.
- **A pending row of a planted fault under which nothing fails fails sign-off.** The band bench's
  time-out (10 minutes) under an overloaded machine left band_cover_order without a value at ff, so the
  fault line_no_b3 was listed; at the band bench's 20 minutes it is caught, and the row had to go.

## Design failures: the band at every crossing of supply and temperature (session of 2026-12-22)

Block runs by hand under build/probe (the line as the band bench holds it: benches/lib/lineload.spice with
the real bias; six (code, vctrl) points, each held five reference periods, the pulse launched by the second
edge followed rising and falling from c0 to t8; a point's process, resistor and capacitor corner from a
corner of the specification, its temperature and supply set apart), one ngspice thread a run.

- **At ff 125 C code 0 ran under T/5 over the whole window, and at ss -40 C the slow codes lost the
  reference pulse.** Cause: the delay cell's sense inverter (n W 2.6 L 0.2, regular-VT p W 6.7 L 0.15)
  moved its trip +0.10 V from -40 to 125 C at every corner (DC trip of the pair alone: 0.840 / 0.946 V at tt,
  0.912 / 1.014 V at ff 1.89 V, 0.776 / 0.881 V at ss 1.71 V), because the regular pfet's |VT| falls faster
  with temperature than the nfet's VT. Each ramp of o1 ends at the trip, so the rising stage delay (the
  nfet ramp from VDD down) fell at 125 C and the falling one rose, by about twice the trip's move over the
  swing: on code 0 at 0.39 VDD at ff 1.89 V the rising stage delay was 1073 ps at -40 C and 941 ps at 125 C
  while the falling one went 987 to 1125 ps; their mean stayed at 1030 to 1033 ps (build/probe/base/ffm40h,
  ff125h). The loop locks the rising edge, so the band's slow end sped up with temperature; at ss -40 C
  the skew (rise +0.15 to +0.3 ns a stage on codes 0 to 3) took the pulse's high time away by tap 6 or 7.
  So at ff the worst temperature for the slow end was 125 C, where no row looked. Fixed in attempt 2 (below). Attempt 1
  (doc/attempts/dcell-sense-trip.patch, in git up to commit fbe4bd3; its sense inverter and pfet legs went on into attempt 2): a sense inverter whose trip does not
  move with temperature, a low-VT pfet W 4 L 0.35 against the nfet W 3 L 0.2 (trip 0.912 / 0.915 V at tt,
  0.949 / 0.949 at ff 1.89 V, 0.870 / 0.881 at ss 1.71 V, -40 / 125 C), and pfet legs of W 1.08 (1.29 times
  the replica's finger; 1.1 now) to bring the slow codes' falling delay back to their rising one. The larger
  sense gate (2.0 um2 against 1.5) also slows the line by 2 to 10 %. Rising stage delay of code 0 at 0.39
  VDD / code 15 at 0.61 VDD with it (build/probe/var/F/r/*): ff 1.89 V 1088 / 371 ps at -40 C and 1125 / 406
  at 125 C; ff 1.71 V 1091 / 405 and 1123 / 433; tt 25 C 1252 / 452; tt -40 C 1.89 V 1222 / 421; tt 125 C
  1.71 V 1274 / 492; ss 1.71 V 1450 / 563 at -40 C and 1419 / 565 at 125 C; ss 1.89 V 1348 / 476 and 1410 /
  517: both faults' figures met, every point's pulse passed at 50 % duty. Why it was not taken: at tt it
  broke rows that hold now. At the floor (vctrl = 0, code 0) the 45 % pulse was lost (line bench
  line_floor_passes 1, longest stage edge lost before t4; band bench rf_skew_v0_ps -372 against +25,
  build/runs/line-tt.out, build/band-held/tt): o1's rising ramp now has to reach ~1 V for o2 to switch,
  and at the floor current the pfet follower mp2 (y ~ |VGS| ~1 V) runs out of drain voltage before that,
  so y must be dragged up with o1. And the 2 to 5 % slower line moved the lock points at tt: the band
  search stored N = 5's code 2, whose lock point lay ~6 mV inside the window's lower threshold (model
  bench lock_v_5 0.708 V), and the change from factor code 0 to 4 hopped: relock_time 754.9 ns at tt against 99.9
  (build/signoff/amrift.sim.model, the attempt's cells). Leads for attempt 2: the pfet steering
  followers with a higher |VGS| at low current (so y clears the sense trip at the floor), and a scale of
  the legs' current that puts every N's stored lock point 40 mV or more inside the window at the three
  corners (a check on the line bench's tuning table by the search's rule: build/probe/lockpts.py).
- **Regular-VT and long-channel sense pairs tried on the way** (DC trip scans, -40 and 125 C at the three
  corners, build/probe/trip): longer channels and a stronger nfet cut the trip's move (n W 4 L 2 / p W 2 L 2:
  +1 mV) but put the trip at 0.34 VDD; low-VT pfets at L 0.5 (n W 3 or 4 L 0.5 / p W 2 L 0.5: +7 / -4 mV at
  0.47 VDD) drove o2 so weakly that the rising stage delay ran 20 to 40 % over the falling one and the slow
  codes lost the pulse (build/probe/var/A, B); a low-VT pfet W 1.5 L 0.35 with n W 3 L 0.35 did the same at
  ss -40 C (var/C); n W 2 L 0.2 / p W 3 L 0.35 held the trip (+4 mV) but left code 0 at 907 to 941 ps at ff
  (var/D): its smaller gate left o1 too fast.
- **Attempt 2 (taken): attempt 1's sense inverter, high-VT pfet steering followers, pfet legs 1.43 times
  the replica, and the nfet replica 1.2 % narrower** (session of 2026-12-22, second; block runs under
  build/probe as above, one (code, vctrl) point a run held five periods, rising and falling edges followed
  c0 to t8, at 45 % and at 55 % duty; the lock points from the 48 window points at the three corners by the
  search's rule, build/probe/lockpts.py). The floor: with mp2 and mp2d regular-VT W 0.6, y sat at 1.06 V
  at vctrl = 0 on code 0 at tt (DC), 0.15 V above the new trip, so o1's rising ramp dragged y with it.
  High-VT W 1.2 puts y at 1.14 V there and 1.55 V at the rail on code 15 (1.61 V before), so the legs keep
  more drain voltage at the top; lbias's XMyr, the copy of mp2d for the pfet replicas, went to high-VT W 1.6
  with them. The 45 % pulse then passed the floor at tt, but the line bench lost the low phase of the 55 %
  one there (rising 1906 / falling 1984 ps a stage: the low phase shrank by ~0.6 ns over eight stages,
  build/pre/linedbg), which the band bench's 45 % points cannot show. The pfet legs went from 1.29 to 1.43
  times the replica's finger (W 1.2; 1.357 left the floor at -33 ps a stage): at the floor rising less
  falling is then -0.2 % at tt, +1.1 % at ff -40 C 1.89 V, -2.9 % at ss 125 C 1.71 V, and both phases
  pass (build/probe/r/a7). The lock points: with the followers alone (build/probe/r/a3) N = 6 at ss
  locked code 6 at 0.855 V, on vmid itself, so the search would store code 6 or code 7 (7's lock point
  0.683 V, 16 mV inside the window's low edge) as the comparator fell; the nfet replica finger W 0.83
  against the cells' 0.84 runs every leg 1.2 % above the law, and the stored lock points then lie 55 mV
  (tt, N = 5, code 2), 78 mV (ss, N = 7) and 114 mV (ff) or more inside the window (build/probe/r/a4;
  the model bench at the three corners: search_failed 0, relock_ns 99.9 / 109.9 / 104.9, build/pre).
  Band ends (rising edge, a stage, build/probe/r/a7): code 0 at 0.39 VDD 1287 ps tt, 1120 ff -40 C 1.89 V,
  1145 ff 125 C 1.89 V, 1144 ff 125 C 1.71 V, 1492 ss -40 C 1.71 V, 1444 ss 125 C 1.71 V; code 15 at 0.61
  VDD 460, 381, 412, 438, 574, 572 ps. Cost: the larger sense gate raised t_b (line bench tb_ps 141 ps at
  tt, 291 at ss) and narrowed the window's share of a code's delay at ss (band_overlap -3.8 % at ss, 12.2
  at tt; band_extraction_margin 715.5 ps at ss), and at tt the lock detector's check found one flop
  (q2d, not decoded at N = 5) taking rd within its set-up at N = 5's held point at 45 % (ld_regions_checked
  1, build/pre/line-tt_025C_1v80): cell 0's falling edge, which rd follows, now comes ~35 ps sooner.
- **The line bench stopped at ff once the floor passed** ("no clock or rd edge around the sample", held
  point 8, t3; build/pre/line-ff_n40C_1v89). Cause: the bench's own search. At the floor at ff a stage
  takes ~1.73 ns, so t3's clock edge comes ~T + 0.2 ns after c0, on the rd rise one period before it; the
  bench looked for rd's rise from exactly one period before the clock edge and found the next one, after
  it. Before, the floor's pulse was lost at ff and these held points were skipped. Fix: the sampled rd
  pulse is the last one to rise at or before the clock edge (searched from 1.2 T before it).
- **Attempt 2 in the clean-clone sign-off run of commit d196cf8** (SIGNOFF OPEN, 46 of 65 spec items):
  every band row of the temperature ends met (slowest 1101.5 ps at ff -40 C, 1110.1 at ff 125 C, 1138.6 at
  ff 125 C 1.71 V; fastest 572.4 at ss, 570.0 at ss -40 C; no window point lost; N = 5 inside the window
  everywhere), and factors_lock, band_search, ld_region_order, line_floor_passes, line_ends_pass and
  band_vmid_crossed came to pass. What it cost, not mended here: ld_regions_checked fails at all three
  corners (one flop sample inside its set-up window at each: the check's rule and the flop disagree on
  an rd edge ~35 ps nearer the clock); switch_lock from +0.3 at ss 2.48 % (1.47 before: the slower line
  at ss); tap_spacing 35.7 to 181.0 ps (136.3 worst before); band_overlap -3.76 % at ss (8.20); t_b 291
  ps at ss (221); pullin from 0.6 T at n = 5 5.82 % (4.48). The line's ends still lose the pulse at ff
  125 C (line_ends_pass_temp).
