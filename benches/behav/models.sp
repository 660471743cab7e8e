* Behavioural stand-in (not a product block): see benches/behav/README.md.
* XSPICE models shared by the stand-ins; delays are set explicitly (the default is 1 ns).
.model bh_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=8p t_fall=8p)
.model bh_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model bh_and d_and(rise_delay=15p fall_delay=15p)
.model bh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bh_one d_pullup
.model bh_div d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
