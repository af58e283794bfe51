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

The clean-clone sign-off run of commit 919350a (`.ci/run` with an empty HOME, a swap file, eight
sign-off runs at a time on eight cores), read from its run folders
(`build/signoff/amrift/spec/BENCH/CORNER/`) and its table (`spec/table.md`). Its spec check passed 27 of
45 items after 3,143 s; three of the four planted faults were caught (logic_swreq_same_tick and logic_exits_unmasked fail logic_tests; line_no_b3 fails band_overlap at ss, -5.9 %); lockdet_no_force is pending: its faulted copy settles at 2 T (98.93 %), but the clean row fails too (pullin_beyond_2t, 3.11 %). The run's last line: SIGNOFF FAIL (not signed off), after 73 min 47 s (434 CPU-min), because period_error at ff (99.31 ps) was not yet on the pending list.
Since that run only the docs and `signoff/pending` changed: the pending list is now true to it (every
item that failed is listed, and every listed item failed), so a run with the same figures ends SIGNOFF
OPEN (checked against the run's report.json; not rerun).

| row (limit) | tt | ss | ff |
|---|---|---|---|
| factors_lock: factors missed (0) | **1** | 0 | **2** |
| band_fast: fastest stage (<= 590 ps) | 380.2 | 468.1 | 322.6 |
| band_slow: slowest stage (>= 1060 ps) | 1312.0 | 1276.5 | 1245.7 |
| band_overlap (>= 10 %) | 88.2 | 85.3 | 89.9 |
| tap_spacing: worst of 30 samples (<= 35 ps) | **127.0** (29 of 30 miss) | **148.5** (30 of 30) | not asked |
| static_phase_error (<= 50 ps) | 9.3 | 16.9 | 6.36 |
| lock_typical, switch_lock: err15 from +0.3 / -0.3 (<= 2 %) | 0.26 / 0.51 | 0.81 / **stopped** (4.02) | 0.51 / 1.66 |
| switch_relock: err45 from +0.3 / -0.3 (<= 2 %) | 0.32 / 0.03 | 0.20 / (0.33) | 0.23 / 0.55 |
| switch_min_pulse from +0.3 / -0.3 (>= 40 %) | 44.17 / 40.01 | **39.46** / (29.52) | 43.86 / 43.60 |
| switch_false_lock (0) | 0 / 0 | 0 / (0) | 0 / 0 |
| loop start (code, delay) from +0.3 / -0.3 | 6, 1.2985 T / 7, 0.6995 T | 8, 1.2954 T / 15, **0.7145 T** | 4, 1.2957 T / 4, 0.7045 T |
| period_error: pp over 80 periods (<= 90 ps) | 58.66 | 9.64 | **99.31** |
| power at 800 MHz (<= 16 mW, tt) | 6.24 | | |
| duty_cycle (48 to 52 %, stretch, tt) | 49.83 | | |
| bandwidth, N = 8 / 7 / 6 / 5 (<= 20 MHz) | 9.76 / 9.83 / 10.02 / 10.15 | 6.11 / 6.53 / 6.96 / 7.32 | 16.25 / 17.62 / 18.32 / 18.32 |
| bandwidth_typical (9 to 11 MHz, tt) | 9.76 to 10.15 | | |
| band_search: failed stage counts (0) | **1** | **1** | **1** |
| relock_time (<= 200 ns) | 129.9 | 149.9 | 124.9 |
| random_jitter (<= 10 ps, stretch 7) | 6.82 | 6.12 | 6.57 |
| model_match (<= 20 %) | 2.57 | 6.30 | 11.67 |
| logic_tests: failed (0) | 0 of 24 | | |
| flow_setup, flow_hold, flow_violations | **not built** (issue "The logic's OpenROAD flow") | | |

lock_typical (the typical corner, both starts) is met on the true delay. Figures in parentheses come
from the run that stopped with an error: the start = -0.3 run at ss, where no code gives 0.7 T (code
15 at the rail reads 0.7145 T); sign-off counts every row of a stopped run as unmeasured. A start that
the band search's code cannot reach is now sought on the code that reaches it (tt: code 7, ff: the band
code 4 reaches it). The project's own rows: loop_overshoot misses at tt from -0.3 (29.1 %: the lock
detector's lower force, now on the full pump, swings the line to 1.29 T before the PFD takes over);
the pull-in rows miss from vctrl = 0 at N = 8 (59.6 %) and from 2.2 T (3.11 %), because the top
assembly's new hold of the pump's weak input came up set at the operating point in those runs
(`signoff/pending`, pullin_lock; the fix is kept in `doc/attempts/weak-hold-reset.patch`); the other
three pull-in runs meet (0.15, 0.51, 1.20 %); the switch window, restart and line rows are met except
the lock detector's region order at ss, the line's floor at tt and ss and the systematic tap spacing.
Unmet rows, with their reasons and the attempts so far, are in `signoff/pending`.

