* Behavioural stand-in for cml2cmos (loop development only): a comparator with a 30 ps edge.
.subckt cml2cmos q_p q_n nbias vdd vss ck
ed dif 0 q_p q_n 1
ad [dif] [dck] adc_c2c
.model adc_c2c adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
ao [dck] [ck] dac_c2c
.model dac_c2c dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.ends cml2cmos
