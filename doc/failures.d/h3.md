# Design failures: dff, lockdet, swdet, retime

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
