# Amrift block interfaces

The project's own electrical conventions for the ports of the blocks in the architecture's table
(Amrift architecture, "Transistor blocks"). Port order is the architecture's; supplies are last
(`vdd vss`). Every subcircuit is in `cells/NAME.spice`, named `NAME`, built from kit devices only
(`sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, `__res_high_po_*`, `__cap_mim_m3_1`), bodies of nfets on
`vss` and of pfets on `vdd` unless a comment says why not.

## Global
- T = 5 ns (200 MHz reference), VDD 1.8 V (1.71 V at ss_125C_1v71, 1.89 V at ff_n40C_1v89).
- Logic signals swing rail to rail; a bit is true when high.
- sel is one-hot `s5 s6 s7 s8`: `sK` high selects K stages as feedback.
- band is `b3 b2 b1 b0`, code 0 to 15; a higher code gives more current, so a shorter delay.
- en is `e1 … e8`: `eK` high lets tap K toggle the output.

## Control voltage
- `vctrl` higher gives a larger line current I_u, so a shorter delay. The pump's up current raises
  vctrl. lockdet's `upper` (line too slow) drives up; `lower` drives dn.
- The window comparator's thresholds track VDD: lo 0.39·VDD, mid 0.50·VDD, hi 0.61·VDD
  (0.702, 0.900, 1.098 V at 1.8 V). `vmid` is the ladder's mid node, which the pump's `rst`
  precharges vctrl to.
- wincmp outputs are a thermometer: `lo` is high when vctrl is above the lo threshold, `mid` above
  mid, `hi` above hi. Inside the window: lo = 1, hi = 0.

## Currents
- bias: `ibl`, `ibc`, `ibw` each **sink** 10 µA (an nfet drain in bias) from a diode-connected
  pfet (or its equal) in the block that receives it (lbias, cp, wincmp). `pd` high powers down
  (all three currents off, no start-up current).
- lbias: `vn`, `vp` are the gate voltages of the line's starving nfets and pfets (a current mirror
  from lbias). `icp` **sinks** a current k·I_u from the pump's `icp` pin (the pump holds a
  diode-connected pfet there): 25 µA at vctrl = vmid at tt for the mid band, following I_u with
  vctrl (I_u = I_0 + G·vctrl, G flat over the window).
- cp: main current I_cp = 7·k_N·I_icp (≈ 175 µA at vmid, tt) with k_N chosen by sel to flatten β
  over N: k_N = (T − 8·t_b)/(T − N·t_b) with the line's t_b; boost +50 % while up or dn lasts over
  0.05·T; `weak` high: drive at I_cp/4 without boost. Loop capacitor ~0.68 pF cap_mim_m3_1 (~0.88 pF with the gates on vctrl) inside cp
  from vctrl to vss.

## Timing paths
- `ref` (refrx output) drives vcdl `in` (cell 0), lockdet `ref`, swdet `ref`, retime `ref`.
  `clkl` is a separately buffered copy for the logic.
- vcdl: cell 0 (a dcell) drives cell 1, the dummy fbmux (all four inputs) whose output is `refd`;
  taps `t1 … t8` are the outputs of cells 1 to 8; load cell 9 loads t8; `fb` is the fbmux output.
  refd and fb carry equal loads (the pfd input). Each tap's load outside vcdl (estimated, until
  the blocks are final): combiner input, one flop clock (lockdet on t2 t3 t4 t6, retime also on t4),
  fbmux input (t5 … t8, inside vcdl). vcdl adds dummy loads so that every tap is equal.
- retime bits: `d0 … d3` = band b0 … b3, `d4 … d7` = s5 … s8, `d8 … d15` = e1 … e8 (q likewise).
  Bank A (q0 … q7, e1 … e4 = q8 … q11) on the first ref ↑ that sees req high (the capture, t0).
  Bank B (e5 … e8 = q12 … q15) on the first t4 ↑ after the capture when the old N is 8 or 7, and on
  the first t4 ↑ after a t4 ↓ that follows the capture when the old N is 6 or 5 (the old edge's t4
  can come at t0 or after it when the line runs slow at N = 5 or 6). rn low resets to sel = 8
  (q7 = 1), band = 8 (q3 = 1), en = 0.
- blank: rises at the ref ↓ before the capture, so the PFD is held before the multiplexer moves; it
  falls (the PFD's restart) by the new N: for a new N of 8 or 7 on the new edge's t4 ↑, for 6 or 5
  on the ref ↓ after the capture delayed by a four-inverter chain (0.6 to 1.1 ns over the corners).
  Either way the restart comes after the last stale fb edge and before the next refd/fb pair
  (restart bench: least margins 499 ps to the next pair and 652 ps from the last stale edge over
  tt, ss and ff; the runs are named in the README's results).
- pfd: `blank` high holds both PFD flops cleared (design review, second round, case 3); `upper`
  forces up = 1, dn = 0; `lower` forces dn = 1, up = 0.
- reshaper: `rup`/`rdn` high turn the pump's source/sink on; `rupb`/`rdnb` are their complements.
- combiner: each enabled tap's rising edge toggles `out` once.
