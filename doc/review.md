# Amrift review table

Each finding of the Amrift design review (the plan's review, DR-1 to DR-15; the review of the first
landed loop, RL-1 to RL-7) and of the second review of the plan (cases 1 to 3, restated in the
project's "Second design review"), with the test or run that covers it here and its status. Figures
name the run that made them: `signoff sim` runs under `build/<part>/...` made while the issue "Logic, model and corners" was
built (schematic, one ngspice thread a run), or the sign-off run named in the README's results.
Open items stand in `signoff/pending` with the same figures.

| finding | what it guards | test or run here | status |
|---|---|---|---|
| DR-1 stale edges when N rises | retime bank B on t4, blank holds the PFD | `make switch-up` (loop bench, 2.5 -> 1 at tt); bench `restart` (stale margin) | met: restart bench, least margin from the last stale fb edge to the PFD's restart 827 / 1062 / 652 ps (tt / ss / ff, build/restart/f-*); `make switch-up` on the settled line (commit 52f8809's cells, build/switch-up, 2026-12-21): locked at N = 5 (true error under 1 % from cycle 5 to 14, 0.64 % at cycle 14), the 5 -> 8 switch on cycle 15 with its shortest half-period 45.07 % of the new period, dn_late 0 (DN never set between T/2 and the t4 capture), relocked at N = 8 (0.118 % at cycle 45) |
| DR-2 short tap-1 half-period when N falls | en1 held low until the t4 capture | bench `switchwin` (rows switch_window_half, _35); loop bench (switch_min_pulse) | switch window met at the 25 ps step the bench takes: 49.57 to 49.84 % over both switches and the three corners (the clean-clone sign-off run of commit 919350a). In the whole loop switch_min_pulse misses at ss from +0.3 (39.46 %; tt 44.17 / 40.01, ff 43.86 / 43.60): the closing half-period after the delay error rises past the switch, from the switch's kick and a false PFD error of cell 0's band step (pending, three attempts recorded) |
| DR-3 tap-N_old pulse cut at the early end | en[8:5] in bank B | bench `switchwin` (switch_window_pulse, _35, switch_window_edges) | met: toggle-flop pulse 165.5 / 223.6 / 119.1 ps (4 -> 2.5) and 164.8 / 223.7 / 118.2 ps (4 -> 3.5), no missing or extra edge (tt / ss / ff, build/cost-sw/sw_new_*; the 10 ps step gave 117.3 ps at ff) |
| DR-4 stored bands lock anywhere in the window | search stores the code next to vmid; weak force; hop | bench `model`: 56 changes with the logic in Icarus, lock points moved 30 mV inside the window's edges (judged) and outside (printed) | met: relock 129.9 ns tt, 149.9 ss, 124.9 ff (limit 200, the clean-clone sign-off run of commit 919350a); the ff limit cycle of the PFD under the lock detector's force is gone (the PFD held cleared under a force, cells/pfd.spice); the model on tables 50 °C away is not done |
| DR-5 no floor on loop gain | large-error gain >= 0.19 at ss | loop bench prints each cycle's true error; model prints large-error gain per N | open: model large-error gain at ss 0.12 / 0.17 / 0.18 / 0.20 (N = 8 / 7 / 6 / 5, build/model/F_ss); the loop at ss from +0.3 still meets err15 (1.03 %, build/loopbench/s3f/loop_ss_p) |
| DR-6 beta changes with N | k_N by sel in the pump | `benches/unit/line_gain.sp`; model bw per N | met at tt: model bw 9.76 / 9.83 / 10.02 / 10.15 MHz (N = 8 to 5), 6.1 to 7.3 ss, 16.3 to 18.3 ff (the clean-clone sign-off run of commit 919350a); loop-gain block bench beta 0.275 to 0.288 (build/bw/lg-new-*); the window-low lock points read 7.5 to 8.4 MHz at tt (build/bw/cm-tt) against DR-6's 9.5 |
| DR-7 multiplexer path mismatch | cell 0 drives the dummy mux with tap-equal loads | bench `spe` (muxes fed by transistor dcell output stages with vcdl's tap loads); whole loop at 3.5, 3, 2.5 | bench part met: mux against dummy within 0.6 ps (build/spe/final_*), spe_ps 9.3 / 16.9 / 6.36 ps (tt / ss / ff, the clean-clone sign-off run of commit 919350a); whole-loop check not built (pending dr7-loop) |
| DR-8 unequal tap loads | dummy loads, cell 0, load cell 9 | bench `taps` (30 samples, tt and ss); line bench spacing_sys_ps (real loads) | open: systematic 9.0 / 3.4 / 17.8 ps (tt / ss / ff, budget 5, row tap_spacing_systematic pending); with mismatch 40 to 148 ps (tap_spacing pending: the cell's steering followers) |
| DR-9 model without reference input | reference edges as the model's stimulus | bench `compare` (0.1 T step, 20 cycles) | met: match_pct 2.57 / 6.30 / 11.67 % (tt / ss / ff, the clean-clone sign-off run of commit 919350a); the model's first-order self-check (decay against 1 - beta) disagrees at tt and ff, not yet explained |
| DR-10 band cover ignored corners | fast end <= 470 ps at ss, slow end >= 1170 ps at ff, t_b <= 150 ps | line bench (fast_x125_ps, budget margins, tb_ps); `benches/unit/line_slow.sp` at the temperature ends | in part: fastest / slowest 380 / 1312, 468 / 1277, 322 / 1246 ps (tt / ss / ff), fast end at ss 2 ps inside 470, extraction margin 585 ps at ss (row band_extraction_margin); t_b 229 ps at ss (pending dr10-tb-ss); the extracted line waits for the layout |
| DR-11 factor write during a switch | capture once per request | cocotb tests write_storm, writes_every_tick, writes_random_times, write_during_search | met: logic bench 24 tests, failed = 0 (tests/run.py); planted fault logic_swreq_same_tick fails it |
| DR-12 retime had no reset | rn resets sel = 8, en = 0, band = mid | retime block bench; cocotb reset_values and reset_in_switch_* | met: retime block bench (tt, ss, ff) and the four reset tests of the logic bench |
| DR-13 reference duty assumed 50 % | regions hold at 45 to 55 % duty | line bench: regions on the transistor line at duty 45, 50, 55 % for every N (rows ld_lower_edge, ld_no_pockets, ld_region_order) | met at tt and ff (lowest lower edge 0.556 T at ff, no pocket); at ss the scan stops at the line's floor before the upper edge at 50 and 55 % (ld_region_order pending, RL-2) |
| DR-14 relock latency | decode off the synchroniser | model relock_ns from the factor write | met: relock_ns 129.9 / 149.9 / 124.9 ns at tt / ss / ff (the clean-clone sign-off run of commit 919350a) |
| DR-15 CI time near its limit | per-bench CPU budget | README, Bench times; CI's time | in part: the clean-clone run of commit 919350a took 73 min 47 s on eight cores (README, Bench times; the 75 minutes that the issue "Logic, model and corners" asks, met there), one sign-off run a core with a swap file for the model cards' cold memory; the whole-loop run itself is 17 to 27 CPU-min against RL-6's 15 (pending rl6-bench-time) |
| second review, case 1 | 2 T taken for lock at 55 % duty | band search from the fastest code (logic); model decodes sampled taps | built: logic tests band_search_typical, band_search_wide_steps, band_search_slow_loop; the model's lock-detector regions are decoded from sampled transistor taps; band_search misses for another reason (N = 5's slowest code locks below vmid, pending) |
| second review, case 2 | switch settling outside the window | 32-tick time-out after every switch, hop, then lol | met in the logic bench (timeout_hop, timeout_lol_research); planted fault logic_exits_unmasked fails it |
| second review, case 3 | blanking only fb leaves up set | pfd: blank holds both flops cleared | met: pfd block bench (tt, ss, ff): no up or dn pulse while blank is high or when it falls; restart bench wrong_pulses 0 |
| RL-1 loop bench blind to harmonic lock | true delay followed through the line, every meas checked | loop, pullin, period, switchwin decks (benches/lib/follow.ctl); fault lockdet_no_force on pullin from 2.2 T on code 1 | in part: the faulted copy settles at 2 T from 2.19 T on code 1 (99.96 %, build/force/f3-n8l2c1) while the clean run passed from there with weak = fup OR fdn (0.73 %, build/lead/s5/fin-pullin-n8-l2); in the clean-clone sign-off run of commit 919350a the clean run read 3.11 % (the weak hold came up set at the operating point), so the fault's check is pending |
| RL-2 lbias can stop the line and the pump | floor I_0 from the bias; stage < 2 ns at ss at vctrl 0 | line bench (line_floor_passes, icp_v0_ua); `benches/unit/line_slow.sp`; model pull-in from 0 and VDD; pullin bench | open: icp at vctrl 0 above zero at every corner; the 45 % pulse is lost at the floor at tt and ss (line bench) and at ss -40 C and ff 125 C (block bench). Pull-in from vctrl 0 meets with the region forces on the full pump (N = 8 0.86 %, N = 5 1.75 %, build/force/p5-*; N = 5 1.20 % in the clean-clone sign-off run of commit 919350a, N = 8 59.6 % there with the weak hold set at DC, pending pullin_lock). At the other end I_u is flat above ~1.4 V: the -0.3 start is out of every code's reach at ss (0.7145 T) |
| RL-3 PFD restart after the next refd at N = 5 | restart by the new N, blank from the ref fall | bench `restart` (rows restart_margin, restart_stale, restart_hold, restart_wrong_pulses) | met: restart margin 695 / 495 / 847 ps, stale 829 / 1065 / 648 ps, no wrong pulse (tt / ss / ff, the clean-clone sign-off run of commit 919350a, with the PFD's hold under a force) |
| RL-4 loop gain 1.5 times the plan | icp mirror and k_N set from the measured K_dl | `benches/unit/line_gain.sp`; model bandwidth rows | met: lbias's icp legs seven unit fingers (k 6.8 at the cells' x, benches/unit/icp_ratio.sp); model beta 0.263 to 0.272 at tt (build/bw/cm-tt), bw 9.76 to 10.15 MHz (the clean-clone sign-off run of commit 919350a); block bench (bias block, the loop's vctrl loads, four-point slope) 0.275 to 0.288, inside 0.27 +- 8 % (build/bw/lg-new-*) |
| RL-5 bias lines lag vctrl | vn, vp settle within 0.3 T; own row overshoot <= 2 % | `benches/unit/line_bias.sp`; loop bench overshoot_pct (row loop_overshoot) | in part: overshoot before the switch 0.96 (tt +0.3), 1.71 (ss +0.3), 1.20 (ff +0.3), 1.66 % (ff -0.3, which hides a 54.6 % swing at cycle 2), 29.1 % at tt -0.3 (the full-pump lower force, pending loop_overshoot); vn / vp settle 3.8 / 2.3 ns at tt, 4.6 / 2.1 ns at ss against 1.5 ns (pending rl5-bias-settle); the ff loop rings on at lock (period_error 99.31 ps) |
| RL-6 whole-loop bench 35 minutes | search on the line alone, one operating point | loop bench prints its time (run_cpu_s) | in part: the whole-loop run 17 to 18 CPU-min at tt and ss, 25 to 27 at ff (the clean-clone sign-off run of commit 919350a), against 15 (pending rl6-bench-time) |
| RL-7 bookkeeping and the floating node | defined DC states; pfd listed; README from signoff | pfd half keepers; fbmux tristate nodes held; README results from the sign-off run | in part: pfd in the cell list; the operating point converges without the transient fallback at tt and ss; at ff it still needs it (pending rl7-op-ff); README results from the clean-clone sign-off run |

## Departures from the architecture

Where the built IP differs from the Amrift architecture's block table, and why (each with its notes in
the project's design failures).

| architecture | built | why |
|---|---|---|
| cp: weak (upper or lower: every force of the lock detector) drives at I_cp/4 without boost | weak only for a switch's force (swdet's fup/fdn, held while the force it started lasts: cells/amrift.spice); the lock detector's own upper and lower regions drive the full pump, with boost for their first ~5 ns only (cp's boost limit) | at I_cp/4 the upper force slewed vctrl 26 mV a period across lbias's flat floor, and the pull-in from vctrl = 0 missed by 60 % (pullin bench, tt); at the full pump it meets (0.86 % at N = 8, 1.75 % at N = 5, build/force/p5-*). Cost: from 0.7 T the lower force swings the line past T (to 1.29 T at tt, 1.55 T at ff: loop_overshoot pending); the hold that keeps a switch's kick weak has two DC states when a force is on at the operating point (pullin_lock pending; doc/attempts/weak-hold-reset.patch) |
| cp: boost leg +50 % while up or dn lasts over 0.05 T | and not after up or dn has lasted ~5 ns (a timer from a copy of ibc) | a force held for whole periods at the boosted current made the loop cycle between upper and lower at ff (model bench) |
| pfd: upper holds up, lower holds dn; blank holds both flops cleared | a force also holds both flops cleared, and a force that spans a refd fall keeps them so until the first refd fall after it, plus ~0.3 ns (a latch in the cell) | the flops ran on under a force and paired refd with the wrong fb edge when it ended (pullin from 2.3 T settled at 2 T; the model at ff a limit cycle after 8 -> 7) |
