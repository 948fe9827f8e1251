* div2_cml: CML divide-by-two after the LC oscillator (master-slave, two CML latches, rppd loads).
* in_p/in_n are the tank nodes: DC at vdd (coil centre tap), 0.25 to 0.6 V peak a side. They are
* AC-coupled (cap_cmim) onto the clock pairs, whose gates sit at vb, about vdd - 0.12 V (tt), from two
* stacked NMOS diodes fed through rppd from vdd: vb follows the clock devices' Vgs over process and
* temperature (vdd - 0.08 V at ss_hot, vdd - 0.16 V at ff_cold). DC-coupled, with the gates at vdd,
* the tail node sat at 0.2 V (data pair source), both clock devices stayed on, the clock could not
* steer and the latches never divided (failure note).
* Sensitivity (RV1): the latches are sized so that the divider, with its clock balanced, oscillates by
* itself near the middle of its output band (about 2.0 GHz at ss_hot, 2.3 at ff_cold: two latches in a ring,
* each a pole held near the origin by its hold pair); an input near twice that frequency then only has to
* pull the ring into step, not switch the tails. 0.7 of the first cut's tail current into 1.7 times its
* load resistance keeps the latch gain and swing and lowers gm / C, which set that frequency: the first cut
* (1.0 mA, 420 Ohm) ran by itself near 3.1 GHz and needed 1.2 to 1.6 V peak-to-peak of tank swing at 3 GHz,
* ss_hot. Less current (0.5 mA into 980 Ohm: 1.46 GHz, 0.28 V at most at ss_hot) was more sensitive still,
* but its slower Q edges left cml2cmos's ck at 0.04 to 1.07 V with the divider's pin at ss_hot, 1.63 GHz, and
* the ratio sequence counted one period wrong; 0.7 mA gives 0.00 to 1.13 V, as the first cut did.
* Hold pairs half the data pairs' width stopped the ring altogether (its balanced state became stable).
* Tank load a side: 150 fF in series with about 50 fF (two clock gates plus wire): 38 fF measured.
* Outputs: i = master latch, q = slave latch (quadrature). I goes to lo_buf, Q to cml2cmos; both present
* one 8u/0.13u gate pair each (lo_buf stage 1, cml2cmos input stage), so the two carry equal loads.
* Transistors: 2 x (tail + clock pair + data pair + hold pair) + 2 (vb diodes) = 16.
.subckt div2_cml in_p in_n nbias vdd vss i_p i_n q_p q_n

* ---- input coupling and clock bias
* cap_cmim 10u x 10u = 150 fF: passes about 0.75 of the tank swing onto about 50 fF of gate and wire;
* at 0.6 V of tank swing the clock gates peak near vb + 0.45 V (1.55 V at ff_cold), Vgs up to 1.15 V
xcip in_p cp cap_cmim w=10u l=10u
xcin in_n cn cap_cmim w=10u l=10u
* vb = two diode Vgs (2u/1u at about 20 uA), fed by rppd 5k (w=0.5u l=9.6u) from vdd. The clock
* device needs about 0.9 V of Vgs at full current; vb this high keeps the tail node at 0.27 V (ss_hot)
* to 0.42 V (ff_cold), so the tail mirrors stay saturated. Lower clock bias made the delay fall with
* vdd: vb = vdd - 0.15 V gave -30 ps/V of div2+lo_buf delay at ss_hot (the tail mirrors' CLM and
* the stack nearer triode); vb = 0.6 vdd left the tail at 0.1 V. Higher, with 1u/1u diodes
* (vdd - 0.04 V at ss_hot), both clock devices stayed on at start-up and the divider stuck at
* balance at ss_hot (failure notes)
xrb1 vdd vb vss rppd w=0.5u l=9.6u
xmb1 vb vb vx vss sg13_lv_nmos w=2u l=1u
xmb2 vx vx vss vss sg13_lv_nmos w=2u l=1u
* vb held to vdd at RF: cap_cmim 10u x 10u = 150 fF, so supply steps move the clock gates with vdd
xcvb vdd vb cap_cmim w=10u l=10u
* bias resistors 10k (w=0.5u l=19u): high-pass corner 10k x 200 fF = 80 MHz, far under 2.6 GHz
xrbp cp vb vss rppd w=0.5u l=19u
xrbn cn vb vss rppd w=0.5u l=19u

* ---- master latch: tracks while in_p is high, holds while in_n is high; D = slave output inverted
* tail: 35 x I_unit = 0.7 mA; l=1u as the interface asks (nbias mirror, m= scales). With the 700 Ohm
* loads: 0.49 V a side fully switched
xmt1  t1  nbias vss vss sg13_lv_nmos w=2u l=1u m=35
* clock pair: 10u, about 20 fF a gate; wider raises the tank load over 40 fF (12u gave 41.8 fF)
xmc1a ct1 cp t1 vss sg13_lv_nmos w=10u l=0.13u
xmc1b ch1 cn t1 vss sg13_lv_nmos w=10u l=0.13u
* data pair: 16u (44 uA/um at full current) keeps Vgs low so the clock drain sits high; its gm over the
* node capacitance sets the ring's own frequency
xmd1a i_n q_n ct1 vss sg13_lv_nmos w=16u l=0.13u
xmd1b i_p q_p ct1 vss sg13_lv_nmos w=16u l=0.13u
* hold (cross-coupled) pair: same size as the data pair: at half the tail current its loop gain
* stays above 1 (the ring's balanced state unstable, so it runs by itself); 8u made it stable
xmh1a i_n i_p ch1 vss sg13_lv_nmos w=16u l=0.13u
xmh1b i_p i_n ch1 vss sg13_lv_nmos w=16u l=0.13u
* loads: rppd w=2u l=5.0u, about 700 Ohm (260 Ohm/sq plus the heads): 0.7 mA gives 0.49 V a side
xrl1a vdd i_p vss rppd w=2u l=5.0u
xrl1b vdd i_n vss rppd w=2u l=5.0u

* ---- slave latch: tracks while in_n is high; D = master output
xmt2  t2  nbias vss vss sg13_lv_nmos w=2u l=1u m=35
xmc2a ct2 cn t2 vss sg13_lv_nmos w=10u l=0.13u
xmc2b ch2 cp t2 vss sg13_lv_nmos w=10u l=0.13u
xmd2a q_n i_p ct2 vss sg13_lv_nmos w=16u l=0.13u
xmd2b q_p i_n ct2 vss sg13_lv_nmos w=16u l=0.13u
xmh2a q_n q_p ch2 vss sg13_lv_nmos w=16u l=0.13u
xmh2b q_p q_n ch2 vss sg13_lv_nmos w=16u l=0.13u
xrl2a vdd q_p vss rppd w=2u l=5.0u
xrl2b vdd q_n vss rppd w=2u l=5.0u

* ---- wire loads until drawn: 10 fF on each CML net
cw_ip i_p vss 10f
cw_in i_n vss 10f
cw_qp q_p vss 10f
cw_qn q_n vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_cp cp vss 10f
cw_cn cn vss 10f
.ends div2_cml
