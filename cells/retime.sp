* retime: four TSPC flops moving the MASH word into the divider's domain (lo_synth, IHP SG13G2, 1.2 V)
*
* q[3:0] = d[3:0] sampled on rck rising (DR1: the word changes half a reference period from the centre
* of the divider-edge window; rck is div, or div delayed by the tau2 replica in state (1,0)).
* Each bit is the true single-phase clock flop of Yuan and Svensson (9 devices) with an output inverter
* (2 devices): the inverter restores the inverted dynamic output and drives the divider's P input.
* Dynamic nodes hold for at most one reference period (6.9 ns): leakage is far too small to matter.
* Devices: 4 x 11 = 44.
* Wire loads cw_*: 2 fF per gate input.

.subckt retime d3 d2 d1 d0 rck vdd vss q3 q2 q1 q0
xb3 d3 rck vdd vss q3 retime_tspc
xb2 d2 rck vdd vss q2 retime_tspc
xb1 d1 rck vdd vss q1 retime_tspc
xb0 d0 rck vdd vss q0 retime_tspc
cw_rck rck vss 32f           $ 4 clock gates in each of 4 flops
cw_d3 d3 vss 4f              $ 2 gates each
cw_d2 d2 vss 4f
cw_d1 d1 vss 4f
cw_d0 d0 vss 4f
.ends retime

.subckt retime_tspc d ck vdd vss q
* stage 1, p-latch: n1 = not d while ck is low; frozen high-or-falling while ck is high
xp1 s1 d vdd vdd sg13_lv_pmos w=1u l=0.13u      $ 2-stack PMOS: 2x NMOS width for a balanced n1
xp2 n1 ck s1 vdd sg13_lv_pmos w=1u l=0.13u
xn1 n1 d vss vss sg13_lv_nmos w=0.5u l=0.13u
* stage 2, precharged n-stage: n2 high while ck is low, n2 = d after ck rises
xp3 n2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ precharge has the whole low phase
xn2 n2 n1 s2 vss sg13_lv_nmos w=1u l=0.13u      $ strong 2-stack: n2 falls before stage 3 can dip qb
xn3 s2 ck vss vss sg13_lv_nmos w=1u l=0.13u
* stage 3: qb = not n2 while ck is high, held while ck is low
xp4 qb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u     $ strong pull-up restores qb after the precharge race
xn4 qb ck s3 vss sg13_lv_nmos w=0.5u l=0.13u    $ weak 2-stack: limits the dip of qb at ck rising
xn5 s3 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* output inverter: static drive of q into the divider's P input
xp5 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn6 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
cw_n1 n1 vss 2f
cw_n2 n2 vss 4f
cw_qb qb vss 4f
cw_q q vss 2f
.ends retime_tspc
