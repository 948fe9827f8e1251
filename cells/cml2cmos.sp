* cml2cmos: divider's Q output (CML, about 0.4 V a side below vdd) to a rail-to-rail clock for the
* multi-modulus divider (first TSPC stage, 10 fF), 1.35 to 1.61 GHz, duty 45 to 55 % (DR11).
* Input stage: lo_buf's stage 1 pair and current (equal I/Q loads on div2_cml). Then each side is AC-coupled
* into an inverter self-biased at its own trip point by an rppd feedback resistor, so the threshold
* tracks the inverter over process, supply and temperature and the duty stays near 50 %; a second
* inverter on each side squares the edges. ck is taken from the p side; the n side is its twin, so
* the input stage and the coupling see equal loads.
* Transistors: 3 (input stage) + 4 (self-biased inverters) + 4 (output inverters) = 11.
.subckt cml2cmos q_p q_n nbias vdd vss ck

* ---- input stage: lo_buf stage 1's devices and current (equal I/Q gate loads): 38 x I_unit, 8u/0.13u pair;
* rppd w=1u l=4.05u, about 1.1 kOhm. At ss_cold I_unit is 12.6 uA and the first cut's 730 Ohm gave the
* inverters 0.31 V peak-to-peak, too little to switch them (below). At ff_hot_low the pair now reaches
* triode at the swing's low end (a_p down to 0.35 V), which only limits the swing.
xmt  t  nbias vss vss sg13_lv_nmos w=2u l=1u m=38
xmia a_n q_p t vss sg13_lv_nmos w=8u l=0.13u
xmib a_p q_n t vss sg13_lv_nmos w=8u l=0.13u
xria vdd a_p vss rppd w=1u l=4.05u
xrib vdd a_n vss rppd w=1u l=4.05u

* ---- AC coupling: cap_cmim 10u x 10u = 150 fF, large against the 10 fF inverter gate
xcca a_p g_p cap_cmim w=10u l=10u
xccb a_n g_n cap_cmim w=10u l=10u

* ---- self-biased inverters: feedback rppd 20 kOhm (w=0.5u l=38u); with the inverter's gain of
* about 5 the input sees 3.3 kOhm, high-pass corner 0.3 GHz with 150 fF, well under 1.35 GHz.
* At ss_cold the trip point (0.58 V) leaves both devices near threshold, so an inverter gains about 1 at
* 1.6 GHz. With 1u/2u and the 730 Ohm input stage ck swung only 0.42 to 0.69 V there and lo_count did not
* count. Twice the width and the larger input swing give ck rail to rail at every corner and crossing.
xn1a b_n g_p vss vss sg13_lv_nmos w=2u l=0.13u
xp1a b_n g_p vdd vdd sg13_lv_pmos w=4u l=0.13u
xrfa g_p b_n vss rppd w=0.5u l=38u
xn1b b_p g_n vss vss sg13_lv_nmos w=2u l=0.13u
xp1b b_p g_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xrfb g_n b_p vss rppd w=0.5u l=38u

* ---- output inverters: same n/p ratio as the first ones, so their trip point matches the DC level
* that the self-bias sets; drives the MMD's pin, lo_count's clock gate and wire (about 20 fF)
xn2a ck  b_n vss vss sg13_lv_nmos w=2u l=0.13u
xp2a ck  b_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2b ckd b_p vss vss sg13_lv_nmos w=2u l=0.13u
xp2b ckd b_p vdd vdd sg13_lv_pmos w=4u l=0.13u

* ---- wire loads until drawn: 10 fF on CML nets, 2 fF per gate input on digital nets
cw_ap a_p vss 10f
cw_an a_n vss 10f
cw_gp g_p vss 4f
cw_gn g_n vss 4f
cw_bp b_p vss 4f
cw_bn b_n vss 4f
cw_ck ck vss 2f
cw_ckd ckd vss 2f
.ends cml2cmos
