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

The whole transistor loop (bench `loop`), run by hand with `benches/unit.sh benches/loop.sp CORNER
DIR start=S` on a clean clone of commit 144a297 (the deck that signoff runs; the sign-off run itself
did not finish within this issue, so signoff's table, spec/table.md, is not reproduced here yet):

| row (limit) | tt, start -0.3 | tt, start +0.3 | ss, start +0.3 | ff |
|---|---|---|---|---|
| lock_typical, switch_lock: err15 (<= 2 %) | 0.62 % | 0.33 % | 0.38 % | not run to the end |
| switch_relock: err45 (<= 2 %) | 0.07 % | 0.34 % | 0.16 % | not run to the end |
| switch_min_pulse (>= 40 %) | 48.4 % | 48.3 % | **39.76 %** (pending) | not run to the end |
| switch_false_lock (0) | 0 | 0 | 0 | not run to the end |

The starts were 0.699 T, 1.290 T and 1.293 T (commit 144a297's start search ended within 1.04 % of its target;
the committed deck adds an interpolated last trial). From a 1.3 T start the error falls from 28.9 %
to 0.4 % in five cycles at tt (a mean large-error gain of about 0.6 a cycle) and from 28.8 % to
1.3 % in seven at ss (about 0.4 a cycle; design review DR-5 asks 0.19). The lock transient at tt:
`doc/lock_transient.png`.

Switch window (bench `switchwin`, the project's own rows; by hand at tt, ss, ff): shortest
half-period after a 4 -> 2.5 switch 49.90 / 49.91 / 49.92 % of the new period, shortest toggle-flop
pulse 166 / 223 / 117 ps; 4 -> 3.5: 49.86 / 49.87 / 49.90 %, 166 / 223 / 118 ps; no missing or extra
edge. Every other row of the specification is open: `signoff/pending` says why.

## Commands

- `make lock`: the main job. The whole transistor loop at typical from both starts (row
  lock_typical, bench `loop`), and the plot of its lock transient, `doc/lock_transient.png`.
- `make test`: the test command. `signoff run signoff/amrift.toml`, then the list of open items
  (`signoff/pending`). It passes on SIGNOFF OPEN (everything that failed is on the pending list).

Both set up what they use on a fresh machine (`tools/setup.sh`: Debian packages where missing, and a
venv `.venv` with the pip packages of `tools/requirements.txt`). Other targets: `make behav` (the
behavioural loop), `make switch-up` (design review DR-1: the whole loop switched 2.5 -> 1).

The project needs `signoff`, the sign-off command on this machine's PATH. It builds nothing; it
judges what the project built against the specification's locked limits
(`signoff/amrift.limits.toml`, an equal copy of the lock). Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

- `cells/`: one transistor block a file (hand-written SPICE subcircuits, with the reason for each
  size beside the device); `cells/amrift.spice` is the top assembly that the decks include.
  `doc/interfaces.md` holds the project's port conventions.
- `benches/`: plain ngspice decks. `loop.sp` and `switchwin.sp` are benches of the sign-off
  configuration; `benches/unit/` holds each block's own bench, run by hand with
  `benches/unit.sh DECK CORNER RUNDIR`; `loop_behav.sp` is the behavioural loop, and
  `benches/behav/` the behavioural stand-ins that closed the loop before the transistor blocks
  existed (`benches/swap.py` runs the loop with any set of blocks on transistors).
- `model/`: `corner.py` (a corner's model header for hand runs), `tables.py` (the gm/ID and delay
  tables, `doc/tables.md`, from `benches/gmid.sp` and `benches/delay.sp`), `plot_lock.py`.
- `signoff/`: the configuration `amrift.toml`, the locked limits and the pending list.
- `doc/`: `review.md` (each design-review finding, its test and status), `design_review.rst` (the
  second review's cases), `failures.md` (each design failure, cause and fix), `tables.md`.

## Bench times

Measured in this issue's runs (one ngspice thread a run; the machine's 8 cores were shared with
other runs, so these are upper bounds):

| bench | runs | time a run | budget (architecture) |
|---|---|---|---|
| loop | 3 corners x 2 starts | 34 to 35 min at tt, 32 min at ss (by hand, five runs at once on 8 shared cores); ff over 40 min | 75 CPU-min in all (15 min a run at tt is the target) |
| switchwin (the project's own) | 3 corners | 6 to 7.5 min (tt 6m07, ss 6m22, ff 7m30; by hand with benches/unit.sh) | none set |

The loop bench misses its 15-minute mark: the whole loop is about 2,200 transistors (the retime's
16 flops alone are 780), each of its band-search and start trials solves the operating point again,
and the default solver here was SPARSE (KLU, now set, is three times faster; ngspice's bypass is not
used, since it left the loop's operating point wrong). CI runs the six loop runs in parallel.
