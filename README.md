# Amrift

Amrift is a DLL-based clock multiplier IP for SKY130 at 1.8 V. It takes a 200 MHz reference and
gives 100 to 800 MHz (factors 0.5 to 4 in half steps) into a 100 fF clock-tree root, switched on the
fly by a power manager. The delay line locks to one reference period with 8, 7, 6 or 5 stages as
feedback, and a pulse-toggle edge combiner toggles on evenly spaced taps. Its feedback switching
detector forces a three-state lock detector on each change of stage count, so that a switch never
lands in harmonic or stuck lock, with one PFD and one pump.

```
 ref_in ─► refrx ─► cell 0 ─┬─► vcdl: dcell 1 … 8 (+ load cell 9) ─► t1 … t8 ──► combiner ─► outbuf ─► clk_out
           │        (dcell  ├─► dummy fbmux ─ refd ─┐   │ band[3:0]      │ taps        ▲ en[8:1]      (100 fF)
           │        output) │                       │   │                ▼             │
           │                │   lockdet D ◄─ refd   │   │   fbmux (sel) ─ fb ─┐        │
           │                                        ▼   │                     ▼        │
           │  swdet ─ fup/fdn ─► lockdet ─ upper/lower ─► pfd (blank) ─► reshaper ─► cp ─► vctrl (MIM)
           │    ▲ sel                                                    ▲ icp, weak │
           │    │                                                lbias ◄─┘ ◄─────────┤
           │  retime: bank A (band, sel, en[4:1]) on ref ↑; bank B (en[8:5]) on t4 ↑  │
           │    ▲ sw_req, band, sel, en                          wincmp ◄─────────────┘ hi/mid/lo
           └─ clkl ─► logic (SystemVerilog, clk_ref/4 = 50 MHz) ◄──────────────────────── hi/mid/lo
 bias (beta multiplier on res_high_po) ─► lbias, cp, wincmp
```

## Results

The clean-clone sign-off run of commit d196cf8 (`.ci/run` with an empty HOME, a swap file, eight
sign-off runs at a time on eight cores), read from its run folders
(`build/signoff/amrift/spec/BENCH/CORNER/`) and its report (`report.json`). Its last line read SIGNOFF
OPEN (exit 0) after 67.8 minutes of wall time and 392.7 CPU-minutes: the spec check passed 46 of 65
items and every item that failed was on the pending list; the planted faults: logic_swreq_same_tick and
logic_exits_unmasked fail logic_tests, line_no_b3 fails band_cover_order, and lockdet_no_force is pending
(its row, pullin_beyond_2t, fails without the fault too). The commit after it gives every pending row
that run's figures.

| row (limit) | tt | ss | ff |
|---|---|---|---|
| factors_lock: factors missed (0) | 0 | 0 | 0 |
| band_fast: fastest stage (<= 590 ps) | 456.9 | 572.4 | 375.9 |
| band_slow: slowest stage (>= 1060 ps) | 1283.3 | 1436.8 | 1101.5 |
| band_overlap (>= 10 %) | 12.24 | **-3.76** | 21.77 |
| tap_spacing: worst of 30 samples (<= 35 ps) | **148.8** | **181.0** (60 of 60 miss) | not asked |
| static_phase_error (<= 50 ps) | 10.7 | 21.5 | 14.6 |
| lock_typical, switch_lock: err15 from +0.3 / -0.3 (<= 2 %) | 1.04 / 1.52 | **2.48** / **stopped** (4.33) | 1.01 / 0.63 |
| switch_relock: err45 from +0.3 / -0.3 (<= 2 %) | 0.12 / 0.31 | 0.07 / (0.23) | 1.19 / 0.20 |
| switch_min_pulse from +0.3 / -0.3 (>= 40 %) | **22.13 / 16.02** | **33.35** / (26.85) | **34.73 / 21.97** |
| switch_false_lock (0) | 0 / 0 | 0 / (0) | 0 / 0 |
| loop start from +0.3 / -0.3 (code, delay) | 8, 1.3009 T / 12, 0.6956 T | 12, 1.3016 T / 15, **0.8511 T** | 5, 1.3047 T / 8, 0.7037 T |
| period_error: pp over 80 periods, 15 settle cycles, 10 ps step (<= 90 ps) | 2.18 | 5.22 | 1.14 |
| power at 800 MHz (<= 16 mW, tt) | 7.08 | | |
| duty_cycle (48 to 52 %, stretch, tt) | 50.15 | | |
| bandwidth, N = 8 / 7 / 6 / 5 (<= 20 MHz) | 9.70 / 9.21 / 10.01 / 10.59 | 5.00 / 5.50 / 6.07 / 6.11 | 17.71 / 17.93 / 18.21 / 12.65 |
| bandwidth_typical (9 to 11 MHz, tt) | 9.21 to 10.59 | | |
| band_search: failed stage counts (0) | 0 | 0 | 0 |
| relock_time (<= 200 ns) | 99.9 | 109.9 | 104.9 |
| random_jitter (<= 10 ps, stretch 7) | 6.51 | 5.01 | 6.54 |
| model_match (<= 20 %) | 8.60 | 6.42 | 9.51 |
| logic_tests: failed (0) | 0 of 24 | | |
| flow_setup, flow_hold, flow_violations | **not built** (issue "The logic's OpenROAD flow") | | |

