# Amrift datasheet (draft)

Amrift is a DLL-based clock multiplier IP for SKY130 at 1.8 V: a 200 MHz reference in, 100 to
800 MHz out (factors 0.5 to 4 in half steps) into a 100 fF clock-tree root, switched on the fly by
a power manager through the SystemVerilog logic `amrift_ctrl`. This draft gives what is measured on
the schematic (no layout yet); every figure names the run that made it. Rows that are not met are
marked and stand in `signoff/pending` with their reasons.

## Pins (top assembly `amrift`, `cells/amrift.spice`)

| pin | dir | function |
|---|---|---|
| ref_in | in | 200 MHz reference, rail to rail |
| clk_out | out | multiplied clock into the clock-tree root (100 fF) |
| clkl | out | buffered reference for the logic (clk_ref) |
| b0..b3 | in | band code from the logic (through the retime), higher is faster |
| s5..s8 | in | one-hot stage count N (5 to 8) |
| e1..e8 | in | tap enables of the combiner |
| sw_req | in | switch request: the retime applies band, sel and en on the next reference edge |
| retime_rn | in | retime reset, active low (sel = 8, band = 8, en = 0) |
| vctrl_rst | in | precharges vctrl to vmid |
| bias_pd | in | powers the bias down |
| hi, mid, lo | out | window comparator: vctrl above 0.61, 0.50, 0.39 VDD |
| vctrl | analog | control voltage (test port) |
| vdd, vss | supply | 1.8 V ± 5 % |

The logic's ports, codes and timing (factor register, toggle request, band search, lock monitor):
`doc/logic.md`. Electrical conventions of the blocks: `doc/interfaces.md`.

## Operating conditions

Supply 1.71 to 1.89 V, junction -40 to 125 °C. Corners simulated: tt_025C_1v80, ss_125C_1v71 (high
resistors and capacitors), ff_n40C_1v89 (low). The temperature ends at the other process corners
are covered only by block benches (bias, refrx, wincmp; the line's slow end in
`benches/unit/line_slow.sp`).

## Factors

| factor | f_out (MHz) | N (stages in the loop) | taps enabled |
|---|---|---|---|
| 4 | 800 | 8 | 1 to 8 |
| 3.5 | 700 | 7 | 1 to 7 |
| 3 | 600 | 6 | 1 to 6 |
| 2.5 | 500 | 5 | 1 to 5 |
| 2 | 400 | 8 | 2, 4, 6, 8 |
| 1.5 | 300 | 6 | 2, 4, 6 |
| 1 | 200 | 8 | 4, 8 |
| 0.5 | 100 | 8 | 8 |

## Characteristics

Schematic figures at the three corners, from the clean-clone sign-off run of commit 919350a (its run
folders `build/signoff/amrift/spec/BENCH/CORNER/` and its table; the README's results give the same
run). Figures in parentheses come from a run that stopped with an error (the start = -0.3 run at ss,
whose 0.7 T start no code reaches: pending switch_lock).

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| factors_lock: factors missed | 0 | 1 | 0 | 2 | unmet |
| band_fast: fastest stage (ps) | <= 590 | 380 | 468 | 323 | met |
| band_slow: slowest stage (ps) | >= 1060 | 1312 | 1277 | 1246 | met |
| band_overlap (%) | >= 10 | 88.2 | 85.3 | 89.9 | met |
| tap_spacing, worst of 30 samples (ps) | <= 35 | 127.0 | 148.5 | (not asked) | unmet |
| static_phase_error (ps) | <= 50 | 9.3 | 16.9 | 6.36 | met |
| lock_typical, switch_lock: err15 from +0.3 / -0.3 (%) | <= 2 | 0.26 / 0.51 | 0.81 / (4.02) | 0.51 / 1.66 | met at tt; the -0.3 start out of reach at ss |
| switch_relock: err45 from +0.3 / -0.3 (%) | <= 2 | 0.32 / 0.03 | 0.20 / (0.33) | 0.23 / 0.55 | met where measured |
| switch_min_pulse from +0.3 / -0.3 (%) | >= 40 | 44.17 / 40.01 | 39.46 / (29.52) | 43.86 / 43.60 | unmet at ss |
| switch_false_lock | 0 | 0 / 0 | 0 / (0) | 0 / 0 | met where measured |
| period_error: pp over 80 periods (ps) | <= 90 | 58.66 | 9.64 | 99.31 | unmet at ff |
| power at 800 MHz into 100 fF (mW) | <= 16 (tt) | 6.24 | | | met |
| duty_cycle (%, stretch) | 48 to 52 (tt) | 49.83 | | | met |
| bandwidth, N = 8 / 7 / 6 / 5 (MHz) | <= 20 | 9.76 / 9.83 / 10.02 / 10.15 | 6.11 / 6.53 / 6.96 / 7.32 | 16.25 / 17.62 / 18.32 / 18.32 | met |
| bandwidth_typical (MHz) | 9 to 11 (tt) | 9.76 to 10.15 | | | met |
| band_search: failed stage counts | 0 | 1 | 1 | 1 | unmet (N = 5) |
| relock_time, worst of 56 (ns) | <= 200 | 129.9 | 149.9 | 124.9 | met |
| random_jitter, 800 MHz (ps rms) | <= 10 (stretch 7) | 6.82 | 6.12 | 6.57 | met |
| model_match (%) | <= 20 | 2.57 | 6.30 | 11.67 | met |
| logic_tests: failed | 0 | 0 of 24 | | | met |
| flow_setup, flow_hold, flow_violations | | | | | not built |

Block figures (schematic): line power 4.70 mW at tt (lbias's followers; `benches/unit/line_bias.sp`),
whole IP 6.24 mW at factor 4 (period bench, the sign-off run above); loop-gain beta 0.275 to 0.288 at tt
over N (`benches/unit/line_gain.sp`, build/bw/lg-new-*); restart margins of the retime 495 ps or more
(bench restart, the sign-off run above).

## Tuning curves

![tuning curves](tuning.png)

Per-stage delay of the sixteen band codes against vctrl at tt (model bench, build/model/F_tt, drawn
by `model/plot_tuning.py`). The window comparator's window (0.39 to 0.61 VDD) is dashed; T/N for
N = 5 to 8 dotted. Below about 0.5 V the line runs at its floor current (design review RL-2), which
is flat: a start there pulls in slowly (row pullin_lock, pending).

## Phase noise by source

![phase noise](phase_noise.png)

Output phase noise at 800 MHz by source through the loop's transfer, tt (model bench,
build/model/F_tt, drawn by `model/jitter.py`): 6.83 ps rms from 10 kHz to 100 MHz in all, of which
the bias and lbias 6.29 ps, the line 2.63 ps, the pump 0.30 ps. The bias lines' noise dominates
(lbias's replica followers, pending lbias-power-noise).

## Lock transient

![lock transient](lock_transient.png)

The whole transistor loop at tt from a start 30 % of a period off, factor 4 switched to 2.5 at
reference cycle 15 (bench loop, tt, start +0.3, of the clean-clone sign-off run of commit 3cb28c1;
drawn by `model/plot_lock.py`): the true delay error falls from 28 % to under 2 % by cycle 5 and to
0.30 % at cycle 15; after the switch it peaks at 4.2 % (cycle 16) and is 0.45 % at cycle 45.

## Not yet in this datasheet

Layout, area and extraction (the drawn line and multiplexer); the sweep of all 56 factor changes on
transistors and the supply-ripple sweep (`signoff/pending`: datasheet-sweep-56, datasheet-ripple).
