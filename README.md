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

The clean-clone sign-off run of commit 3cb28c1 (`.ci/run` with an empty HOME, all eight cores),
read from its run folders (`build/signoff/amrift/spec/BENCH/CORNER/`) and its table
(`spec/table.md`). Its spec check ended in ERROR after 4,424 s: every failed item is on the
pending list except loop_start_high at ss +0.3, which had no value because that run was killed for
memory (below); three of the four planted faults were caught, and lockdet_no_force is pending (its clean row
fails too). The run's last line: SIGNOFF FAIL (not signed off), after 97 min 45 s.

| row (limit) | tt | ss | ff |
|---|---|---|---|
| factors_lock: factors missed (0) | **1** | 0 | **1** |
| band_fast: fastest stage (<= 590 ps) | 380.2 | 468.1 | 323.4 |
| band_slow: slowest stage (>= 1060 ps) | 1312.0 | 1276.5 | 1245.7 |
| band_overlap (>= 10 %) | 88.2 | 85.3 | 89.4 |
| tap_spacing: worst of 30 samples (<= 35 ps) | **127.7** | **148.1** | not asked |
| static_phase_error (<= 50 ps) | 16.7 | 22.9 | 12.4 |
| lock_typical, switch_lock: err15 from +0.3 / -0.3 (<= 2 %) | 0.30 / **start out of reach** | killed (memory) / **start out of reach** | not finished / killed (memory) |
| switch_relock: err45 from +0.3 / -0.3 (<= 2 %) | 0.45 / (0.11) | killed / (0.006) | |
| switch_min_pulse from +0.3 / -0.3 (>= 40 %) | 44.9 / (46.0) | killed / (45.6) | |
| switch_false_lock (0) | 0 / (0) | killed / (0) | |
| period_error: pp over 80 periods (<= 90 ps) | 74.2 | 9.5 | 54.8 |
| power at 800 MHz (<= 16 mW, tt) | 6.19 | | |
| duty_cycle (48 to 52 %, stretch, tt) | 49.73 | | |
| bandwidth, N = 8 / 7 / 6 / 5 (<= 20 MHz) | 8.95 / 9.01 / 9.17 / 9.28 | 5.72 / 6.09 / 6.49 / 6.81 | 15.08 / 16.37 / 16.98 / 16.98 |
| bandwidth_typical (9 to 11 MHz, tt) | **8.95** at N = 8 | | |
| band_search: failed stage counts (0) | **1** | **1** | **1** |
| relock_time (<= 200 ns) | 139.9 | 159.9 | **not settled** |
| random_jitter (<= 10 ps, stretch 7) | 6.83 | 6.16 | 6.57 |
| model_match (<= 20 %) | 3.17 | 5.61 | 6.64 |
| logic_tests: failed (0) | 0 of 24 | | |

Figures in parentheses come from a run that stopped with an error (the start = -0.3 runs at tt and ss:
no vctrl gives 0.7 T with the band search's code, pending row lock_typical); "killed (memory)": the
kernel's out-of-memory killer ended the run (eight whole-loop runs at ~3.1 GB each on 23 GB; the test
command now runs six at a time). Unmet rows, with their reasons and the attempts so far, are in
`signoff/pending`. The project's own rows (switch window, restart, loop start and overshoot, line,
pull-in) are in the run's table.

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

CPU time of one run on one core, from the runs named (`signoff sim ... -j 1` while issue 6 was
built; the machine's 8 cores were shared by up to 11 runs, so these are upper bounds), against the
architecture's budget:

| bench | runs in CI | CPU a run | budget |
|---|---|---|---|
| loop | 3 corners x 2 starts | 1457 to 1531 s tt, 1275 to 1558 s ss, 2142 s ff (build/loopbench/s3, s3f) | 15 min a run at tt (RL-6; pending) |
| pullin | 4 at tt, and the fault's run | 627 to 662 s; 855 s for the faulted copy | 8 min |
| period | 3 corners | 738 to 774 s tt | 8 min |
| switchwin | 3 corners | 814 / 786 / 848 s (tt / ss / ff) | none set |
| restart | 3 corners | 468 / 503 / 574 s (build/restart/f-*) | 7 min |
| line | 3 corners, and the fault's 3 | 583 / 575 / 849 s (build/linebench/l4-tt, final-line-ss, final-line-ff) | 10 min |
| taps | 30 samples at tt and 30 at ss | 99 s a sample at tt (2981 s for 30, build/linebench/final-taps-tt) | 90 s a sample |
| spe | 3 corners | 267 / 271 / 388 s (build/spe/final_*) | 5 min |
| model | 3 corners | 9.4 / 9.5 / 18.6 min, jitter 5.1 to 6.8 of it (build/model/F_*) | 10 min |
| compare | 3 corners | 16.0 / 13.2 / 26.7 min (build/model/F_cmp_*) | 18 min |
| logic | once | about 22 s | none set |

CI: the clean-clone sign-off run of commit 3cb28c1, eight runs at a time, spent 74 minutes on its spec
check and then checked the faults (97 min 45 s in all, 576 CPU-min; its whole-loop runs ran the machine out of memory; the test command now runs six at a time, which is
expected to take about 100 to 110 minutes, over the 75 asked: pending rl6-bench-time).
