* Behavioural stand-in for the mmd parent (loop development only; never in a signed-off deck).
* XSPICE gates, every delay set explicitly: a 4-bit down-counter on ck that loads P (a word below 4 loads
* 4..7) at the last ck edge of each output cycle, as the transistor divider samples P near its cycle's end;
* fdiv is high for the first two ck periods of a cycle. (One d_cosim instance a deck: the MASH has it.)
.subckt mmd ck p3 p2 p1 p0 vdd vss fdiv
ain [ck p3 p2 p1 p0] [dck dp3 dp2 dp1 dp0] adc_mmd
.model adc_mmd adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
.model ff_m d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model inv_m d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_m d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_m d_or(rise_delay=1e-12 fall_delay=1e-12)
.model xor_m d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model nor_m d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model lo_m d_pulldown(load=0)
anul nul lo_m
* state
aq0 d0 dck nul nul q0 q0n ff_m
aq1 d1 dck nul nul q1 q1n ff_m
aq2 d2 dck nul nul q2 q2n ff_m
aq3 d3 dck nul nul q3 q3n ff_m
* term: count 0 or 1 -> load at this edge
aterm [q3 q2 q1] term nor_m
atermn term termn inv_m
* decrement: n0 = !q0, borrows b1 = !q0, b2 = b1 & !q1, b3 = b2 & !q2
ab2 [q0n q1n] b2 and_m
ab3 [b2 q2n] b3 and_m
an1 [q1 q0n] n1 xor_m
an2 [q2 b2] n2 xor_m
an3 [q3 b3] n3 xor_m
* load value: p with bit 2 forced when p < 4
ap3n dp3 dp3n inv_m
ap2l [dp2 dp3n] pl2 or_m
* next = term ? load : decrement
al0 [term dp0] l0 and_m
ak0 [termn q0n] k0 and_m
ad0 [l0 k0] d0 or_m
al1 [term dp1] l1 and_m
ak1 [termn n1] k1 and_m
ad1 [l1 k1] d1 or_m
al2 [term pl2] l2 and_m
ak2 [termn n2] k2 and_m
ad2 [l2 k2] d2 or_m
al3 [term dp3] l3 and_m
ak3 [termn n3] k3 and_m
ad3 [l3 k3] d3 or_m
* fdiv: two ck periods after each load
ah1 term dck nul nul h1 h1n ff_m
ah2 h1 dck nul nul h2 h2n ff_m
af [h1 h2] dfdiv or_m
aout [dfdiv] [fdiv] dac_mmd
.model dac_mmd dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends mmd
