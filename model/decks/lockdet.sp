Amrift model deck: the lock detector's sampling instants (a vernier across the reference's edges)
* Amrift architecture, Loop equations (lock detector regions) and the second design review, case 1:
* the model decodes the regions from the taps' samples of refd, so it needs each flop's sampling
* instant relative to its tap edge. lockdet on the corner's transistors, sel = 8; refd ideal (40 ps
* edges, high for 2.46 ns, rising at 5 ns + k*5 ns); taps t2, t3, t4 and t6 are ideal 40 ps edges
* from the stimulus file the model script writes (stim.inc): in period k (1 to {nv}) every tap rises
* near refd's fall, at refd + T/2 + {p0} + (k - 1)*{dp}. A flop's q reads 1 while its sampling
* instant falls before refd's fall: the period where q turns over gives that instant to {dp} (refd's
* data path inside lockdet and the flop's set-up put it about 0.15 ns before the tap edge). fup
* presets the flops at the start (q2 = q2d = 1, q3 = q4 = q6 = 0). The script also times t2 -> t2d
* (the delayed clock of flop Q2d, rising edges).
.include $HEADER
.include $NETLIST
.include $ROOT/cells/lockdet.spice
.include stim.inc
.param nv=14 p0=-30p dp=20p
Vdd vdd 0 {vdd}
Vrx rx 0 pulse(0 1 5n 40p 40p 2.46n 5n)
Er refd 0 rx 0 {vdd}
Et2 t2 0 t2x 0 {vdd}
Et3 t3 0 t3x 0 {vdd}
Et4 t4 0 t4x 0 {vdd}
Et6 t6 0 t6x 0 {vdd}
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 {vdd}
Vfup fup 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Vfdn fdn 0 0
X1 refd t2 t3 t4 t6 s5 s6 s7 s8 fup fdn upper lower vdd 0 lockdet
* the pfd's upper and lower inputs (estimate)
Cu upper 0 3f
Cl lower 0 3f
.options method=trap klu
* only the vectors written to lockdet.txt are kept
.save v(t2) v(x1.t2d) v(x1.q2) v(x1.q2d) v(x1.q3) v(x1.q4) v(x1.q6)
.tran 10p {5n + (nv + 1)*5n} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata lockdet.txt v(t2) v(x1.t2d) v(x1.q2) v(x1.q2d) v(x1.q3) v(x1.q4) v(x1.q6)
.endc
.end
