* vcdl stand-in: a slew-limited stage per cell, tau = t_b + A/(1.063^code*(0.05 + vctrl)/0.95),
* t_b = 150 ps, A = 950 ps (code 0 at VDD/2: 1100 ps; code 15: 530 ps), K_dl = 4 ns/V at lock (Amrift architecture, loop
* equations, first cut). Taps are ideal comparators; the muxes are ideal and delay nothing.
.subckt bh_stage in out vctrl b0 b1 b2 b3 vdd vss
.param cs=1p
Bi vss x I = {cs}*v(vdd)/2/(150p + 902.5p/(pow(1.063, (v(b0)+2*v(b1)+4*v(b2)+8*v(b3))/v(vdd))*(0.05 + max(v(vctrl),0.05))))
+ *(max(tanh(40*(v(in)/v(vdd) - 0.5)), 0)*min(1, max(0, (v(vdd) - v(x))/0.02)) + min(tanh(40*(v(in)/v(vdd) - 0.5)), 0)*min(1, max(0, v(x)/0.02)))
Cx x vss {cs}
Bo out vss V = v(vdd)/2*(1 + tanh(40*(v(x)/v(vdd) - 0.5)))
.ends bh_stage
.subckt vcdl in vctrl ibl b0 b1 b2 b3 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8 fb refd icp vdd vss
X0 in c0 vctrl b0 b1 b2 b3 vdd vss bh_stage
X1 c0 t1 vctrl b0 b1 b2 b3 vdd vss bh_stage
X2 t1 t2 vctrl b0 b1 b2 b3 vdd vss bh_stage
X3 t2 t3 vctrl b0 b1 b2 b3 vdd vss bh_stage
X4 t3 t4 vctrl b0 b1 b2 b3 vdd vss bh_stage
X5 t4 t5 vctrl b0 b1 b2 b3 vdd vss bh_stage
X6 t5 t6 vctrl b0 b1 b2 b3 vdd vss bh_stage
X7 t6 t7 vctrl b0 b1 b2 b3 vdd vss bh_stage
X8 t7 t8 vctrl b0 b1 b2 b3 vdd vss bh_stage
Bfb fb vss V = v(s5) > v(vdd)/2 ? v(t5) : v(s6) > v(vdd)/2 ? v(t6) : v(s7) > v(vdd)/2 ? v(t7) : v(t8)
Erefd refd vss c0 vss 1
* icp sinks 25 uA*I_u/I_u(VDD/2)
Bicp icp vss I = 25u*(0.05 + max(v(vctrl),0.05))/0.95
Ribl ibl vdd 10k
.ends vcdl
