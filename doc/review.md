# Amrift review table

Each finding of the Amrift design review (the plan's review, DR-1 to DR-15; the review of the first
landed loop, RL-1 to RL-7) and of the second review of the plan (cases 1 to 3, restated in the
project's "Second design review"), with the test or run that covers it here and its status. Figures
name the run that made them: `signoff sim` runs under `build/<part>/...` made while issue 6 was
built (schematic, one ngspice thread a run), or the sign-off run named in the README's results.
Open items stand in `signoff/pending` with the same figures.

| finding | what it guards | test or run here | status |
|---|---|---|---|
| DR-1 stale edges when N rises | retime bank B on t4, blank holds the PFD | `make switch-up` (loop bench, 2.5 -> 1 at tt); bench `restart` (stale margin) | met: restart bench, least margin from the last stale fb edge to the PFD's restart 827 / 1062 / 652 ps (tt / ss / ff, build/restart/f-*); `make switch-up` on the settled line (commit 52f8809's cells, build/switch-up, 2026-12-21): locked at N = 5 (true error under 1 % from cycle 5 to 14, 0.64 % at cycle 14), the 5 -> 8 switch on cycle 15 with its shortest half-period 45.07 % of the new period, dn_late 0 (DN never set between T/2 and the t4 capture), relocked at N = 8 (0.118 % at cycle 45) |
| DR-2 short tap-1 half-period when N falls | en1 held low until the t4 capture | bench `switchwin` (rows switch_window_half, _35); loop bench (switch_min_pulse) | switch window met at the 25 ps step the bench now takes: 49.75 / 49.84 / 49.66 % for 4 -> 2.5 and 49.57 / 49.83 / 49.63 % for 4 -> 3.5 (tt / ss / ff, build/cost-sw/sw_new_*; 49.90 / 49.91 / 49.92 % at the old 10 ps step). In the whole loop switch_min_pulse misses at ss and ff (38.3 to 38.6 %): the closing half-period after the delay error rises past the switch (pending) |
| DR-3 tap-N_old pulse cut at the early end | en[8:5] in bank B | bench `switchwin` (switch_window_pulse, _35, switch_window_edges) | met: toggle-flop pulse 165.5 / 223.6 / 119.1 ps (4 -> 2.5) and 164.8 / 223.7 / 118.2 ps (4 -> 3.5), no missing or extra edge (tt / ss / ff, build/cost-sw/sw_new_*; the 10 ps step gave 117.3 ps at ff) |
| DR-4 stored bands lock anywhere in the window | search stores the code next to vmid; weak force; hop | bench `model`: 56 changes with the logic in Icarus, lock points moved 30 mV inside the window's edges (judged) and outside (printed) | relock 139.9 ns tt, 159.9 ns ss (limit 200); at ff 45 of 56 changes do not settle (PFD pairing under the lock detector's force, pending pfd-force-pairing and relock_time); the model on tables 50 °C away is not done |
| DR-5 no floor on loop gain | large-error gain >= 0.19 at ss | loop bench prints each cycle's true error; model prints large-error gain per N | open: model large-error gain at ss 0.12 / 0.17 / 0.18 / 0.20 (N = 8 / 7 / 6 / 5, build/model/F_ss); the loop at ss from +0.3 still meets err15 (1.03 %, build/loopbench/s3f/loop_ss_p) |
| DR-6 beta changes with N | k_N by sel in the pump | `benches/unit/line_gain.sp`; model bw per N | in part: beta 0.276 / 0.275 / 0.272 / 0.271 at tt (line_gain); model bw 8.95 to 9.28 MHz at tt (N = 8 to 5), 5.7 to 6.8 ss, 15.1 to 17.0 ff; bandwidth_typical misses by 0.05 MHz (pending) |
| DR-7 multiplexer path mismatch | cell 0 drives the dummy mux with tap-equal loads | bench `spe` (muxes fed by transistor dcell output stages with vcdl's tap loads); whole loop at 3.5, 3, 2.5 | bench part met: mux against dummy within 0.6 ps, spe_ps 16.7 / 22.9 / 12.4 ps (build/spe/final_*); whole-loop check not built (pending dr7-loop) |
| DR-8 unequal tap loads | dummy loads, cell 0, load cell 9 | bench `taps` (30 samples, tt and ss); line bench spacing_sys_ps (real loads) | open: systematic 9.0 / 3.4 / 17.8 ps (tt / ss / ff, budget 5, row tap_spacing_systematic pending); with mismatch 40 to 148 ps (tap_spacing pending: the cell's steering followers) |
| DR-9 model without reference input | reference edges as the model's stimulus | bench `compare` (0.1 T step, 20 cycles) | met: match_pct 3.17 / 5.61 / 6.64 % (build/model/F_cmp_*); the model's first-order self-check (decay against 1 - beta) disagrees at tt and ff, not yet explained |
| DR-10 band cover ignored corners | fast end <= 470 ps at ss, slow end >= 1170 ps at ff, t_b <= 150 ps | line bench (fast_x125_ps, budget margins, tb_ps); `benches/unit/line_slow.sp` at the temperature ends | in part: fastest / slowest 380 / 1312, 468 / 1277, 322 / 1246 ps (tt / ss / ff), fast end at ss 2 ps inside 470, extraction margin 585 ps at ss (row band_extraction_margin); t_b 229 ps at ss (pending dr10-tb-ss); the extracted line waits for the layout |
| DR-11 factor write during a switch | capture once per request | cocotb tests write_storm, writes_every_tick, writes_random_times, write_during_search | met: logic bench 24 tests, failed = 0 (tests/run.py); planted fault logic_swreq_same_tick fails it |
| DR-12 retime had no reset | rn resets sel = 8, en = 0, band = mid | retime block bench; cocotb reset_values and reset_in_switch_* | met: retime block bench (tt, ss, ff) and the four reset tests of the logic bench |
| DR-13 reference duty assumed 50 % | regions hold at 45 to 55 % duty | line bench: regions on the transistor line at duty 45, 50, 55 % for every N (rows ld_lower_edge, ld_no_pockets, ld_region_order) | met at tt and ff (lowest lower edge 0.556 T at ff, no pocket); at ss the scan stops at the line's floor before the upper edge at 50 and 55 % (ld_region_order pending, RL-2) |
| DR-14 relock latency | decode off the synchroniser | model relock_ns from the factor write | met at tt and ss: nominal changes 95 to 105 ns; ff as DR-4 |
| DR-15 CI time near its limit | per-bench CPU budget | README, Bench times; CI's time | open: the last submission's CI did not finish within 120 minutes (six runs at a time); this session cut switchwin by half, the search by a third, pullin, taps, line, model and compare by 8 to 20 % (README, Bench times) and CI now runs one sign-off run a core with a swap file for the model cards' cold memory; the whole-loop run itself (25 CPU-min at tt) is unchanged (pending rl6-bench-time); CI's time is in the README |
| second review, case 1 | 2 T taken for lock at 55 % duty | band search from the fastest code (logic); model decodes sampled taps | built: logic tests band_search_typical, band_search_wide_steps, band_search_slow_loop; the model's lock-detector regions are decoded from sampled transistor taps; band_search misses for another reason (N = 5's slowest code locks below vmid, pending) |
| second review, case 2 | switch settling outside the window | 32-tick time-out after every switch, hop, then lol | met in the logic bench (timeout_hop, timeout_lol_research); planted fault logic_exits_unmasked fails it |
| second review, case 3 | blanking only fb leaves up set | pfd: blank holds both flops cleared | met: pfd block bench (tt, ss, ff): no up or dn pulse while blank is high or when it falls; restart bench wrong_pulses 0 |
| RL-1 loop bench blind to harmonic lock | true delay followed through the line, every meas checked | loop, pullin, period, switchwin decks (benches/lib/follow.ctl); fault lockdet_no_force on pullin from 2.3 T | in part: the faulted copy settles at 2 T and reads err15 101.4 % (build/loopbench/s3f/fault_n8l2); the clean run from 2.3 T did not pass before CI (pullin_beyond_2t pending), so the fault's check is pending |
| RL-2 lbias can stop the line and the pump | floor I_0 from the bias; stage < 2 ns at ss at vctrl 0 | line bench (line_floor_passes, icp_v0_ua); `benches/unit/line_slow.sp`; model pull-in from 0 and VDD; pullin bench | open: icp at vctrl 0 above zero at every corner; the 45 % pulse is lost at the floor at tt and ss (line bench) and at ss -40 C and ff 125 C (block bench); pull-in from vctrl 0 fails at N = 8 in the pullin bench (60 %) and once at ff in the model (pending rl2-line-floor, line_floor_passes, pullin_lock). At the other end the settled lbias's I_u saturates above ~1.4 V, so the loop bench's 0.7 T start is out of reach at tt and ss (lock_typical pending) |
| RL-3 PFD restart after the next refd at N = 5 | restart by the new N, blank from the ref fall | bench `restart` (rows restart_margin, restart_stale, restart_hold, restart_wrong_pulses) | met: restart margin 697 / 499 / 844 ps, stale 827 / 1062 / 652 ps, no wrong pulse (build/restart/f-*) |
| RL-4 loop gain 1.5 times the plan | icp mirror and k_N set from the measured K_dl | `benches/unit/line_gain.sp`; model bandwidth rows | met at tt in the block bench (beta 0.271 to 0.276, k = 6.57); the model reads beta 0.245 at tt (bandwidth_typical 8.95 MHz, pending); retune-pump-k removed |
| RL-5 bias lines lag vctrl | vn, vp settle within 0.3 T; own row overshoot <= 2 % | `benches/unit/line_bias.sp`; loop bench overshoot_pct (row loop_overshoot) | in part: overshoot before the switch 1.68 (tt +0.3), 1.92 (ss +0.3), 1.91 (ss -0.3), 0.98 % (ff -0.3); vn / vp settle 3.8 / 2.3 ns at tt, 4.6 / 2.1 ns at ss against 1.5 ns (pending rl5-bias-settle) |
| RL-6 whole-loop bench 35 minutes | search on the line alone, one operating point | loop bench prints its time (run_cpu_s) | in part: 35 -> 25 CPU-min at tt, 36 at ff, against 15; its search on the line alone 23 -> 15 edges at tt (build/cost-loop/t; pending rl6-bench-time) |
| RL-7 bookkeeping and the floating node | defined DC states; pfd listed; README from signoff | pfd half keepers; fbmux tristate nodes held; README results from the sign-off run | in part: pfd in the cell list; the operating point converges without the transient fallback at tt and ss; at ff it still needs it (pending rl7-op-ff); README results from the clean-clone sign-off run |
