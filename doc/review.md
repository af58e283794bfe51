# Amrift review table

Each finding of the Amrift design review (the plan's review, findings DR-1 to DR-15) and of the
second review of the plan (cases 1 to 3; see "Second design review" in doc/design_review.rst), with
the test or run that covers it in this project and its status. "Pending" names the part of the work
that will do it; the same items stand in `signoff/pending`.

| finding | what it guards | test or run here | status |
|---|---|---|---|
| DR-1 stale edges when N rises | retime bank B on t4, blank holds the PFD | `make switch-up` (loop bench, 2.5 -> 1 at tt): shortest half-period and dn_late | open: the run (2.5 -> 1 at tt, commit 144a297) did not lock at N = 5 from its 1.29 T start (err15 369 %), so the switch it was to show never came from lock; pending (switch-up-dr1) |
| DR-2 short tap-1 half-period when N falls | en1 held low until the t4 capture | loop bench (switch_min_pulse, 3 corners); `benches/switchwin.sp` sweeps t_a 100 to 500 ps (rows switch_window_half, _35) | done for the window: switchwin by hand (benches/unit.sh, tt, ss, ff): shortest half-period 49.9 % of the new period at every t_a and corner; with the pre-fix enables (nofix=1) it reproduces 36.6 % at t_a = 450 ps (tt). Loop bench (by hand, commit 144a297): 48.4 and 48.3 % at tt, 39.76 % at ss from the +0.3 start (pending) |
| DR-3 tap-N_old pulse cut at the early end | en[8:5] in bank B | `benches/switchwin.sp` (rows switch_window_pulse, _35, switch_window_edges) | done: switchwin by hand: the old tap-8 pulse keeps its full width at every t_a (117 ps ff, 166 ps tt, 223 ps ss), no missing or extra edge; with nofix=1 it is cut to 92 ps at ff and 119 ps at tt at t_a = 100 ps, and with 80 ps of cell-0 delay at ff a toggle is lost |
| DR-4 stored bands lock anywhere in the window | search stores the code next to vmid; weak force; hop | model with the logic, 56 changes at 3 corners, cocotb | pending: model and logic not built |
| DR-5 no floor on loop gain | large-error gain >= 0.19 at ss | loop bench prints the error at every cycle (cycle_err_pct_K); model slopes | in part: the loop bench prints every cycle's error (README, Results, gives the gain seen); the model's slopes are pending (model not built) |
| DR-6 beta changes with N | k_N by sel in the pump | model bandwidth per N | pending: model not built (k_N built into cp) |
| DR-7 multiplexer path mismatch | cell 0 drives the dummy mux with tap-equal loads | whole loop locked at 3.5, 3, 2.5 against the spe bench | pending: spe bench not built |
| DR-8 unequal tap loads | dummy loads, cell 0, load cell 9 | taps bench (systematic part apart) | pending: taps bench not built |
| DR-9 model without reference input | reference edges as the model's stimulus | compare bench at tt | pending: model not built |
| DR-10 band cover ignored corners | fast end <= 470 ps at ss, slow end >= 1170 ps at ff | line block bench at 3 corners (`benches/unit/line.sp`); line bench (rows band_fast, band_slow, band_overlap) | pending: the line bench is not built; the block bench's figures at the three corners were not recorded in this issue (the line's cells were still being tuned) |
| DR-11 factor write during a switch | capture once per request | cocotb writes every tick; transistor deck 4 -> 2.5 -> 4 | pending: logic not built |
| DR-12 retime had no reset | rn resets sel = 8, en = 0, band = mid | retime block bench; power-up run; cocotb reset | retime block bench (benches/unit/retime.sp, tt, ss, ff): reset at start and mid-run checked; the loop bench starts from rn low with en = 0. Pending: a power-up run and the cocotb reset test (logic not built) |
| DR-13 reference duty assumed 50 % | regions hold at 45 to 55 % duty | lockdet block bench regions at 45, 50, 55 %; line bench later | lockdet block bench (benches/unit/lockdet.sp, ideal taps, tt; ss and ff within 0.02 T): the lowest lower/active edge is 0.54 T (N = 7, duty 45 %), above 0.5 T; lock is at least 0.145 T from any region edge. Pending: the same on the transistor line (line bench) |
| DR-14 relock latency | decode off the synchroniser | model relock_ns | pending: model and logic not built |
| DR-15 CI time near its limit | per-bench CPU budget | each bench's time in the README | in part: the README gives the loop and switchwin times measured here; the loop bench misses its 15-minute mark (see README, Bench times) |
| second review, case 1 | 2 T taken for lock at 55 % duty | band search from the fastest code; model decodes sampled taps | pending: logic and model not built (rule in doc/design_review.rst) |
| second review, case 2 | switch settling outside the window | 32-tick timeout after every switch, hop, then lol | pending: logic not built (rule in doc/design_review.rst) |
| second review, case 3 | blanking only fb leaves up set | pfd: blank holds both flops cleared; loop bench | fixed in cells/pfd.spice; pfd block bench (benches/unit/pfd.sp, tt, ss, ff): no up or dn pulse while blank is high and none when it falls (under 0.4 mV) |
