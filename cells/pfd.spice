* pfd: tristate phase-frequency detector on the rising edges of refd and fb, with a delay in its reset.
* Two D = 1 flops of the true-single-phase kind (a dynamic node n1 precharged while the clock is low,
* a clocked output stage qb): up is set by refd, dn by fb; when both are set, NAND(qu, qd) and the
* reset NAND clear both. The five-gate reset loop is the reset delay: at lock each output carries a
* reset pulse of 151 ps (tt; 201 ss, 119 ff), long enough to switch the reshaper and the pump fully,
* so there is no dead zone. blank high holds both flops cleared and releases them cleared: blank's fall
* (rst then falls) is the PFD's restart after a factor change, timed by the retime (cells/retime.spice
* header: after the last stale fb edge, before the next refd; design review RL-3; benches/restart.sp).
* upper forces up = 1, dn = 0; lower forces dn = 1, up = 0 (NAND gates after the flops). A force also
* holds both flops cleared, and a force that spans a refd fall keeps them so until the first refd fall
* after its end, delayed (a latch that takes the force on a short pulse at refd's fall, three inverters
* later). The restart after a lock detector's force then sits at a fixed phase phi = duty + delay after
* refd's rise, and a PFD that restarts cleared at phi pairs fb with the refd after it (e = d - T, the
* right sign) for any line delay d from phi to T + phi. The lock detector's active regions
* (cells/lockdet.spice header, duty 45 to 55 %: N = 7 lower edge down to 0.54 T at duty 45 %, N = 6
* upper edge up to 1.54 T at duty 50 %) need a delay of 0.04 T to 0.09 T, 200 to 450 ps, from refd's
* fall to the restart: measured 316 ps tt, 414 ss, 254 ff (benches/unit/pfd.sp hold_release_ps).
* Without the hold the flops ran on under a force and resumed with whatever pairing the forced periods
* left (from beyond about 1.8 T the edge of two periods before, e = d - 2 T: a dn back into upper, a
* limit cycle; the pullin bench from 2.3 T, the model at ff).
* A switch's force (swdet, through lockdet's upper or lower) ends 0.1 to 0.2 ns after the reference fall,
* before refd's fall (cell 0 and the dummy mux later), so the hold latch never takes it: the restart after a
* switch stays the retime's (blank, design review RL-3).
* Both halves are identical, device for device: refd-to-up and fb-to-dn differ by 0.6 ps.
* Sizes from the minimum inverter of doc/tables.md (Wn 0.42, Wp 1, L 0.15: 22 to 24 ps fo1, 70 ps
* fo4); figures measured with benches/unit/pfd.sp.
.subckt pfd refd fb upper lower blank up dn vdd vss
* ---- up flop, clocked by refd ----
* n1u precharges high while refd is low (two series pfets: 2x minimum pfet, 2.5 ns to precharge is ample)
XMu1 au rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMu2 n1u refd au vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* reset pull-down of n1u: 2x minimum nfet, one gate delay of the reset path (~20 ps into 3 fF)
XMu3 n1u rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* output stage: qbu falls on refd rising while n1u is high (series nfets 2x minimum: clock-to-q ~35 ps);
* qbu rises through XMu4 when n1u is cleared (the reset; pfet 3x minimum into ~5 fF: ~25 ps)
XMu4 qbu n1u vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMu5 qbu refd bu vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMu6 bu n1u vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* qu = not qbu, minimum inverter x2 (drives the reset NAND and the output gate, ~5 fF)
XMu7 qu qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMu8 qu qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
* half keeper: while refd is low and n1u precharged, nothing else drives qbu, so at DC it sat where leakage
* put it (the loop's operating point needed true gmin stepping, design review RL-7). Two minimum pfets in
* series, one gated by qu (on while qbu is high), one by refd (off once refd rises, so the keeper barely
* fights the pull-down when the flop sets): qbu high is then the only DC state with refd low. Measured
* (benches/unit/pfd.sp, tt): refd-to-up 118 ps against 111 without; with an ungated W 0.42 L 1 keeper, 3 fF
* more on qu, it was 127 ps. Input capacitance of refd 2.16 fF against 1.71.
XMu9 qbu qu ku vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMu10 ku refd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* ---- dn flop, clocked by fb: the same devices ----
XMd1 ad rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMd2 n1d fb ad vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMd3 n1d rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd4 qbd n1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMd5 qbd fb bd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd6 bd n1d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd7 qd qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMd8 qd qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMd9 qbd qd kd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMd10 kd fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* ---- reset path: rst = (qu AND qd) OR blank OR upper OR lower OR hq ----
* x = NAND(qu, qd): series nfets 2x minimum so its fall equals a minimum inverter's (~22 ps);
* no added delay stages: the five-gate loop alone gives the reset pulse
XMr1 x qu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMr2 x qd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMr3 x qu xm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMr4 xm qd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* blankb = NOR(blank, fh), fh = a force or its hold (below): low while any of them holds the
* flops; minimum nfets, pfets 2x for the series pair (blank's pfet nearest blankb: the restart edge).
* The hold enters here and not as a third input of the reset NAND: with a three-high stack in rst the
* reset pulse ended differently and the pump's small-signal charge slope fell 10 % (model pump deck at
* ff, 146 against 162 uA, build/force/ps-a)
XMr9 blankb blank vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMr17 blankb fh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMr18 bkx fh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMr10 blankb blank bkx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
* rst = NAND(x, blankb): pfets 3x so rst rises in ~30 ps into the four reset gates (~6 fF)
XMr11 rst x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMr12 rst blankb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XMr13 rst x rm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMr14 rm blankb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* ---- force gates: up = upper OR (qu AND NOT lower), dn = lower OR (qd AND NOT upper) ----
* upperb, lowerb: minimum inverters (they change at a force's start and end; each drives two NAND inputs)
XMf1 upperb upper vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMf2 upperb upper vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf3 lowerb lower vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMf4 lowerb lower vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* ---- force hold: hq = the force (upper OR lower) as the last delayed refd fall saw it ----
* ckh rises at refd's fall, delayed: minimum inverter on refd (its gate 1.8 fF, matched on fb below),
* two more minimum inverters (three gates of the restart's delay)
XMh5 rc1 refd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh6 rc1 refd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMh7 rc2 rc1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh8 rc2 rc1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMh9 ckh rc2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh10 ckh rc2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* pw = ckh through three inverters (minimum, L 0.3, minimum): ckh AND pw is a pulse three inverter
* delays long from ckh's rise, longer than the latch's two-gate flip
XMh21 pw1 ckh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh22 pw1 ckh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMh23 pw2 pw1 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
XMh24 pw2 pw1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1
XMh25 pw pw2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh26 pw pw2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* sb = NOR(upper, lower): low while a force lasts (minimum nfets, pfets 2x for the series pair); fr = not sb
XMh1 sb upper vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh2 sb lower vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh3 sbx upper vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMh4 sb lower sbx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMh31 fr sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh32 fr sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* during the pulse the latch takes the force: ps = NAND3(ckh, pw, fr) sets it, pr = NAND3(ckh, pw, sb)
* clears it (minimum pfets; three series nfets 1.26, the pull-down of a 2x minimum pair)
XMp1 ps ckh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMp2 ps pw vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMp3 ps fr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMp4 ps ckh psm1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMp5 psm1 pw psm2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMp6 psm2 fr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMp7 pr ckh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMp8 pr pw vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMp9 pr sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMp10 pr ckh prm1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMp11 prm1 pw prm2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMp12 prm2 sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
* hold latch, static NAND pair: hq = NAND(ps, hqb), hqb = NAND3(pr, hq, stb). Minimum pfets but the
* release path's (pr's pfet 2x; hq's nfets 3x in series), 1.26 for the triple
XMl1 hq ps vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMl2 hq hqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMl3 hq ps hqm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMl4 hqm hqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMl5 hqb pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMl6 hqb hq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMl9 hqb stb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMl7 hqb pr hbm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMl8 hbm hq hbm2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
XMl10 hbm2 stb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26
* refd stopped: rt charges through a long pfet (W 0.42 L 8, ~2 uA) into 20 fF while refd is low and is
* cleared while it is high; above the inverter's threshold (about 9 ns of low refd at tt, against 2.75 ns
* at duty 45 %) stb clears the latch. So at DC, where refd rests low, the latch has one state, cleared:
* without it the latch could come up set and hold the PFD to the first refd fall (the model's pump deck
* then lost its first pair: Q(-400 ps) read +710 fC at ff, build/force/model-ff)
XMs1 rt vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42
XMs2 rt refd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XCs rt vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
XMs3 stb rt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMs4 stb rt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* fh = NAND(sb, hqb) = upper OR lower OR hq: high while a force or its hold lasts; minimum pfets, 2x
* nfets for the series pair. The restart edge runs pr -> hqb -> fh -> blankb -> rst
XMh11 fh sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMh12 fh hqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMh13 fh sb fhm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMh14 fhm hqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* fb's copy of refd's added load (the first two inverters of the chain, the second's output open), so
* refd and fb still see equal loads (design review DR-7)
XMh17 fc1 fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh18 fc1 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMh19 fc2 fc1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMh20 fc2 fc1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
* and a copy of the refd-stopped reset nfet's gate (source and drain on vss)
XMs5 vss fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* tu = NAND(qu, lowerb); up = NAND(tu, upperb): 2x nfets in series, minimum pfets
XMf5 tu qu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf6 tu lowerb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf7 tu qu tum vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf8 tum lowerb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* up drives the reshaper's input inverter (~3 fF): pfets 1.5x
XMf9 up tu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf10 up upperb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf11 up tu upm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf12 upm upperb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* td = NAND(qd, upperb); dn = NAND(td, lowerb): the same devices as the up side
XMf13 td qd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf14 td upperb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMf15 td qd tdm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf16 tdm upperb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf17 dn td vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf18 dn lowerb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XMf19 dn td dnm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMf20 dnm lowerb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
.ends pfd
