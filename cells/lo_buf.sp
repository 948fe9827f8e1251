* lo_buf: two-stage CML buffer from the divider's I output into the mixer's LO input
* (rf/mixer_load.sp: 200 fF a side, 2 kOhm across). Stage 1 is a copy of cml2cmos's input stage, so
* div2_cml's I and Q see equal loads and the big stage-2 gates stay off the divider.
* Transistors: 2 x (tail + pair) = 6.
.subckt lo_buf i_p i_n nbias vdd vss lo_p lo_n

* ---- stage 1: 0.76 mA, about 0.45 V swing a side
* tail: 38 x I_unit = 0.76 mA
xmt1 t1 nbias vss vss sg13_lv_nmos w=2u l=1u m=38
* pair: 8u/0.13u, the same gate load as cml2cmos's input pair (equal I/Q loads); 4u left the tail
* node at 0.22 V at ss_hot (mirror out of saturation)
xm1a a_n i_p t1 vss sg13_lv_nmos w=8u l=0.13u
xm1b a_p i_n t1 vss sg13_lv_nmos w=8u l=0.13u
* loads: rppd w=1u l=2.2u, about 600 Ohm: 0.76 mA gives 0.45 V, which steers stage 2 and keeps the
* stage-2 devices near saturation; with about 80 fF (stage-2 gates plus wire) tau = 50 ps
xr1a vdd a_p vss rppd w=1u l=2.2u
xr1b vdd a_n vss rppd w=1u l=2.2u

* ---- stage 2: drives 200 fF a side and 2 kOhm across
* tail: 125 x I_unit = 2.5 mA
xmt2 t2 nbias vss vss sg13_lv_nmos w=2u l=1u m=125
* pair: 32u/0.13u (80 uA/um) steers 2.5 mA with the 0.45 V of stage 1 and keeps the tail node near
* 0.25 V at ss_hot
xm2a lo_n a_p t2 vss sg13_lv_nmos w=32u l=0.13u
xm2b lo_p a_n t2 vss sg13_lv_nmos w=32u l=0.13u
* loads: rppd w=4u l=3.6u, about 250 Ohm; with the mixer's 1 kOhm half-resistance 200 Ohm:
* 2.5 mA x 200 Ohm = 0.5 V a side, 1.0 V pp differential; tau = 200 x 240 fF = 48 ps
xr2a vdd lo_p vss rppd w=4u l=3.6u
xr2b vdd lo_n vss rppd w=4u l=3.6u

* ---- wire loads until drawn: 10 fF on each CML net
cw_ap a_p vss 10f
cw_an a_n vss 10f
cw_lop lo_p vss 10f
cw_lon lo_n vss 10f
.ends lo_buf