## Datasheet

`doc/datasheet.md`: pins, operating conditions, the table of rows with the run that made each
figure, tuning curves (`doc/tuning.png`), phase noise by source (`doc/phase_noise.png`) and the
lock transient (`doc/lock_transient.png`).

## Commands

- `make lock`: the main job. The whole transistor loop at typical from both starts (row
  lock_typical, bench `loop`), and the plot of its lock transient, `doc/lock_transient.png`.
- `make test`: the test command. `signoff run signoff/amrift.toml`, then the list of open items
  (`signoff/pending`). It passes on SIGNOFF OPEN (everything that failed is on the pending list).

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
  `pullin.sp`, `period.sp` (the whole loop; their shared control scripts in `benches/lib/`),
  `line.sp`, `taps.sp`, `spe.sp`, `restart.sp` (generated by `benches/gen/restart.py` from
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

CPU time of one run on one core (`/usr/bin/time -v signoff sim ... -j 1`, runs named; the machine's 8
cores were shared by up to 11 runs, so these are upper bounds within about 15 %), against the
architecture's budget:

| bench | runs in CI | CPU a run | budget |
|---|---|---|---|
| loop | 3 corners x 2 starts | 1078 to 1103 s tt, 1028 to 1034 s ss, 1516 to 1637 s ff (the clean-clone run of commit 919350a, eight runs at a time), of which the search on the line alone 140 to 218 s (13 to 21 edges) | 15 min a run at tt (RL-6; pending) |
| pullin | 5 at tt, and the fault's run | 586 s (N = 8, long = 0, build/cost-loop/after-pullin-n8l0; 691 s before) | 8 min |
| period | 3 corners | 716 s tt, 1213 s ff (build/cost-loop/before-period-*), 779 s ss | 8 min |
| switchwin | 3 corners | 444 / 460 / 533 s (tt / ss / ff, build/cost-sw/sw_new_*; 970 and 1066 s at tt and ff at the old 10 ps step) | none set |
| restart | 3 corners | 409 s tt, 425 s ff (build/cost-sw/rs_new_*) | 7 min |
| line | 3 corners, and the fault's 3 | 618 s tt, 624 s ss (build/cost-line/new_line_tt, exp/ls_ss; 679 and 675 s before) | 10 min |
| taps | 30 samples at tt and 30 at ss | 84 to 88 s a sample at tt, 81 to 86 at ss (build/cost-line/final_taps_tt, v2_taps_ss; 99 s before) | 90 s a sample |
| spe | 3 corners | 343 s tt (build/cost-sw/spe_base_tt) | 5 min |
| model | 3 corners | 8.7 to 9.8 min tt, 10.4 ff (build/cost-model/after*_model_*; 10.8 and 12.6 before) | 10 min |
| compare | 3 corners | 14.2 min tt, 25.0 ff (build/cost-model/after_compare_*), of which the whole-loop deck 11.7 and 21.2 | 18 min |
| logic | once | about 22 s | none set |

Memory: a whole-loop run (loop, pullin, period) holds ~3.1 GB and compare's deck ~2.1 GB, the kit's
transistors being subcircuits whose 48 binned model cards are copied for every instance (~1 MB a
device); while it simulates, a whole-loop run touches ~0.7 GB of that (the kernel's referenced pages
over 30 s, build/lead). `.ci/run` therefore adds a 16 GB swap file where it can (root, none on yet),
and the test command runs as many sign-off runs at a time as there are cores and memory with swap
holds at 3.6 GB a run (`tools/jobs.sh`: 8 on this machine with the swap file, 6 without).

CI: the clean-clone run of commit 919350a took 73 min 47 s on eight cores (434 CPU-min of user time; nothing else ran on
the machine but two of this session's pull-in runs in its last four minutes): the spec check 52.4 min, then the planted faults 20.1 min. The whole-loop runs took 17 to
18 CPU-min at tt and ss and 25 to 27 at ff (run_cpu_s, 1028 to 1637 s), against RL-6's 15 (pending
rl6-bench-time). The run of commit 37b3ffd took 111 min 42 s, with another part's runs sharing the
cores for about an hour.