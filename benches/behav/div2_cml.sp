* Behavioural stand-in for div2_cml (loop development only): toggles on the tank's rising zero crossing (I)
* and on its falling one (Q); CML levels vdd - 0.4 V to vdd.
.subckt div2_cml in_p in_n nbias vdd vss i_p i_n q_p q_n
ein dif 0 in_p in_n 1
ain [dif] [dclk] adc_d2
.model adc_d2 adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
ainv dclk dclkn dinv2
.model dinv2 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
* toggle flops: D = own inverted output
ati di2n dclk nul nul di2 di2n dffd2
atq dq2n dclkn nul nul dq2 dq2n dffd2
.model dffd2 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
anul nul dlo2
.model dlo2 d_pulldown(load=0)
aout [di2 di2n dq2 dq2n] [ip0 in0 qp0 qn0] dac_d2
.model dac_d2 dac_bridge(out_low=-0.4 out_high=0 t_rise=30e-12 t_fall=30e-12)
eip i_p vdd ip0 0 1
ein2 i_n vdd in0 0 1
eqp q_p vdd qp0 0 1
eqn q_n vdd qn0 0 1
.ends div2_cml
