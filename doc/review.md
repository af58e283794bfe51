# Amrift review table

Each finding of the Amrift design review (the plan's review, DR-1 to DR-15; the review of the first
landed loop, RL-1 to RL-7; the review of the corner run, RL-8 to RL-14) and of the second review of the plan (cases 1 to 3, restated in the
project's "Second design review"), with the test or run that covers it here and its status. Figures
name the run that made them: `signoff sim` runs under `build/<part>/...` made while the issues "Logic, model and corners"
and "The line's bias law, loads and band repaired before it is drawn" were built (schematic, one ngspice thread
a run), or a clean-clone sign-off run named by its commit (the README's results come from the last).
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
| DR-8 unequal tap loads | every tap one load set of real copies (RL-12), cell 0, load cell 9 | bench `taps` (30 samples, tt and ss); line bench spacing_sys_ps (real loads) | open: systematic 8.52 / 1.34 / 16.34 ps (tt / ss / ff, budget 5, the clean-clone sign-off run of commit 71e545c; the loads of real copies did not remove it at tt and ff, tap_spacing_systematic pending); with mismatch 21 to 136 ps (tap_spacing pending: the cell's steering followers, RL-8) |
| DR-9 model without reference input | reference edges as the model's stimulus | bench `compare` (0.1 T step, 20 cycles) | met: match_pct 2.57 / 6.30 / 11.67 % (tt / ss / ff, the clean-clone sign-off run of commit 919350a); the model's first-order self-check (decay against 1 - beta) disagrees at tt and ff, not yet explained |
| DR-10 band cover ignored corners | fast end <= 470 ps at ss, slow end >= 1170 ps at ff, t_b <= 150 ps | line bench (fast_x125_ps, tb_ps); band bench (the band's cover at -40 and 125 C) | open: fastest / slowest 430 / 1234, 513 / 1316, 358 / 1079 ps (tt / ss / ff, the clean-clone sign-off run of commit 71e545c); extraction margin 641.6 ps at ss (row band_extraction_margin pending); t_b 221 ps at ss (pending dr10-tb-ss); the extracted line waits for the layout |
| DR-11 factor write during a switch | capture once per request | cocotb tests write_storm, writes_every_tick, writes_random_times, write_during_search | met: logic bench 24 tests, failed = 0 (tests/run.py); planted fault logic_swreq_same_tick fails it |
| DR-12 retime had no reset | rn resets sel = 8, en = 0, band = mid | retime block bench; cocotb reset_values and reset_in_switch_* | met: retime block bench (tt, ss, ff) and the four reset tests of the logic bench |
| DR-13 reference duty assumed 50 % | regions hold at 45 to 55 % duty | line bench: regions on the transistor line at duty 45, 50, 55 % for every N (rows ld_lower_edge, ld_no_pockets, ld_region_order) | met at tt and ff (lowest lower edge 0.556 T at ff, no pocket); at ss the scan stops at the line's floor before the upper edge at 50 and 55 % (ld_region_order pending, RL-2) |
| DR-14 relock latency | decode off the synchroniser | model relock_ns from the factor write | met: relock_ns 129.9 / 149.9 / 124.9 ns at tt / ss / ff (the clean-clone sign-off run of commit 919350a) |
| DR-15 CI time near its limit | per-bench CPU budget | README, Bench times; CI's time | open: the clean-clone run of commit 71e545c took 76 min 27 s on eight cores and 512 CPU-min of user time (the 10 ps period bench and the band bench added), against 75 minutes and the ~220 CPU-min of a 2-core machine (pending rl6-bench-time) |
| second review, case 1 | 2 T taken for lock at 55 % duty | band search from the fastest code (logic); model decodes sampled taps | built: logic tests band_search_typical, band_search_wide_steps, band_search_slow_loop; the model's lock-detector regions are decoded from sampled transistor taps; band_search misses for another reason (N = 5's slowest code locks below vmid, pending) |
| second review, case 2 | switch settling outside the window | 32-tick time-out after every switch, hop, then lol | met in the logic bench (timeout_hop, timeout_lol_research); planted fault logic_exits_unmasked fails it |
| second review, case 3 | blanking only fb leaves up set | pfd: blank holds both flops cleared | met: pfd block bench (tt, ss, ff): no up or dn pulse while blank is high or when it falls; restart bench wrong_pulses 0 |
| RL-1 loop bench blind to harmonic lock | true delay followed through the line, every meas checked | loop, pullin, period, switchwin, band decks (benches/lib/follow.ctl); fault lockdet_no_force on pullin from 2.2 T on code 1 | in part: the faulted copy settles at 2 T from 2.19 T on code 1 (99.96 %, build/force/f3-n8l2c1, on the cells of that session); in the clean-clone sign-off run of commit 71e545c the clean run from 2.2 T reads 25.47 % at cycle 15 (the weak upper force slews too slowly to cycle 15), so the fault's check is pending |
| RL-2 lbias can stop the line and the pump | floor I_0; stage < 2 ns at ss at vctrl 0 | line bench (line_floor_passes, longest_stage_ps, icp_v0_ua); band bench (line_ends_pass at the corners and temperature ends); pullin bench | in part: lbias linear from rail to rail with the floor from I_0 alone (RL-9); the 45 and 55 % pulses pass the floor at tt, ss and ff (line_floor_passes, line_ends_pass met), lost at ff 125 C (line_ends_pass_temp); icp at vctrl 0 11.8 uA at tt, longest stage 1.89 ns; pull-in from vctrl = 0 0.67 / 0.52 %, from 0.6 T 5.82 / 1.33 %, from 2.2 T 30.83 % (the clean-clone sign-off run of commit d196cf8; pullin_lock, pullin_beyond_2t pending after three attempts) |
| RL-3 PFD restart after the next refd at N = 5 | restart by the new N, blank from the ref fall | bench `restart` (rows restart_margin, restart_stale, restart_hold, restart_wrong_pulses) | met: restart margin 695 / 495 / 847 ps, stale 829 / 1065 / 648 ps, no wrong pulse (tt / ss / ff, the clean-clone sign-off run of commit 919350a, with the PFD's hold under a force) |
| RL-4 loop gain 1.5 times the plan | icp mirror and k_N set from the measured K_dl | `benches/unit/line_gain.sp`; model bandwidth rows | met: with the linear law (G/I_u ~0.45/V at vmid) the loop capacitor is 0.88 pF (two MIM W 13 L 13 and the gates on vctrl) and N = 8's k_N leg 1.5 fingers; model bw 9.07 / 9.68 / 9.93 / 9.89 MHz at tt (N = 8 to 5), 5.6 to 6.9 ss, 15.1 to 17.4 ff (the clean-clone sign-off run of commit 71e545c); the block bench's defaults were moved to the new lock points and not rerun |
| RL-5 bias lines lag vctrl | vn, vp settle within 0.3 T; own row overshoot <= 2 % | `benches/unit/line_bias.sp`; loop bench overshoot_pct (row loop_overshoot) | in part: overshoot before the switch 1.86 / 1.47 % at tt (-0.3 / +0.3), 1.47 % at ss +0.3 (the clean-clone sign-off run of commit 71e545c); the ss -0.3 start is out of reach (3.98 % there, pending loop_overshoot); vn / vp settle 2.08 / 3.66 ns at tt (pending rl5-bias-settle, RL-11); the loop is quiet at lock (lock_quiet 0.059 / 0.075 % tt / ss, period_error met) |
| RL-6 whole-loop bench 35 minutes | search on the line alone, one operating point | loop bench prints its time (run_cpu_s) | open: the whole-loop run 972 to 1141 CPU-s at tt and ss (the clean-clone sign-off run of commit 71e545c) against 10 CPU-min; the loop run now ends 1.5 T after cycle 45's edge has come through; simulator options that save time move a delay by more than 0.2 % of T (build/loop/opt); the sign-off run took 512 CPU-min of user time and 76 min 27 s on eight cores (the clean-clone sign-off run of commit 71e545c), against ~220 CPU-min for a 2-core machine (pending rl6-bench-time) |
| RL-7 bookkeeping and the floating node | defined DC states; pfd listed; README from signoff | pfd half keepers; fbmux tristate nodes held; README results from the sign-off run | in part: pfd in the cell list; the operating point converges without the transient fallback at tt and ss; at ff it still needs it (pending rl7-op-ff); README results from the clean-clone sign-off run |
| RL-8 stage delay on two minimum steering devices | tap spacing in mismatch; the pulse kept in the line | bench `taps` (tap_spacing; own row taps_pulse_kept, every sample at tt and ss) | open: tap_spacing 21 to 136 ps (55 of 60 samples over 35, the clean-clone sign-off run of commit 71e545c); no sample loses the pulse (taps_pulse_kept met, 0 in all 60); the review's direction for the cell stands in tap_spacing's pending reason |
| RL-9 lbias flat below and above the window | I_u = I_0 + G vctrl from ~0.2 to ~1.6 V; bounded force charge; no latch | line bench iu_slope_* (own row iu_slope_ends, ends >= half the middle); loop (loop_overshoot, loop_start_low), pullin rows, fault lockdet_no_force | law met: ends' slope over the middle's 0.87 / 0.76 / 0.96 (tt / ss / ff, the clean-clone sign-off run of commit 71e545c), on lbias alone 0.81 to 1.30 at -40 and 125 C (build/lbias/dev); every force on the weak pump (weak = upper OR lower), the hold latch gone; the pump's compliance widened to the law's range (0.15 to 1.64 V at tt). The -0.3 start at ss stays out of reach (0.7606 T on code 15 at the rail: loop_start_low pending); pull-in rows: from vctrl = 0 0.40 % (n = 5) and 0.70 % (n = 8), from 0.6 T 4.48 and 3.08 %, from 2.2 T 25.47 % (the clean-clone sign-off run of commit 71e545c; pullin_lock, pullin_beyond_2t pending after three attempts) |
| RL-10 rise and fall part at the line's floor | both floors copies of one current at matched drain voltages, or a rise-fall delay loop | line_bias replica ratio; band bench rf_skew_v0_ps, rf_skew_vmid_ps, line_ends_pass (corners and -40 / 125 C); line bench line_floor_passes | in part: vp's reference is a copy of vn's replica (replicas within 0.7 %); the cell's pfet legs at 1.43 times the replica and high-VT pfet followers put rise less fall at the floor within -3 to +1 % (block runs, build/probe/r/a7); the floor passes at the three corners, not at ff 125 C (the clean-clone sign-off run of commit d196cf8); the rise-fall delay loop is not built |
| RL-11 bias lines ring; damping smaller than written | damping as written; replicas' gm; followers cut | `benches/unit/line_bias.sp` (vn_t90_ns, vp_t90_ns, overshoot) | in part: damped (overshoot 1 to 8 %), the damping capacitors W 6 L 4 / W 6 L 3 with true comments; 10 % settling 2.08 / 3.66 ns tt, 2.84 / 5.91 ss, 1.69 / 2.86 ff against 1.5 (pending rl5-bias-settle); the followers were not cut (lbias 2.67 mW at tt, pending lbias-power-noise) |
| RL-12 tap dummies lighter than flops | every read tap and dummy the same load | line bench spacing_sys_ps (row tap_spacing_systematic), factors_lock | built: one load set of real copies on c0, t1..t8 (a dff clock pin, a minimum inverter, a combiner input, four mux inputs); the line-alone netlist and fb's copy follow. Not met: spacing_sys 8.52 / 1.34 / 16.34 ps; factors_lock met at tt and ss, 2 missed at ff (the clean-clone sign-off run of commit 71e545c) |
| RL-13 period bench timed an unsettled loop | 15 settle cycles at 10 ps; own row lock_quiet <= 0.3 % | period bench (period_error, lock_quiet) | met: pp_err 1.95 / 1.3 / 1.84 ps, lock_err_max 0.059 / 0.075 / 0.049 % (tt / ss / ff, the clean-clone sign-off run of commit 71e545c); on the cells of commit a0f25c7 at tt 14.73 ps at 25 ps and 4.00 ps at 10 ps (build/loop/period_tt_25p, _10p), 10.7 ps apart (RL-13 asks within 10: the 25 ps step's own edge wander) |
| RL-14 N = 5 band below vmid | a slower slow end (fixed leg 6, b3 leg 9); every N near vmid at every corner and temperature | model band_search; band bench (band_vmid_cover, band_vmid_crossed, at -40 and 125 C at ss and ff); line bench lock points | in part: band_search met at tt, ss and ff, N = 5 brackets vmid at every corner and temperature end (band_vmid_crossed and _temp met); band_overlap -3.76 % at ss (12.24 tt, 21.77 ff); within 30 mV of vmid: 124.2 / 52.7 / 101.3 mV, up to 171.3 at ff 125 C (the clean-clone sign-off run of commit d196cf8); a 4-bit band cannot give 30 mV with this law (pending band_vmid_cover) |
| Band over supply and temperature (issue) | band ends, pulse, N = 5 beyond the corners | band bench rows _temp, _ff_hot_low, band_window_pass, band_lock_in_window | met: band ends, pulse and N = 5 in the window at -40 / 125 C and ff 125 C 1.71 V (the clean-clone sign-off run of commit d196cf8); costs: ld_regions_checked, ss +0.3 switch_lock, band_overlap at ss, t_b |
| Datasheet of an earlier circuit (issue) | the datasheet's figures and plots name their run and circuit | datasheet cites the README's results; captions name commit 71e545c's cells | met: no second copy of the table; captions name their circuit |

## Departures from the architecture

Where the built IP differs from the Amrift architecture's block table, and why (each with its notes in
the project's design failures).

| architecture | built | why |
|---|---|---|
| loop equations: C = 3 pF MIM (first cut) | the loop capacitor 0.88 pF (two MIM W 13 L 13, with the gates on vctrl) | lbias's linear law has ~0.29 of the previous G/I_u at the lock points (the floor that RL-2 asks bounds it); the capacitor was cut in that ratio rather than the pump's current tripled, so the pump's mirrors keep their current range; a switch's kick in delay is unchanged |
| dcell: adjacent codes <= 12 % apart in delay (graded legs) | a fixed leg of 6 units and band legs 1, 2, 4, 9: delay steps up to 13.9 % at tt, 15.1 % at ff (line bench step_max_pct) | with I_u spanning ~+-9 % over the window, the slow end must reach N = 5 at every corner and the fast end N = 8, a ratio of ~3.7 in legs; 16 codes of 12 % cannot span it |
| cp: first-cut fingers for the window | source fingers W 12 L 1, sink fingers W 8 L 2 near weak inversion, a pfet-input stage beside the replica amplifier's nfet stage: up and dn within 10 % from 0.15 to 1.64 V at tt | with lbias linear from rail to rail a start at 0.7 T or 0.6 T needs a code whose lock point lies near 0.2 to 0.4 V; the pump had left saturation there |
| cp: boost leg +50 % while up or dn lasts over 0.05 T | and not after up or dn has lasted ~5 ns (a timer from a copy of ibc) | a force held for whole periods at the boosted current made the loop cycle between upper and lower at ff (model bench) |
| pfd: upper holds up, lower holds dn; blank holds both flops cleared | a force also holds both flops cleared, and a force that spans a refd fall keeps them so until the first refd fall after it, plus ~0.3 ns (a latch in the cell) | the flops ran on under a force and paired refd with the wrong fb edge when it ended (pullin from 2.3 T settled at 2 T; the model at ff a limit cycle after 8 -> 7) |
