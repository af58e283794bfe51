# Amrift logic: amrift_ctrl

The SystemVerilog control logic of Amrift (Amrift architecture, Logic and Switch sequence), in
`rtl/`, one module a file, top `amrift_ctrl`. Its bench is `tests/` (cocotb in Icarus, bench
`logic`). This page gives the ports, codes and timing that the loop model and the datasheet use.

## Clock and reset

- `clk_ref` is the receiver's `clkl`, 200 MHz (T = 5 ns). The logic runs on `clk_tick` = clk_ref / 4
  (a 2-bit counter's msb; 50 MHz). One **tick** is 20 ns, four reference periods. Every rising edge
  of clk_tick comes with a rising edge of clk_ref, so the outputs change just after a reference
  rising edge and stay steady over the next reference fall and rise, the instants where the retime
  samples them.
- `rst_n` is asynchronous and active low. Its fall resets every flop at once (no clock needed), so
  the outputs take their reset values at once, also in the middle of a switch. Its rise is
  synchronised by two clk_ref flops; the first clk_tick edge comes four reference edges after it.

## Ports

| port | dir | meaning |
|---|---|---|
| clk_ref | in | 200 MHz reference (clkl) |
| rst_n | in | asynchronous reset, active low |
| factor[2:0] | in | factor code: factor = 0.5 × (code + 1), code 0 to 7 (0.5, 1, …, 4); an asynchronous bus held by the writer |
| factor_req | in | asynchronous toggle: each edge (rise or fall) is one write of `factor` |
| win_hi, win_mid, win_lo | in | window comparator (asynchronous), a thermometer: lo high above 0.39·VDD, mid above 0.50·VDD, hi above 0.61·VDD |
| band[3:0] | out | band code to the retime (d0..d3); higher is faster |
| sel[3:0] | out | one-hot stage count: **sel[0] = s5, sel[1] = s6, sel[2] = s7, sel[3] = s8** (retime d4..d7) |
| en[7:0] | out | tap enables, **en[k−1] = e_k** (retime d8..d15) |
| sw_req | out | switch request to the retime (req): high for one tick, requests at least 4 ticks apart |
| retime_rn | out | retime reset (rn), low from reset until the bias has settled |
| vctrl_rst | out | the pump's rst: vctrl precharged to vmid; high from reset to the end of the precharge |
| bias_pd | out | bias power-down; high in reset, low from the first tick |
| locked | out | the loop is locked: 8 in-window ticks in a row after the last switch that moved band or sel |
| lol | out | loss of lock: high from a failed hop (or no code left to hop to) until locked rises again |
| search_fail | out | the last band search of some stage count found no code (OR over N; each N's bit is set and cleared by its own search) |
| busy | out | start-up or search running, a switch in progress (set-up to 4 ticks after it), a write waiting, a hop waiting, or the enables held low; a write still in the synchroniser is not seen yet, so busy may rise up to 3 ticks after a write |

Reset values (rst_n low): band = 8, sel = s8 (4'b1000), en = 0, sw_req = 0, retime_rn = 0,
vctrl_rst = 1, bias_pd = 1, locked = 0, lol = 0, search_fail = 0, busy = 1. band, sel and en equal
the retime's own reset values (rn low: sel = 8, en = 0, band = 8), so nothing moves when retime_rn
rises (design review DR-12).

## Codes

Factor code to stage count and enabled taps (Amrift architecture, "Factor patterns"):

| code | factor | N | sel | en[7:0] (e8 … e1) | taps |
|---|---|---|---|---|---|
| 0 | 0.5 | 8 | 1000 | 1000_0000 | 8 |
| 1 | 1.0 | 8 | 1000 | 1000_1000 | 4, 8 |
| 2 | 1.5 | 6 | 0010 | 0010_1010 | 2, 4, 6 |
| 3 | 2.0 | 8 | 1000 | 1010_1010 | 2, 4, 6, 8 |
| 4 | 2.5 | 5 | 0001 | 0001_1111 | 1 to 5 |
| 5 | 3.0 | 6 | 0010 | 0011_1111 | 1 to 6 |
| 6 | 3.5 | 7 | 0100 | 0111_1111 | 1 to 7 |
| 7 | 4.0 | 8 | 1000 | 1111_1111 | 1 to 8 |

Window thermometer (hi, mid, lo) after its two-flop synchroniser:

| hi mid lo | reading | lock count | while locked | hop direction |
|---|---|---|---|---|
| 000 | below the window | clears | exit | slower code (−1): the lock point rises |
| 001 | inside, below vmid | counts | stays locked | (−1 if a time-out hops) |
| 011 | inside, above vmid | counts | stays locked | (+1 if a time-out hops) |
| 111 | above the window | clears | exit | faster code (+1): the lock point falls |
| 010, 100, 101, 110 | not a thermometer code | clears | exit | as mid says: mid high +1, low −1 |

A higher vctrl means more line current and a shorter delay, and a higher band code is faster, so a
lock point above the window needs a faster code (+1) and one below it a slower code (−1). Every hop
goes the way the synchronised mid says. The four codes a thermometer cannot give are never read as
inside: they block a lock, and while locked they are an exit.

## Factor writes

A write puts the new code on `factor` and then toggles `factor_req`; the bus holds its value until
the next write. Writes are at least one tick (20 ns) apart: two toggles between the same pair of
tick edges cancel in the synchroniser and that write is not seen. factor_req passes a two-flop
synchroniser; the bus is sampled into a register on every tick, so by the tick the synchronised
toggle is seen the sample has been steady for a tick and its decode gives a one-hot sel even when
writes come every tick. A write is served at once if the switch engine is free (decode straight
off the synchroniser, DR-14); otherwise it waits, and the bus is read when it is served, so the last
write wins (DR-11). At start-up the bus is read once the band search is over (no write is needed).

## Switch sequence in ticks

Edges E1, E2, … are clk_tick rising edges (each a clk_ref rising edge).

| instant | what happens |
|---|---|
| t_w | the writer toggles factor_req (the bus already holds the new code) |
| E1 | first tick edge after t_w: the synchroniser's first flop takes the toggle |
| E2 | second flop: the write is seen (`ev`) during the tick E2 to E3; the bus sample of E2 is decoded |
| E3 | set-up: band (the new N's stored code), sel and en are loaded |
| E4 | sw_req rises |
| E4 + T/2 | the retime's EN flop samples req on the reference fall |
| E4 + T = t0 | bank A captures band, sel, en[4:1] (Amrift architecture, Switch sequence, step 2) |
| t0 + 0.5 to 1.3 T | bank B loads en[8:5] (and e1 when N fell) on the t4 rise of the line edge launched at t0 |
| E5 | sw_req falls |
| E7 | earliest next set-up (band, sel, en change no earlier: held 2 ticks after sw_req falls) |
| E8 | earliest next sw_req (4 ticks after E4) |

Latency from the write to sw_req: 3 ticks + (E1 − t_w), 60 to 80 ns; to the applying reference edge
t0: 65 to 85 ns (DR-14 budgets 85 ns). Measured by the bench (test all_56_changes, writes at random
instants inside a tick, bench `logic` through `signoff sim signoff/amrift.toml logic`, run folder
build/logic/signoff_sim): write to sw_req 60.3 to 79.8 ns, write to the applying reference edge 65.3
to 84.8 ns over the 56 changes. The clock-to-output of the tick flops in silicon does not add to it
as long as it stays under T/2 (the retime's EN flop samples req on the reference fall after E4);
that is the output constraint for the logic's flow: band, sel, en and sw_req valid within 2 ns of
the clk_ref rising edge that is a tick edge.

Timing the retime needs from the logic: band, sel, en steady over the capturing reference rise
(set one tick before it), en[0] and en[7:4] steady to bank B's load, at most 1.3 T after it (held to E7, 11 T after it), and sw_req
steady around the reference fall and rise that sample it (it changes only just after a reference
rise).

The switch that changes only en (the enables after a first lock, or a factor change that keeps N)
goes through the same sequence; it leaves the lock monitor as it was.

## Start-up

From the rise of rst_n (tick edges counted from the first):

1. Tick 1: bias_pd falls. Bias settling: 32 ticks (640 ns; the bias's output filter has its pole
   near 5 MHz, 32 ns).
2. Tick 32: retime_rn rises (band 8, sel 8, en 0, the retime's reset values). Precharge: vctrl_rst
   stays high 8 more ticks (160 ns).
3. Tick 40: vctrl_rst falls. Band search for N = 8, 7, 6, 5 (below), enables low.
4. Search over: the factor on the bus is applied with en = 0 (a switch), and the lock monitor waits
   for lock.
5. locked rises: a second switch sets en to the factor's pattern; busy falls when it is through.

The enables stay 0 until locked first rises (and again after lol until the next lock).

Measured (test startup_order, case typical): bias_pd falls at tick edge 1, retime_rn rises at 32,
vctrl_rst falls at 40, the first search request is at 42, and locked rises at 788 (15.8 µs; the
four searches step from code 15 to the crossings at codes 9, 7, 5 and 2).

## Band search (second design review, case 1)

For one N: step codes 15, 14, … 0. A step is a set-up tick (band = code, sel = N, en = 0), its
request, and 16 ticks of closed-loop settling counted from the request (64 reference cycles; at the
loop's 10 MHz bandwidth the time constant is about 3.2 reference cycles, and at the lock detector's
weak force the line moves about 6 % of T a cycle, so a 12 % band step and its pull-in are done in
well under half of it); then the synchronised window is read, and the next step's set-up comes on
the next tick (a step every 18 ticks, 360 ns).

- mid low and code > 0: the next slower code.
- mid high at code c < 15: vctrl crossed vmid, so c's lock point lies above vmid and c + 1's below.
  Stored: **c + 1**, the faster code, whose lock point lies just below vmid, unless the step at
  c + 1 ended below the window (000) and this one inside it (011): then c. The line's gain
  K_dl = (T − N·t_b)·G / I_u (Amrift architecture, Loop equations) is larger at low vctrl, where
  I_u is smaller, so the window's lower half spans more delay than its upper
  half, and a lock point just below vmid leaves about equal delay room both ways; the faster code
  also keeps the line away from 2·T. The thermometer gives only the side of vmid, so which of the
  two lies nearer vmid is not known; the stored one is within one band step of vmid.
- mid high at the first step (code 15): stored 15; search_fail for this N if the step ended above
  the window (111: even the fastest code locks above the window).
- mid low at code 0: stored 0, search_fail for this N (no code crosses vmid).

The search starts at the fastest code, so the line's delay starts short and grows a band step at a
time: it never nears 2·T (second design review, case 1). A whole search of one N takes up to
16 × 18 ticks (5.8 µs); a cold start with the crossing near code 8 takes about 4 × 8 × 18 ticks.
A factor write during a search waits until the search is over.

## Lock monitor (DR-4; second design review, case 2)

- Every switch that moves band or sel (a factor change to another N or code, a hop, the first
  switch after a search) restarts the monitor on its request tick E4: locked falls, and from E5 on
  the in-window ticks in a row are counted. **8 in a row raise locked** (earliest at E12, 160 ns
  after the request). Until then window exits are masked: an out-of-window tick only restarts the
  count.
- **Time-out: 32 ticks after the request** (E36), if locked has not risen: after a factor switch,
  that N's stored code hops one step toward the centre (the way mid says), applied as a switch
  (band only; sel and en unchanged, so no force); after a hop, lol rises and that N is searched
  again with the enables low.
- **While locked, a window exit** (any code but 001 and 011) drops locked at once and hops that N's
  code one step toward the centre, applied like a switch (sel unchanged, so no force); the other
  three stored codes move one step the same way (held at 0 and 15). A time-out after this hop
  raises lol and searches that N again.
- A hop with no code left (15 and the window above, 0 and below) raises lol and searches again at
  once.
- After such a search: the factor on the bus is applied with the enables low; locked then sets the
  enables, and lol falls when locked rises.
- A factor write while a time-out or an exit waits for the engine: the hop goes first.

## Bad input, each with its defined answer and test

| input | answer | test |
|---|---|---|
| window codes 010, 100, 101, 110 | never inside: no lock count; while locked an exit, hop as mid says | window_codes_all_8 (all 8 codes, locked and after a switch) |
| hi and lo high together (101 without mid; 111 is above) | as above | window_codes_all_8 |
| a window that never crosses vmid in a search | code 0 stored, search_fail; the next N's search goes on; at lock time the time-out, hop and lol follow | search_fail_ends, search_window_never_crosses, search_window_stuck_below |
| factor writes every tick | requests at least 4 ticks apart, each served with the bus as it is then; the last write is the one in place at the end | writes_every_tick, writes_random_times, write_during_search |
| rst_n low in the middle of a switch | every output at its reset value at once; retime_rn low resets the retime; a clean start-up follows | reset_in_switch_setup, _request, _capture |

## The bench (tests/, bench `logic`)

`tests/run.py` runs Verilator's lint (`--lint-only -Wall`, clean), Yosys (read_slang, synth, no
latch, `check -assert`) and the cocotb tests of tests/test_ctrl.py in Icarus against the loop,
retime and window models of tests/amrift_env.py, with inputs from tests/cases/ (lock points per N:
typical, wide band steps, the band's ends, a slow loop). Every test also runs the monitors: sel
one-hot; band, sel and en set at least a tick before sw_req rises and held until a tick after it
falls; sw_req one tick high, requests at least 4 ticks apart, never while retime_rn is low; the
applied sel changing at most once per reference period. It prints `failed = N` and `tests = M`.

| test | checks |
|---|---|
| reset_values | DR-12 reset values in reset and at once when rst_n falls |
| startup_order | bias_pd, retime_rn (band/sel/en at the retime's reset values), precharge end, search, lock, enables, in that order and at ticks 1, 32, 40; enables 0 until locked |
| band_search_typical, _wide_steps, _slow_loop, search_fail_ends | each N from code 15 one code a step, 18 ticks a step; stored code and fail bit per N as the rule above; search_fail the OR |
| search_window_never_crosses, search_window_stuck_below | a window stuck at 001 or 000 through the searches |
| all_56_changes | every ordered change from lock: band, sel, en out of the logic and as the retime applied them; locked falls on the request and rises 8 ticks later when N changes, stays when it does not; latency ≤ 85 ns to the applying edge |
| writes_every_tick, writes_random_times, write_during_search | DR-11: writes every tick at three phases, at random instants 20 to 300 ns apart (seeds 1 to 3), during the search: last wins, no other factor invented |
| exits_masked_until_locked | 20 ticks above the window after a switch: no hop, lock after |
| timeout_hop, timeout_lol_research | second review case 2: hop 33 ticks after the switch's request (band only, others unchanged); a second time-out: lol 65 ticks after it, enables low, that N searched again from 15, enables back and lol down at lock |
| locked_hop, locked_hop_fails, codes_run_out | the hop while locked both ways, others shifted alike; its failure (lol 32 ticks after the hop); no code left (lol at once) |
| window_codes_all_8 | the 8 window codes, locked and after a switch |
| reset_in_switch_setup, _request, _capture | rst_n low in the set-up tick, with sw_req high, and between the sampling fall and the capturing rise |

Planted faults (faults/, each a patch whose first lines say it is a deliberate test bug):
logic_swreq_same_tick.patch (sw_req with the set-up) and logic_exits_unmasked.patch (exits not
masked while waiting for lock).

## Parameters

amrift_seq: BIAS_TICKS 32, PRE_TICKS 8, SETTLE_TICKS 16; amrift_lockmon: LOCK_TICKS 8,
TIMEOUT_TICKS 32. The product uses these values; the bench runs them as they are.

## Building it (for the model's cocotb driver)

Compile every `rtl/*.sv` (tests/run.py lists them in order, top last), top `amrift_ctrl`, with
timescale 1ns/1ps (Icarus: `-g2012`, which cocotb's runner passes). Drive clk_ref at 5 ns, hold
rst_n low a few reference periods, put the first factor on the bus before rst_n rises (it is read
when the search is over), and drive win_hi/mid/lo away from the reference rising edges (the bench
drives them on the reference fall). A write: set `factor`, then toggle `factor_req`, at least one
tick after the last write. The bench's loop model, retime model and monitors are in
tests/amrift_env.py.

Inside: the stored codes are `u_seq.codes` (16 bits, codes[4n+3:4n] for N = n + 5) and the per-N failure
bits `u_seq.fail_n` (bit n for N = n + 5); the monitor's state is `u_mon`. The ports above are
stable; these names may change.

## Size

Yosys (read_slang, synth, dfflibmap and abc on sky130_fd_sc_hd__tt_025C_1v80): 599 cells, 106 of
them flops (84 dfrtp, 22 dfstp), 5,679 µm² of cell area before placement (run by hand in
build/logic; the generic `synth` count that bench `logic` prints is 682).
