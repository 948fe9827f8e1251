* Behavioural stand-in for pfd_sr (loop development only; never in a signed-off deck).
* XSPICE flip-flops and delays, every delay set explicitly: tau1 = 0.45 ns, tau2 = 1.95 ns.
.subckt pfd_sr ref div sel_r sel_d vdd vss up upb dn dnb mclk rck
aref [ref div sel_r sel_d] [dref ddiv dselr dseld] adc_pfd
.model adc_pfd adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
aup one dref nul r_up dup dupb dff_pfd
adn one ddiv nul r_dn ddn ddnb dff_pfd
.model dff_pfd d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)
aone one d_hi
.model d_hi d_pullup(load=0)
anul nul d_lo
.model d_lo d_pulldown(load=0)
aand [dup ddn] r0 and_pfd
.model and_pfd d_and(rise_delay=50e-12 fall_delay=50e-12)
* short (tau1) and long (tau1 + tau2) copies of the common reset
as1 r0 rs buf_t1
.model buf_t1 d_buffer(rise_delay=0.45e-9 fall_delay=0.45e-9)
al1 r0 rl buf_t12
.model buf_t12 d_buffer(rise_delay=2.4e-9 fall_delay=2.4e-9)
* reference flop's reset: long when sel_r; divider flop's reset: long when sel_d
amr1 [rl dselr] mr1 and0
amr2 [rs dselr_n] mr2 and0
ainvr dselr dselr_n inv0
aor1 [mr1 mr2] r_up or0
amd1 [rl dseld] md1 and0
amd2 [rs dseld_n] md2 and0
ainvd dseld dseld_n inv0
aor2 [md1 md2] r_dn or0
.model and0 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or0 d_or(rise_delay=1e-12 fall_delay=1e-12)
.model inv0 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
* mclk: reference falling edge (+ tau2 replica when the divider lags); rck: divider (+ replica when it leads)
amc0 dref drefn inv0
amcd drefn drefn_d buf_t2
.model buf_t2 d_buffer(rise_delay=1.95e-9 fall_delay=1.95e-9)
amc1 [drefn_d dseld dselr_n] mc1 and3
.model and3 d_and(rise_delay=1e-12 fall_delay=1e-12)
amc2 [drefn mcsel_n] mc2 and0
amcs [dseld dselr_n] mcsel and0
amcsn mcsel mcsel_n inv0
aormc [mc1 mc2] dmclk or0
arcd ddiv ddiv_d buf_t2
arc1 [ddiv_d rcsel] rc1 and0
arcs [dselr dseld_n] rcsel and0
arcsn rcsel rcsel_n inv0
arc2 [ddiv rcsel_n] rc2 and0
aorrc [rc1 rc2] drck or0
aout [dup dupb ddn ddnb dmclk drck] [up upb dn dnb mclk rck] dac_pfd
.model dac_pfd dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends pfd_sr