Figures in parentheses come from the run that stopped with an error (the start = -0.3 run at ss, where no
code gives 0.7 T: code 15 at the rail reads 0.8511 T); sign-off counts every row of a stopped run as
unmeasured. The project's own rows: met are loop_start_high, the switch window and restart rows, the
lock detector's pockets, region order and lower edge, the line's floor (line_floor_passes, line_ends_pass
at the three corners), band_monotonic, band_cover_order, the band at -40 and 125 C at ss and ff and at ff
125 C 1.71 V (band_fast_temp, band_slow_temp, the _ff_hot_low rows, band_window_pass and
band_lock_in_window with their temperature rows, band_vmid_crossed and its _temp row), iu_slope_ends
(0.87 / 0.75 / 0.96), taps_pulse_kept (no sample of 60 loses the pulse) and lock_quiet (0.016 to 0.164 %
over period_error's window); missed are loop_overshoot and loop_start_low (ss), the pull-in rows (0.67 /
0.52 % from vctrl = 0, 5.82 / 1.33 % from 0.6 T, 30.83 % from 2.2 T at tt), the lock detector's checked
regions (one flop sample within its set-up at each corner), the extraction margin at ss (715.5 ps), the
systematic tap spacing (6.90 / 1.72 / 7.30 ps), the line's ends at ff 125 C, and the band's cover within
30 mV of vmid (52.7 to 171.3 mV; with this law a 4-bit band cannot give it: `signoff/pending`). Unmet
rows, with their reasons and attempts, are in `signoff/pending`.

## Datasheet

`doc/datasheet.md`: pins, operating conditions, the table of rows with the run that made each
figure, tuning curves (`doc/tuning.png`), phase noise by source (`doc/phase_noise.png`) and the
lock transient (`doc/lock_transient.png`).

## Commands

- `make lock`: the main job. The whole transistor loop at typical from both starts (row
  lock_typical, bench `loop`), and the plot of its lock transient, `doc/lock_transient.png`. It prints
  every row of the loop bench with its verdict and draws the plot whatever they are; it fails only when a
  simulation fails (no figures) or lock_typical is not met from both starts.
- `make test`: the test command. `signoff run signoff/amrift.toml`, then the list of open items
  (`signoff/pending`). It passes on SIGNOFF OPEN (everything that failed is on the pending list).
  `.ci/run` sets up, runs it, and prints the run's CPU-minutes and wall minutes.

