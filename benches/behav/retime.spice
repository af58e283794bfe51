* retime stand-in: r1 samples req on ref rising; bank A (band, sel, en1..4) loads on the ref edge
* where req is high and r1 low (once per request: a hold mux on each flop), 300 ps after the edge;
* pend (= blank) runs from that edge to the next t4 rising, which loads bank B (en5..8); en1 is
* held low while pend is high if N fell. rn low: sel = 8, band = 8, en = 0, blank low.
.model bh_dffa d_dff(clk_delay=300e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12)
.subckt bh_hold x y ld ldb m
Aa [x ld] a bh_and
Ab [y ldb] b bh_and
Ao [a b] m bh_or
.ends bh_hold
.subckt retime ref t4 req rn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 blank vdd vss
Ain [ref t4 req rn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15]
+ [dref dt4 dreq drn x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15] bh_adc
Alo lo0 bh_lo
Ainr drn rst bh_inv
Ar1 dreq dref lo0 rst r1 r1b bh_dff
Aload [dreq r1b] ld bh_and
Aldb ld ldb bh_inv
* N fell: new sel (x4..x7 = s5..s8) below the old (y4..y7)
Ao67 [y5 y6] o67 bh_or
Ao678 [o67 y7] o678 bh_or
Ao78 [y6 y7] o78 bh_or
Af5 [x4 o678] f5 bh_and
Af6 [x5 o78] f6 bh_and
Af7 [x6 y7] f7 bh_and
Af [f5 f6 f7] fell bh_or
Xmf fell fq ld ldb mf bh_hold
Afl mf dref lo0 rst fq fqb bh_dff
Xm0 x0 y0 ld ldb m0 bh_hold
Xm1 x1 y1 ld ldb m1 bh_hold
Xm2 x2 y2 ld ldb m2 bh_hold
Xm3 x3 y3 ld ldb m3 bh_hold
Xm4 x4 y4 ld ldb m4 bh_hold
Xm5 x5 y5 ld ldb m5 bh_hold
Xm6 x6 y6 ld ldb m6 bh_hold
Xm7 x7 y7 ld ldb m7 bh_hold
Xm8 x8 y8 ld ldb m8 bh_hold
Xm9 x9 y9 ld ldb m9 bh_hold
Xm10 x10 y10 ld ldb m10 bh_hold
Xm11 x11 y11 ld ldb m11 bh_hold
Aa0 m0 dref lo0 rst y0 y0b bh_dffa
Aa1 m1 dref lo0 rst y1 y1b bh_dffa
Aa2 m2 dref lo0 rst y2 y2b bh_dffa
Aa3 m3 dref rst lo0 y3 y3b bh_dffa
Aa4 m4 dref lo0 rst y4 y4b bh_dffa
Aa5 m5 dref lo0 rst y5 y5b bh_dffa
Aa6 m6 dref lo0 rst y6 y6b bh_dffa
Aa7 m7 dref rst lo0 y7 y7b bh_dffa
Aa8 m8 dref lo0 rst y8 y8b bh_dffa
Aa9 m9 dref lo0 rst y9 y9b bh_dffa
Aa10 m10 dref lo0 rst y10 y10b bh_dffa
Aa11 m11 dref lo0 rst y11 y11b bh_dffa
* pend = a & !b: a marks the cycle after a capture, b the first t4 rising edge in it
Apa ld dref lo0 rst pa pab bh_dff
Apb pa dt4 lo0 rst pb pbb bh_dff
Apend [pa pbb] pend bh_and
Apendb pend pendb bh_inv
Xm12 x12 y12 pend pendb m12 bh_hold
Xm13 x13 y13 pend pendb m13 bh_hold
Xm14 x14 y14 pend pendb m14 bh_hold
Xm15 x15 y15 pend pendb m15 bh_hold
Ab12 m12 dt4 lo0 rst y12 y12b bh_dff
Ab13 m13 dt4 lo0 rst y13 y13b bh_dff
Ab14 m14 dt4 lo0 rst y14 y14b bh_dff
Ab15 m15 dt4 lo0 rst y15 y15b bh_dff
Ask [pend fq] skip bh_and
Askb skip skipb bh_inv
Ae1 [y8 skipb] e1 bh_and
Aout [y0 y1 y2 y3 y4 y5 y6 y7 e1 y9 y10 y11 y12 y13 y14 y15 pend]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 blank] bh_dac
.ends retime
