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
are covered by the band bench for the line (ss and ff at -40 and 125 °C, and ff at 125 °C and 1.71 V:
its rows in `signoff/amrift.toml`) and by block benches for bias, refrx and wincmp.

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

The figures and statuses of every row are those of the README's results (its table names the
clean-clone sign-off run that made them); this datasheet keeps no second copy. Rows that are not met,
with their figures and reasons, are in `signoff/pending`.

Block figures (schematic): lbias 2.67 mW at tt (line bench lbias_power_mw, the clean-clone sign-off run of commit d196cf8; a second lbias on its own supply), the whole IP 7.08 mW at factor 4 (period bench, the
same run); the
loop capacitor 0.88 pF (two MIM W 13 L 13 and the gates on vctrl); the pump's output within 10 % of its
window current from 0.15 to 1.64 V at tt (`benches/unit/pump_range.sp`, build/cp/r6-tt_025C_1v80-20u);
restart margins of the retime 495 ps or more (bench restart, the clean-clone sign-off run of commit
919350a).

## Tuning curves

![tuning curves](tuning.png)

Per-stage delay of the sixteen band codes against vctrl at tt, drawn by `model/plot_tuning.py` from the
model bench of the clean-clone sign-off run of commit d196cf8, whose cells are the present ones. The window
comparator's window (0.39 to 0.61 VDD) is dashed; T/N for N = 5 to 8 dotted. lbias is linear from rail to rail (I_u = I_0 + G vctrl, its floor
~0.59 of its value at vmid at tt), so each code tunes over the whole range, and over the window by about
+-9 % of its current: sixteen codes (a fixed leg of 6 units and legs of 1, 2, 4, 9) cover N = 8 to 5 at every corner and at -40 and 125 °C (band bench, band_lock_in_window rows).

## Phase noise by source

![phase noise](phase_noise.png)

Output phase noise at 800 MHz by source through the loop's transfer, tt, drawn by `model/jitter.py` from
the model bench of the same run (the present cells): 6.51 ps rms from 10 kHz to 100 MHz in all. The bias and lbias sources still
dominate (pending lbias-power-noise).

## Lock transient

![lock transient](lock_transient.png)

The whole transistor loop at tt from both starts, factor 4 switched to 2.5 at reference cycle 15, drawn by
`model/plot_lock.py` from bench loop at tt of the clean-clone sign-off run of commit d196cf8 (the present cells). From +0.3
the true delay error falls from 30.3 % to under 2 % by cycle 9 and to 1.04 % at cycle 15; after the
switch it peaks at 13.5 % (cycle 17) and is 0.12 % at cycle 45. From -0.3 the run starts on code 12 (the
band code cannot reach 0.7 T) with its lock point low in vctrl: 1.52 % at cycle 15; the switch then loads
N = 5's stored code, the error jumps to 32.3 % and is back under 2 % by cycle 25 (0.31 % at cycle 45).

## Not yet in this datasheet

Layout, area and extraction (the drawn line and multiplexer); the sweep of all 56 factor changes on
transistors and the supply-ripple sweep (`signoff/pending`: datasheet-sweep-56, datasheet-ripple).
