* retime: reference-edge retiming of band, sel and en; bank A (band, sel, en1..4) on a ref rise once per request, bank B (en5..8) on the line edge's t4 rise; en1 skip when N falls; blank, the PFD's hold and restart; reset.
* Bits (doc/interfaces.md): d0..d3 = band b0..b3, d4..d7 = s5..s8, d8..d15 = e1..e8; q likewise.
* Request: flop EN (clocked on the ref fall) takes req.!reqd; bank A's clock gclk = ref.EN, so bank A
*   captures on the first ref rise after EN has seen req high (the next rise when req rises in the first
*   half of a period), once: flop R (ref rise) sets reqd on that edge and clears it when req is low.
*   EN changes only while ref is low, so gclk is a clean copy of one ref pulse.
* Bank A delay from the ref rise: ref -> gclk (NAND, inverter) -> dff -> one output inverter (the flops hold
*   inverted bits): 232 to 332 ps tt, 303 to 423 ss, 182 to 263 ff into band 40 fF, sel 20 fF, en 3 fF
*   (bench benches/unit/retime.sp; limit 150 to 450); no delay cells added. Bank B: 267 to 304 ps after t4
*   at tt (358 to 396 ss, 211 to 244 ff).
* t0 below is the capturing ref rise; ta toggles on each capture (bank A's clock).
* Bank B loads on the t4 rise of the line edge launched at t0 (the new edge), never on the edge launched a
*   period before (the old edge), which passes tap 4 at t0 - T + 5 d_old / N_old: before t0 for N_old = 8 or
*   7 (-0.14 T at the top of their active regions), but at t0 for N_old = 5 at lock and after it when the
*   line is slower (up to 0.28 T for N = 5, and for N = 6 above 1.2 T). So for an old N of 6 or 5 bank B
*   first waits for a t4 fall after the capture (the old edge's: 0.17 T or more after t0 for d_old down to
*   0.86 T, and before the new edge's rise, since edges keep their order in the line). Flop TF copies ta on
*   every t4 fall; flop TB copies tn on every t4 rise, tn = ta if the N before the capture was 8 or 7, tf if
*   6 or 5; flop X78 holds that (sel in {7, 8} as of the last t4 rise: before the sel move, or on the old
*   edge, where either value leads to the same load). Bank B (e5..e8, e1B) loads while tn != tb. No flop
*   samples a signal that moves at t0 on the old edge's t4 rise near t0 (tf moves on t4 falls).
* blank (to the pfd) = enf + (ta XOR tsel): high from the ref fall before the capture (EN set, half a period
*   before the multiplexer moves) to the PFD's restart, which must follow the last stale fb edge and precede
*   the first edge of the next pair (the refd of t0 + T or the new edge's fb) for every change and every line
*   delay in the new N's active region (design review RL-3):
*   - new N = 8 or 7: tsel = tb: the restart follows the new edge's t4 rise (with bank B), or enf's fall
*     after the ref fall if that is later. The old edge runs N_old stages ahead of the new one (at lock), so
*     the last stale fb edge (the old edge at tap N_new) passes when the new edge passes tap N_new - N_old,
*     3 at most: a stage or more before t4. The next refd comes a stage (cell 0) after T, t4 five stages
*     after t0: 4 tau stays under T - 0.9 ns up to d = 1.37 T (N = 8).
*   - new N = 6 or 5: tsel = tr, a copy of ta taken on the ref fall after t0 delayed by a four-inverter chain
*     (two at L 0.5 um). Stale edges are over by about 2.6 ns (5 -> 6 at the top of N = 6's region: the
*     old edge one stage ahead), and the next pair's first edge comes at 0.58 T + tau or later (own fb at
*     the bottom of N = 5's region). A t4 restart would pass the next refd: 4 tau > T - 0.2 ns above
*     d = 1.2 T at N = 5, 1.44 T at N = 6.
*   tb and tr both equal ta before a capture, so tsel holds when sel (and with it the choice) moves.
*   The pfd's rst falls (benches/restart.sp, restart R): new N 6 or 5, 0.76 to 0.87 ns after the ref fall
*   at tt (0.99 to 1.11 ss, 0.60 to 0.68 ff; the two values are ta's two polarities); new N 8 or 7, about
*   0.55 (tt) to 0.74 ns (ss) after t4.
* en1 skip: if the new sel's N is below the old (fell), e1A captures 0; on the bank-B load e1B takes
*   d8.!en1, and e1B high forces e1A (through its rn: the flop holds the inverted bit) for one period;
*   so en1 = d8 from that t4 edge on (it rises 519 ps after t4 at tt, 692 ss, 397 ff).
* rn low: band = 8, sel = 8, en = 0, blank = 0, no pending request.
* The logic must hold d0..d11 over the capturing ref rise, d8 and d12..d15 up to the new edge's t4 rise
*   (1.3 T after t0 at most), and keep req steady around the ref fall (EN samples it there) and the ref
*   rise (R). Requests at least 3 T apart (the logic spaces them 4 ticks, 16 T).
* Device figures: doc/tables.md (minimum inverter 0.42/1: fo1 22 ps, fo4 70 ps, input 1.8 fF; gate
* 1.27 fF/um n, 1.05 fF/um p) and the dff bench (clock 3.3 fF, clock-to-q 61/82 ps tt).
.subckt retime ref t4 req rn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 blank vdd vss
* ---- clocks ----
* gb = NAND(ref, enf) straight from the ref pin (3.2 fF), so gclk is 2 gates after ref; enf moves only
* after refn has risen (EN's clock), when ref is already low at this gate, so gclk has no runt.
* nfets 1.26 each for the series pair, pfets 1.5: it drives the gclk inverter (7 fF)
XMg1n gb ref gx vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1
XMg2n gx enf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1
XMg1p gb ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
XMg2p gb enf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
* gclk = not gb: 13 flop clocks (13 x 3.3 = 43 fF, dff bench); 1.68/4 inverter, about fo6 (75 ps)
XMg3n gclk gb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
XMg3p gclk gb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
* refn = not ref clocks EN (on the ref fall) and drives clkA's inverter and the ref-fall chain: minimum
XMk1n refn ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk1p refn ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* clkA = not refn clocks R on the ref rise: minimum
XMk2n clka refn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk2p clka refn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* t4n = not t4: the t4 pin sees one minimum inverter, like the other taps' flop clocks; t4n clocks TF (on the
* t4 fall) and drives clkB's inverter (6.5 fF)
XMk4n t4n t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMk4p t4n t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* clkB = not t4n: 7 flop clocks (23 fF): 0.84/2
XMk5n clkb t4n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMk5p clkb t4n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
* rfd: the ref fall delayed, clocks TR: refn -> minimum inverter -> two L 0.5 inverters -> minimum inverter
* (sharp edge into the flop). The L 0.5 pair sets the delay so that the PFD restarts 0.76 to 0.87 ns after
* the ref fall at tt (0.60 to 1.11 over the corners): after the last stale edge (2.6 ns after t0 at most)
* and before the next pair (3.7 ns or later: the own fb at the bottom of N = 5's region); with L 0.65 it was
* 0.89 to 1.0 ns at tt
XMh1n rf1 refn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMh1p rf1 refn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMh2n rf2 rf1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMh2p rf2 rf1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMh3n rf3 rf2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMh3p rf3 rf2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
XMh4n rfd rf3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMh4p rfd rf3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* ---- reset: rnr = buffered rn into 24 flops' rn or sn (2 NAND inputs each, about 57 fF) ----
XMr1n rnb rn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMr1p rnb rn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMr2n rnr rnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMr2p rnr rnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1
* ---- request: R (q = rdn, qb = reqd; D = OAI21(reqd, enf; req) = not next reqd), EN (D = req.!reqd) ----
XR rdd clka vdd rnr rdn reqd vdd vss dff
XEN end refn rnr vdd enf enfb vdd vss dff
* reqb = not req: minimum
XMq1n reqb req vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMq1p reqb req vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* rdd = not((reqd + enf).req): minimum, it has a period to settle
XMq2n rdd req qx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMq3n qx reqd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMq4n qx enf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMq2p rdd req vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMq3p qy reqd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMq4p rdd enf qy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* end = NOR(reqb, reqd) = req.!reqd: minimum
XMq5n end reqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMq6n end reqd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMq5p qz reqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMq6p end reqd qz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* ---- fell = new N below old N = d4.(o6+o7+o8) + d5.(o7+o8) + d6.o8, old sel one-hot ----
* The flops hold inverted bits (a4 = !o5 ... a7 = !o8, a4b = o5 ... a7b = o8).
* o6+o7+o8 = !o5 = a4; o7+o8 = x78 = NOR(o5, o6) = NOR(a4b, a5b); minimum gates, static between requests
XMx1n x78 a4b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMx2n x78 a5b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMx1p xy a4b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMx2p x78 a5b xy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
* fellb = AOI222(d4.a4, d5.x78, d6.a7b): minimum nfets, 3-high pfet stack at 1.26
XMf1n fellb d4 fx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf2n fx1 a4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf3n fellb d5 fx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf4n fx2 x78 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf5n fellb d6 fx3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf6n fx3 a7b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMf1p fy1 d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMf2p fy1 a4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMf3p fy2 d5 fy1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMf4p fy2 x78 fy1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMf5p fellb d6 fy2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMf6p fellb a7b fy2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
* d8b = not d8 (for e1B): minimum
XMe1n d8b d8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMe1p d8b d8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* e1n = NAND(d8, fellb) = not(d8.!fell), bank A's en1 input (stored inverted like every bit): minimum
XMe2n e1n d8 ey vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMe3n ey fellb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMe2p e1n d8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMe3p e1n fellb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
* ---- data inputs, inverted (dn = not d): each flop holds the inverted bit and one output inverter
* restores it, one gate less after the clock than two output inverters; minimum (d is static) ----
XMi0n dn0 d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi0p dn0 d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi1n dn1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi1p dn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi2n dn2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi2p dn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi3n dn3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi3p dn3 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi4n dn4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi4p dn4 d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi5n dn5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi5p dn5 d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi6n dn6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi6p dn6 d6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi7n dn7 d7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi7p dn7 d7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi9n dn9 d9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi9p dn9 d9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi10n dn10 d10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi10p dn10 d10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi11n dn11 d11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi11p dn11 d11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi12n dn12 d12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi12p dn12 d12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi13n dn13 d13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi13p dn13 d13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi14n dn14 d14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi14p dn14 d14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMi15n dn15 d15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMi15p dn15 d15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* ---- bank A (gclk), inverted bits: reset sets every flop (q = 0 out) except b3 and s8 (q = 1 out);
* en1's flop is reset (out 1) by e1B; ta toggles ----
XA0 dn0 gclk vdd rnr a0 a0b vdd vss dff
XA1 dn1 gclk vdd rnr a1 a1b vdd vss dff
XA2 dn2 gclk vdd rnr a2 a2b vdd vss dff
XA3 dn3 gclk rnr vdd a3 a3b vdd vss dff
XA4 dn4 gclk vdd rnr a4 a4b vdd vss dff
XA5 dn5 gclk vdd rnr a5 a5b vdd vss dff
XA6 dn6 gclk vdd rnr a6 a6b vdd vss dff
XA7 dn7 gclk rnr vdd a7 a7b vdd vss dff
XA8 e1n gclk e1bb rnr a8 a8b vdd vss dff
XA9 dn9 gclk vdd rnr a9 a9b vdd vss dff
XA10 dn10 gclk vdd rnr a10 a10b vdd vss dff
XA11 dn11 gclk vdd rnr a11 a11b vdd vss dff
XTA tab gclk rnr vdd ta tab vdd vss dff
* ---- the PFD's blank: tsel = s78 ? tb : tr, blank = ta XOR tsel ----
* s78 = new sel in {7, 8} = s7 + s8 = NAND(a6, a7) (bank A holds inverted bits), s78b its complement: minimum,
* static between captures
XMs1n s78 a6 sx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMs2n sx a7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMs1p s78 a6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMs2p s78 a7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMs3n s78b s78 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMs3p s78b s78 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* tselb = AOI22(s78.tb, s78b.tr); tsel = not tselb: series nfets 0.64 (as swdet's AOI), pfets 1; minimum inverter
XMt1n tselb s78 tx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMt2n tx1 tb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMt3n tselb s78b tx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMt4n tx2 tr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMt1p ty s78 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMt2p ty tb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMt3p tselb s78b ty vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMt4p tselb tr ty vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMt5n tsel tselb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMt5p tsel tselb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* blankb = AOI221(ta.tselb, tab.tsel, enf) = not(enf + (ta XOR tsel)): enf (EN, high from the ref fall before
* the capture to the ref fall after it) holds the PFD from half a period before t0, long before sel moves
* the multiplexer (150 to 450 ps after t0; through the XOR alone blank rose with the mux's move); ta XOR
* tsel, high from about 150 ps after t0, holds it on to the restart. ta and tsel never move together, and
* enf falls only after ta has toggled. Series nfets 0.64, enf's nfet 0.42; 3-high pfet stack at 2
XMb1n blankb ta bx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMb2n bx1 tselb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMb3n blankb tab bx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMb4n bx2 tsel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMb6n blankb enf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMb1p by ta vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMb2p by tselb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMb3p bz tab by vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMb4p bz tsel by vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMb6p blankb enf bz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
* blank drives the pfd's blank input (1.8 fF) and its wire: 0.64/1.5 inverter
XMb5n blank blankb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMb5p blank blankb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
* ---- bank B's load: tn = o78 ? ta : tf, ldb = tn XOR tb ----
* tnb = AOI22(o78.ta, o78b.tf), tn = not tnb: as tselb
XMv1n tnb o78 nx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMv2n nx1 ta vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMv3n tnb o78b nx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMv4n nx2 tf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMv1p ny o78 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMv2p ny ta vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMv3p tnb o78b ny vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMv4p tnb tf ny vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMv5n tn tnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMv5p tn tnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* ldbb = AOI22(tn.tbb, tnb.tb) = not(tn XOR tb) drives 4 hold-mux TG pairs, e1B's NOR and ldb's inverter (8 fF);
* ldb = not ldbb: the 4 TG pairs' other gates (4 fF), 0.64/1.5
XMl1n ldbb tn lx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMl2n lx1 tbb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMl3n ldbb tnb lx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMl4n lx2 tb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMl1p ly tn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMl2p ly tbb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMl3p ldbb tnb ly vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMl4p ldbb tb ly vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMl5n ldb ldbb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMl5p ldb ldbb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1
* TF: ta on every t4 fall; TR: ta on every delayed ref fall; X78: s78 on every t4 rise (set on reset: sel = 8)
XTF ta t4n rnr vdd tf tfb vdd vss dff
XTR ta rfd rnr vdd tr trb vdd vss dff
XX78 s78 clkb vdd rnr o78 o78b vdd vss dff
* ---- bank B (clkB = t4): en5..8 (inverted, set on reset) through hold muxes (minimum TG pairs, d while
* ldb, q otherwise), e1B, tb ----
XMm12a dn12 ldb m12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm12b dn12 ldbb m12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMm12c b12 ldbb m12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm12d b12 ldb m12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMm13a dn13 ldb m13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm13b dn13 ldbb m13 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMm13c b13 ldbb m13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm13d b13 ldb m13 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMm14a dn14 ldb m14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm14b dn14 ldbb m14 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMm14c b14 ldbb m14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm14d b14 ldb m14 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMm15a dn15 ldb m15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm15b dn15 ldbb m15 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMm15c b15 ldbb m15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMm15d b15 ldb m15 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XB12 m12 clkb vdd rnr b12 b12b vdd vss dff
XB13 m13 clkb vdd rnr b13 b13b vdd vss dff
XB14 m14 clkb vdd rnr b14 b14b vdd vss dff
XB15 m15 clkb vdd rnr b15 b15b vdd vss dff
* e1B: D = NOR3(ldbb, d8b, a8b) = ldb.d8.!en1 (a8b = en1); minimum nfets, 3-high pfet stack at 1.26
XMn1n e1bd ldbb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMn2n e1bd d8b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMn3n e1bd a8b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMn1p ny1 ldbb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMn2p ny2 d8b ny1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XMn3p e1bd a8b ny2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
XE1B e1bd clkb rnr vdd e1b e1bb vdd vss dff
XTB tn clkb rnr vdd tb tbb vdd vss dff
* ---- outputs: one inverter from each flop's q (the flop holds the inverted bit) ----
* band b0..b3 go to the ten delay cells' band legs (estimate 40 fF): 1.68/4, fo6 (about 75 ps)
XMo0n q0 a0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
XMo0p q0 a0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XMo1n q1 a1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
XMo1p q1 a1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XMo2n q2 a2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
XMo2p q2 a2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XMo3n q3 a3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
XMo3p q3 a3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
* sel s5..s8 go to both fbmux, cp, swdet, lockdet (estimate 20 fF): 0.84/2, fo6
XMo4n q4 a4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMo4p q4 a4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMo5n q5 a5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMo5p q5 a5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMo6n q6 a6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMo6p q6 a6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMo7n q7 a7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMo7p q7 a7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
* en e1..e8 go to one combiner enable gate each (estimate 3 fF): minimum inverters
XMo8n q8 a8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo8p q8 a8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMo9n q9 a9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo9p q9 a9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMo10n q10 a10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo10p q10 a10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMo11n q11 a11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo11p q11 a11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMo12n q12 b12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo12p q12 b12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMo13n q13 b13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo13p q13 b13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMo14n q14 b14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo14p q14 b14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMo15n q15 b15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMo15p q15 b15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends retime
