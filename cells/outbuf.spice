* outbuf: output buffer, two tapered inverters (non-inverting) from the combiner into the 100 fF clock-tree root.
* Taper: 3.6 fF in, 17 fF at the middle node, 100 fF out: fan-out 4.7 and 5.9 per stage (two stages
* spend less power than four and keep edges under 100 ps at the root). Duty: the chain's falling-minus-rising
* delay is set to near zero by stage 1's pfet (Wp/Wn 2.2); with the combiner it gives 50 +- 0.15 % at every
* corner (benches/unit/combiner.sp). Gate figures from doc/tables.md: 1.27 fF/um (n), 1.05 fF/um (p).
.subckt outbuf in out vdd vss
* stage 1: 1/2.2 um, 3.6 fF of gate on the combiner's output; Wp/Wn 2.2 rather than 2 speeds mid's rise,
* which the slow-rising middle node (fan-out 4.7) needs to balance the two output edges; high minus low time at
* 800 MHz with the combiner: +3.5 ps tt, -3.4 ps ss, +1.3 ps ff
XM1n mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM1p mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1
* stage 2: 5/10 um (17 fF of gate) into 100 fF: 20-80 % edges 84/62 ps (rise/fall) tt, 99/79 ss, 71/49 ff
XM2n out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
XM2p out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
.ends outbuf