Both set up what they use on a fresh machine (`tools/setup.sh`: Debian packages where missing, and a
venv `.venv` with the pip packages of `tools/requirements.txt`). Other targets: `make behav` (the
behavioural loop), `make switch-up` (design review DR-1: the whole loop switched 2.5 -> 1),
`make logic` (the logic's cocotb bench alone).

The project needs `signoff`, the sign-off command on this machine's PATH. It builds nothing; it
judges what the project built against the specification's locked limits
(`signoff/amrift.limits.toml`, an equal copy of the lock). Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

- `cells/`: one transistor block a file (hand-written SPICE subcircuits, with the reason for each
  size beside the device); `cells/amrift.spice` is the top assembly that the decks include.
  `doc/interfaces.md` holds the project's port conventions.
- `benches/`: plain ngspice decks, each a bench of the sign-off configuration: `loop.sp`,
  `pullin.sp`, `period.sp` (the whole loop; their shared control scripts in `benches/lib/`, the delay
  cell's leg table in `benches/lib/legs.inc`), `line.sp`, `band.sp` (the band's 48 window points held and followed, its cover about vmid and the
  line's ends at the corners, at -40 and 125 C and at ff 125 C 1.71 V), `taps.sp`, `spe.sp`, `restart.sp` (generated by `benches/gen/restart.py` from
  `benches/gen/restart.tpl.sp`), `switchwin.sp`. `benches/unit/` holds each block's own bench, run
  with `benches/unit.sh DECK CORNER RUNDIR`; `loop_behav.sp` is the behavioural loop, and
  `benches/behav/` the behavioural stand-ins (`benches/swap.py` runs the loop with any set of blocks
  on transistors).
- `rtl/`: the SystemVerilog logic `amrift_ctrl` (`doc/logic.md`); `tests/`: its cocotb bench in
  Icarus (bench `logic`).
- `model/`: the sampled z-domain loop model (`loop.py`), its block measurements (`blocks.py`,
  `decks/`), the cosimulation with the logic (`cosim/`), the jitter estimate (`jitter.py`), the
  command of benches `model` and `compare` (`bench.py`); `corner.py`, `tables.py` (the gm/ID and
  delay tables, `doc/tables.md`), `plot_lock.py`, `plot_tuning.py`.
- `faults/`: the planted faults, each a patch that sign-off applies to a copy of the project.
- `signoff/`: the configuration `amrift.toml`, the locked limits and the pending list.
- `doc/`: `datasheet.md`, `review.md` (each design-review finding, its test and status),
  `design_review.rst` (the second review's cases), `failures.md` (each design failure, cause and
  fix), `interfaces.md`, `logic.md`, `tables.md`. The PNGs are generated: `tuning.png` by
  `model/plot_tuning.py` and `phase_noise.png` by `model/jitter.py` (both from the model bench at tt),
  `lock_transient.png` by `model/plot_lock.py` (`make lock`).

## Bench times

CPU time of one run on one core, as each bench prints it (run_cpu_s, line_cpu_s, band_cpu_s, taps_cpu_s,
benches/lib/cputime.sh; model and compare print cpu_min) in the clean-clone sign-off run of commit d196cf8 (eight runs at a time on eight
cores, nothing else on the machine), against the architecture's budget; benches that print no time carry
the figures of earlier runs, named:

| bench | runs in CI | CPU a run | budget |
|---|---|---|---|
| loop | 3 corners x 2 starts | 680 to 686 s tt, 603 to 606 s ss, 1089 to 1136 s ff, of which the search on the line alone 85 to 152 s | 10 CPU-min a run at tt (RL-6; pending rl6-bench-time) |
| pullin | 5 at tt, and the fault's run | 256 to 317 s | 8 min |
| period | 3 corners | 890 s tt, 874 s ss, 1125 s ff (15 settle cycles and 80 periods at a 10 ps step) | 8 min |
| band | 3 corners, 4 temperature ends, ff at 125 C and 1.71 V, and the fault's 3 | 624 to 918 s (720 s tt) | none set |
| line | 3 corners | 246 s tt, 250 s ss, 423 s ff | 10 min |
| taps | 30 samples at tt and 30 at ss | 23 to 45 s a sample | 90 s a sample |
| switchwin | 3 corners | 444 / 460 / 533 s (tt / ss / ff, build/cost-sw/sw_new_*, an earlier session) | none set |
| restart | 3 corners | 409 s tt, 425 s ff (build/cost-sw/rs_new_*, an earlier session) | 7 min |
| spe | 3 corners | 343 s tt (build/cost-sw/spe_base_tt, an earlier session) | 5 min |
| model | 3 corners | 3.2 min tt, 3.2 ss, 3.7 ff | 10 min |
| compare | 3 corners | 7.6 min tt, 7.3 ss, 13.6 ff | 18 min |
| logic | once | about 22 s | none set |

Memory: a whole-loop run (loop, pullin, period) holds ~3.1 GB and compare's deck ~2.1 GB, the kit's
transistors being subcircuits whose 48 binned model cards are copied for every instance (~1 MB a
device); while it simulates, a whole-loop run touches ~0.7 GB of that. `.ci/run` therefore adds a 16 GB
swap file where it can (root, none on yet), and the test command runs as many sign-off runs at a time as
there are cores and memory with swap holds at 3.6 GB a run (`tools/jobs.sh`: 8 on this machine with the
swap file, 6 without). Sixteen runs at a time (a sign-off run and block runs beside it) ran this 23 GB
machine and its swap out of memory: run one sign-off run at a time.

CI: the clean-clone run of commit d196cf8 took 67.8 minutes of wall time and 392.7 CPU-minutes on
eight cores, as `.ci/run` printed it (the spec check 46.8 min, the planted faults 20.8 min), and ended
SIGNOFF OPEN; its CPU time is far over the ~220 CPU-min that a 2-core machine's 120 minutes
hold (pending rl6-bench-time).
