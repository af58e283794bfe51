* Behavioural stand-ins, shared models: XSPICE bridges and gates with explicit, small delays
* (XSPICE's defaults are 1 ns). These files close the loop before the transistor blocks exist;
* a deck .includes a stand-in ahead of cells/amrift.spice, and ngspice keeps the first definition.
.model bh_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd+1m} rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.model bh_dff d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bh_and d_and(rise_delay=20e-12 fall_delay=20e-12)
.model bh_or d_or(rise_delay=20e-12 fall_delay=20e-12)
.model bh_inv d_inverter(rise_delay=20e-12 fall_delay=20e-12)
.model bh_buf d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model bh_hi d_pullup(load=0)
.model bh_lo d_pulldown(load=0)
