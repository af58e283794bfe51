* combiner stand-in: each enabled tap's rising edge makes a 150 ps pulse; their OR toggles out
.model bh_pw d_inverter(rise_delay=150e-12 fall_delay=150e-12)
.model bh_tff d_tff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12)
.subckt combiner t1 t2 t3 t4 t5 t6 t7 t8 e1 e2 e3 e4 e5 e6 e7 e8 out vdd vss
Ain [t1 t2 t3 t4 t5 t6 t7 t8 e1 e2 e3 e4 e5 e6 e7 e8] [a1 a2 a3 a4 a5 a6 a7 a8 f1 f2 f3 f4 f5 f6 f7 f8] bh_adc
Ad1 a1 a1b bh_pw
Ad2 a2 a2b bh_pw
Ad3 a3 a3b bh_pw
Ad4 a4 a4b bh_pw
Ad5 a5 a5b bh_pw
Ad6 a6 a6b bh_pw
Ad7 a7 a7b bh_pw
Ad8 a8 a8b bh_pw
Ap1 [a1 a1b f1] p1 bh_and
Ap2 [a2 a2b f2] p2 bh_and
Ap3 [a3 a3b f3] p3 bh_and
Ap4 [a4 a4b f4] p4 bh_and
Ap5 [a5 a5b f5] p5 bh_and
Ap6 [a6 a6b f6] p6 bh_and
Ap7 [a7 a7b f7] p7 bh_and
Ap8 [a8 a8b f8] p8 bh_and
Aor [p1 p2 p3 p4 p5 p6 p7 p8] pp bh_or
Ahi hi0 bh_hi
Alo lo0 bh_lo
At hi0 pp lo0 lo0 q qb bh_tff
Aout [q] [out] bh_dac
.ends combiner
