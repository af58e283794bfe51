* swdet stand-in: flops on ref falling hold the old sel; fup while the live N is above the old,
* fdn while below, so both clear on the next ref falling edge.
.subckt swdet s5 s6 s7 s8 ref fup fdn vdd vss
Ain [s5 s6 s7 s8 ref] [n5 n6 n7 n8 dref] bh_adc
Aiv dref drefb bh_inv
Alo lo0 bh_lo
Ao5 n5 drefb lo0 lo0 o5 o5b bh_dff
Ao6 n6 drefb lo0 lo0 o6 o6b bh_dff
Ao7 n7 drefb lo0 lo0 o7 o7b bh_dff
Ao8 n8 drefb lo0 lo0 o8 o8b bh_dff
* N rose: new 6 and old 5, new 7 and old 5 or 6, new 8 and old 5, 6 or 7
Ao56 [o5 o6] o56 bh_or
Ao567 [o56 o7] o567 bh_or
Ao678 [o6 o7] o67 bh_or
Ao6785 [o67 o8] o678 bh_or
Ao78 [o7 o8] o78 bh_or
Ar6 [n6 o5] r6 bh_and
Ar7 [n7 o56] r7 bh_and
Ar8 [n8 o567] r8 bh_and
Ar [r6 r7 r8] dfu bh_or
Af5 [n5 o678] f5 bh_and
Af6 [n6 o78] f6 bh_and
Af7 [n7 o8] f7 bh_and
Af [f5 f6 f7] dfd bh_or
Aout [dfu dfd] [fup fdn] bh_dac
.ends swdet
