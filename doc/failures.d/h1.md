# Design failures: tables, bias, refrx, wincmp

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
