* Behavioural stand-in for retime (loop development only): four flops on rck rising, 100 ps clock to output.
.subckt retime d3 d2 d1 d0 rck vdd vss q3 q2 q1 q0
ain [d3 d2 d1 d0 rck] [dd3 dd2 dd1 dd0 drck] adc_rt
.model adc_rt adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
a3 dd3 drck nul nul dq3 dq3n dff_rt
a2 dd2 drck nul nul dq2 dq2n dff_rt
a1 dd1 drck nul nul dq1 dq1n dff_rt
a0 dd0 drck nul nul dq0 dq0n dff_rt
.model dff_rt d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 rise_delay=1e-12 fall_delay=1e-12)
anul nul dlo_rt
.model dlo_rt d_pulldown(load=0)
aout [dq3 dq2 dq1 dq0] [q3 q2 q1 q0] dac_rt
.model dac_rt dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends retime
