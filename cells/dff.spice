* dff: static master-slave D flip-flop (transmission gates), rising edge, asynchronous active-low rn (q = 0) and sn (q = 1); not both low at once.
* Master: d -> TG1 (open while ck low) -> a -> NAND(a, rn) -> b; feedback NAND(b, sn) -> TG2 (open while ck high) -> a.
* Slave:  b -> TG3 (open while ck high) -> c -> NAND(c, sn) -> e; feedback NAND(e, rn) -> TG4 (open while ck low) -> c.
* q = not c, qb = not e (buffered, so the load never touches a storage node). rn forces b and c high (q = 0) in
* either clock phase; sn forces a high and e high (q = 1). The NAND gates carry the set and reset, so no extra devices.
* Device figures: doc/tables.md (minimum inverter fo1 22 ps, fo4 70 ps; gate 1.27 fF/um n, 1.05 fF/um p) and the
* unit bench benches/unit/dff.sp: clock-to-q 61 / 82 ps (q rise / fall) at tt into 2 fF (81 / 111 ss, 49 / 61 ff),
* clock-to-qb 143 / 137 ps, setup 75 ps, hold under 6 ps, clock input 3.1 to 3.4 fF, d input 4.1 fF.
* rn and sn low pulses must last 300 ps or more (the master keeper settles through 4 gates).
.subckt dff d ck rn sn q qb vdd vss
* local clock: ck -> cn; each TG takes ck on one gate and cn on the other, so q waits for one inverter only.
* cn drives 4 TG gates (2.5 fF): minimum nfet, pfet 0.84 (cn rises as fast as it falls, about 25 ps);
* the overlap of the two TG phases is one inverter, so hold is under 6 ps and a d edge -100 to +100 ps around
* the falling clock moves q under 16 mV (bench, every corner)
XMc1 cn ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMc2 cn ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* TG1, master input: minimum pair, the setup path is TG1 and G1 (setup 75 / 36 ps for d rise / fall, tt)
XMt1n d cn a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMt1p d ck a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* G1: b = NAND(a, rn): it drives node c through TG3 on the clock-to-q path (4 fF), so nfets 0.84 each in series
* and the data pfet 1.26 (q fell in 153 ps with 0.42 devices); the rn pfet stays minimum (reset is not timed)
XMg1n1 b a g1x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMg1n2 g1x rn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMg1p1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMg1p2 b rn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* G2: f1 = NAND(b, sn), master keeper; minimum, it only holds node a through TG2
XMg2n1 f1 b g2x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMg2n2 g2x sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMg2p1 f1 b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMg2p2 f1 sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* TG2, master feedback (open while ck high): minimum
XMt2n f1 ck a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMt2p f1 cn a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* TG3, slave input (open while ck high): on the clock-to-q path; nfet 0.84, pfet 1.26 (the pfet passes the
* rising c, which sets q falling: 82 ps against 97 ps with 0.84)
XMt3n b ck c vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMt3p b cn c vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
* G3: e = NAND(c, sn); minimum, it drives qb inverter and G4 (0.64/0.84 made q 6 ps slower, qb 25 ps faster)
XMg3n1 e c g3x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMg3n2 g3x sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMg3p1 e c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMg3p2 e sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* G4: f2 = NAND(e, rn), slave keeper; minimum
XMg4n1 f2 e g4x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMg4n2 g4x rn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMg4p1 f2 e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMg4p2 f2 rn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* TG4, slave feedback (open while ck low): minimum
XMt4n f2 cn c vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMt4p f2 ck c vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* q = not c: 0.64/1 (the falling q was the slower edge); fo4 70 ps, so loads above about 4 fF get a buffer outside
XMqn q c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMqp q c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* qb = not e: minimum inverter (qb is one gate after q: 137 to 143 ps at tt, keep it off timed paths)
XMbn qb e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMbp qb e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends dff
