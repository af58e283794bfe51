Amrift behavioural loop: ideal line, PFD, pump and capacitor, beta = 0.27
* The reference that each transistor swap is checked against (Amrift architecture, "Loop
* equations"). Line: fb(t) = ref(t - d), d = T - K_dl*(vctrl - vmid), an ideal variable delay of the
* periodic reference (B-source). PFD: two XSPICE flops cleared 100 ps after both are set, held
* cleared until the first reference edge has passed (as the retime's blank does after the first
* request). Pump: I_cp*g_r into C, +50 % while a pulse lasts over 0.05*T. No lock detector: the
* starts (0.7 T, 1.3 T) lie in its active region. beta = g_r*I_cp*K_dl/C = 1.15*175u*4n/3p = 0.268.
* Run: benches/unit.sh benches/loop_behav.sp tt_025C_1v80   (start = +0.3; -0.3 with START=-0.3)
.param start=0.3
.param T=5n Kdl=4n C=3p Icp=175u gr=1.15 vmid={vdd/2}
.param vstart={vmid - start*T/Kdl}
.func dl(x) {max(0.3*T, min(1.7*T, T - Kdl*(x - vmid)))}
Vdd vdd 0 {vdd}

* reference: a square wave with rising edges at t = k*T, 60 ps edges, 50 % duty
Bref ref 0 V = {vdd}/2*(1 + tanh(20*sin(2*pi*time/{T})))
* line: the same wave delayed by d(vctrl)
Bfb fb 0 V = {vdd}/2*(1 + tanh(20*sin(2*pi*(time - dl(v(vctrl)))/{T})))

Ain [ref fb hold] [dref dfb dhold] adcb
.model adcb adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd+1m} rise_delay=1e-12 fall_delay=1e-12)
Vhold hold 0 PWL(0 {vdd} {0.5*T} {vdd} {0.5*T+10p} 0)
Ahi one d1
.model d1 d_pullup(load=0)
Aup one dref gnd dclr dup dupb dff1
Adn one dfb gnd dclr ddn ddnb dff1
.model dff1 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
Aboth [dup ddn] dboth and1
.model and1 d_and(rise_delay=100e-12 fall_delay=20e-12)
Aclr [dboth dhold] dclr or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)
Agnd gnd dgnd0
.model dgnd0 d_pulldown(load=0)
* boost: up or dn that has lasted 0.05*T
Aupd dup dupd dly1
Adnd ddn ddnd dly1
.model dly1 d_buffer(rise_delay={0.05*T} fall_delay=1e-12)
Aout [dup ddn dupd ddnd] [up dn upd dnd] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* pump into the loop capacitor; up raises vctrl (shorter delay)
Bcp 0 vctrl I = {gr*Icp}*(v(up)*(1 + 0.5*v(upd)) - v(dn)*(1 + 0.5*v(dnd)))
Cl vctrl 0 {C}
.ic v(vctrl)={vstart}
Bd dly 0 V = dl(v(vctrl))/{T}

.options method=trap
.tran 5p {46*T+1n} uic
.control
run
let vh = v(vdd)[0]/2
let k = 1
while k <= 45
  let tr = k*5e-9
  meas tran dk find v(dly) at=$&tr
  let e = abs(dk - 1)*100
  echo "cycle_err_pct_$&k = $&e"
  if k = 15
    let err15 = e
  end
  if k = 45
    let err45 = e
  end
  let k = k + 1
end
echo "err15_pct = $&err15"
echo "err45_pct = $&err45"
.endc
.end
