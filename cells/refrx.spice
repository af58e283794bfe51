* refrx: CMOS receiver of the 200 MHz rail-to-rail reference; ref (to cell 0, lockdet, swdet, retime) and clkl (own buffer, to the logic).
* Two inverting stages to each output, so both keep the input's polarity, and the two stages' rise/fall skews
* cancel in the duty cycle (output rise = stage 1 fall + stage 2 rise, output fall = stage 1 rise + stage 2 fall).
* The output inverters have Wp/Wn = 2.38, the minimum inverter's ratio, whose fo1 delays are 23.6/21.8 ps (tables,
* tt): near balanced. Tapering about 3.5 per stage from a 5 fF input to the 40 fF and 20 fF loads.
* Gate figures: 1.27 fF/um nfet, 1.05 fF/um pfet (tables, L 0.15). Unit bench: benches/unit/refrx.sp.
* Ports: in (reference in), ref (drives ~40 fF), clkl (drives ~20 fF), vdd vss.
.subckt refrx in ref clkl vdd vss
* stage 1: Wn 1.26, Wp 3.5: input ~6 fF; drives stage 2 and the clkl buffer (~20 fF, fan-out ~3.5); Wp/Wn 2.78
* puts its trip point at VDD/2 for the input's edges (bench: duty error 0.04 % at tt against 0.2 % at Wp 3)
XM1n a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1
XM1p a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=2
* ref driver: Wn 3.36, Wp 8 (~12.7 fF in): 40 fF load is fan-out ~3.2, edges under fo4's 64 ps at tt
XM2n ref a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=2
XM2p ref a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4
* clkl driver: Wn 1.26, Wp 3 (~5 fF in): 20 fF load is fan-out ~4 (fo4 edges, 64 ps at tt); a separate
* stage so the logic's clock wiring does not load ref
XM3n clkl a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1
XM3p clkl a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2
.ends refrx
