pushing: supply pushing of the LO chain under 10 mV peak, 20 MHz ripple on vdd (DR4, row supply_pushing)
*
* bias_beta + vco (band code 0, the band of highest Kvco) + coil + div2_cml + lo_buf into mixer_load,
* cml2cmos on Q as Q's load; vctrl held through the loop filter as built (lpf, ref to vdd) with the pump
* (cp) on hold: the preset ties the filter to vmid until TREL, then vcp and vctrl float on the filter's
* capacitors, as in lock between pump pulses. Everything runs from one vdd = {vdd} + 10 mV peak at 20 MHz
* from TRIP on.
* Timeline (counts of ns, not CPU time):
*   0.2 ns kick starts the tank; TREL = 3 ns preset released;
*   0 .. 90 ns   start-up: the oscillation's own swing moves the varactors' AC-coupled gates, whose mean
*                comes back through their 10.5 kOhm bias (tau about 20 ns; RV3: with the first cut's
*                21 kOhm and the floor read at 15 .. 65 ns the floor was 1.0 ps, that settling);
*   90 .. 140 ns floor window (no ripple, one ripple period): TIE fit gives the numerical floor;
*   TRIP = 145 ns ripple on; 155 .. 255 ns ripple window (two ripple periods) for the fit.
* Steps: trap, 1.5 ps maximum step: about 200 points a cycle of the oscillator (3.2 GHz in band 0).
* The deck writes lo (lo_p - lo_n), vctrl - vdd and the tank (tank_p - tank_n) to pushing.txt in its run folder;
* benches/pushing_post.py finds the LO's rising zero crossings, fits TIE = line + 20 MHz sinusoid and
* prints dj_pp_ps, tie_pp_ps, tie_floor_pp_ps, vctrl_ripple_pct, and dj_tank_pp_ps (the oscillator's own share).
.include cells/bias_beta.sp
.include cells/vco.sp
.include cells/div2_cml.sp
.include cells/lo_buf.sp
.include cells/cml2cmos.sp
.include cells/lpf.sp
.include cells/cp.sp
.include rf/coil.sp
.include rf/mixer_load.sp

.param trel=3n trip=145n tstop=255n
.param vrip=10m frip=20e6

* ---- the one supply: {vdd} + 10 mV peak, 20 MHz from trip on (SIN holds its offset before its delay)
vsup vdd 0 sin({vdd} {vrip} {frip} {trip} 0 0)

* ---- bias, every analog block's nbias, pbias, cascodes and the preset ladder
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta

* ---- oscillator in band code 0 (band[4:0] = 00000: highest band, highest Kvco), coil centre tap to vdd
xvco tank_p tank_n vctrl 0 0 0 0 0 vdd nbias vdd 0 vco
xl tank_p tank_n vdd coil
ikick tank_n tank_p pulse(0 1m 0.2n 20p 20p 100p 1)     ; start-up kick (the simulator has no noise)

* ---- divide-by-two, LO buffer into the mixer, cml2cmos on Q
xdiv tank_p tank_n nbias vdd 0 i_p i_n q_p q_n div2_cml
xbuf i_p i_n nbias vdd 0 lo_p lo_n lo_buf
xmix lo_p lo_n mixer_load
xc2c q_p q_n nbias vdd 0 ck cml2cmos
cck ck 0 10f                                            ; the multi-modulus divider's first TSPC stage
ikd 0 i_p pulse(0 1u 0 10p 10p 100p 1)                  ; breaks the latches' symmetry at start-up

* ---- filter as built, ref to vdd; preset 10 (vmid) until trel, then released (00)
vp1 preset1 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
xlpf vcp preset1 0 vlo vmid vhi vdd 0 vctrl lpf
* ---- pump on hold (hold = vdd, up/dn off), icp code 20 = 0010100 (nominal)
xcp 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd nbias pbias ncas pcas vdd 0 vcp cp

.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
save v(lo_p) v(lo_n) v(vctrl) v(vdd) v(vcp) v(tank_p) v(tank_n)
tran 1.5p 255n 85n 1.5p
let lo = v(lo_p) - v(lo_n)
let vcv = v(vctrl) - v(vdd)
let tankd = v(tank_p) - v(tank_n)
* a simulation that never reached the LO's output fails here (undefined vectors)
meas tran t_a when lo=0 rise=1 td=90n
meas tran t_b when lo=0 rise=101 td=90n
let f_lo_ghz = 100 / (t_b - t_a) / 1e9
meas tran vctrl_rel avg v(vctrl) from=90n to=140n
meas tran vcp_rel avg v(vcp) from=90n to=140n
meas tran vctrl_end avg v(vctrl) from=245n to=255n
echo "f_lo_ghz = $&f_lo_ghz"
echo "vctrl_v = $&vctrl_rel"
echo "vcp_v = $&vcp_rel"
let vctrl_drift_mv = (vctrl_end - vctrl_rel) * 1000
echo "vctrl_drift_mv = $&vctrl_drift_mv"
wrdata pushing.txt lo vcv tankd
.endc
.end
