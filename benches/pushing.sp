pushing: supply pushing of the LO chain under 10 mV peak, 20 MHz ripple on vdd (DR4, rows supply_pushing and pushing_floor)
.include cells/bias_beta.sp
.include cells/vco.sp
.include cells/div2_cml.sp
.include cells/lo_buf.sp
.include cells/cml2cmos.sp
.include cells/lpf.sp
.include cells/cp.sp
.include rf/coil.sp
.include rf/mixer_load.sp

* Windows (benches/pushing_post.py): floor 25 to 75 ns, ripple 85 to 135 ns, one ripple period each.
.param trel=3n thold=20n trip=80n tstop=135n
.param vrip=10m frip=20e6

* supply, the ripple from trip on
vsup vdd 0 sin({vdd} {vrip} {frip} {trip} 0 0)

xbias vdd 0 en nbias pbias ncas pcas vlo vmid vhi bias_beta

* en and the band bits from kit buffers on the rippling supply, as lo_ctrl drives them; band 0 (highest Kvco)
* unless the corner names a band in use there
.param band=0
.param b4={floor(band / 16)} b3={floor(band / 8) - 2 * floor(band / 16)}
.param b2={floor(band / 4) - 2 * floor(band / 8)} b1={floor(band / 2) - 2 * floor(band / 4)}
.param b0={band - 2 * floor(band / 2)}
ven en_in 0 {vdd}
vb4 band4_in 0 {b4 * vdd}
vb3 band3_in 0 {b3 * vdd}
vb2 band2_in 0 {b2 * vdd}
vb1 band1_in 0 {b1 * vdd}
vb0 band0_in 0 {b0 * vdd}
xden en en_in vdd 0 sg13g2_buf_2
xdb4 band4 band4_in vdd 0 sg13g2_buf_2
xdb3 band3 band3_in vdd 0 sg13g2_buf_2
xdb2 band2 band2_in vdd 0 sg13g2_buf_2
xdb1 band1 band1_in vdd 0 sg13g2_buf_2
xdb0 band0 band0_in vdd 0 sg13g2_buf_2

* oscillator, coil centre tap to vdd
xvco tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd 0 vco
xl tank_p tank_n vdd coil
ikick tank_n tank_p pulse(0 1m 0.2n 20p 20p 100p 1)     ; the simulator has no noise to start it

* divide-by-two, buffer into the mixer, cml2cmos on Q
xdiv tank_p tank_n nbias vdd 0 i_p i_n q_p q_n div2_cml
xbuf i_p i_n nbias vdd 0 lo_p lo_n lo_buf
xmix lo_p lo_n mixer_load
xc2c q_p q_n nbias vdd 0 ck cml2cmos
cck ck 0 10f                                            ; the multi-modulus divider's first TSPC stage
ikd 0 i_p pulse(0 1u 0 10p 10p 100p 1)                  ; breaks the latches' symmetry

* filter as built, ref to vdd: preset to vmid until trel, then floating as in lock between pump pulses
vp1 preset1 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
xlpf vcp preset1 0 vlo vmid vhi vdd 0 vctrl lpf
* pump on hold, icp code 20
xcp 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd nbias pbias ncas pcas vdd 0 vcp cp

* start-up hold
* The first swing moves vctrl by about 8 mV and the varactors' gate mean by a few mV; from the DC operating
* point they would come back through the filter (about 30 ns) and the gates' 10.5 kOhm (20 ns) inside the
* floor window. Until thold the bench ties the filter's nodes to vmid and the gate pairs' common mode to
* their bias through conductances that fade to zero over 1 ns, so no charge is injected at the release.
* The gates are held by their common mode only, so the tank's differential swing is not loaded.
.func hold() {max(0, min(1, (thold - time) / 1n))}
bhc1 xlpf.c1 vmid i = 0.1 * (v(xlpf.c1) - v(vmid)) * hold()   ; also takes the preset's release charge
bhcp vcp vmid i = 0.01 * (v(vcp) - v(vmid)) * hold()
bhvc vctrl vmid i = 1e-3 * (v(vctrl) - v(vmid)) * hold()
bha 0 xvco.vga i = 1e-3 * (0.5 * (v(xvco.vga1) + v(xvco.vga2)) - v(xvco.vga)) * hold()
bha1 xvco.vga1 0 i = 5e-4 * (0.5 * (v(xvco.vga1) + v(xvco.vga2)) - v(xvco.vga)) * hold()
bha2 xvco.vga2 0 i = 5e-4 * (0.5 * (v(xvco.vga1) + v(xvco.vga2)) - v(xvco.vga)) * hold()
bhb 0 xvco.vgb i = 1e-3 * (0.5 * (v(xvco.vgb1) + v(xvco.vgb2)) - v(xvco.vgb)) * hold()
bhb1 xvco.vgb1 0 i = 5e-4 * (0.5 * (v(xvco.vgb1) + v(xvco.vgb2)) - v(xvco.vgb)) * hold()
bhb2 xvco.vgb2 0 i = 5e-4 * (0.5 * (v(xvco.vgb1) + v(xvco.vgb2)) - v(xvco.vgb)) * hold()

.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
save v(lo_p) v(lo_n) v(vctrl) v(vdd) v(vcp) v(tank_p) v(tank_n) v(en)
* 1.5 ps: about 200 points a cycle of the oscillator (3.2 GHz in band 0)
tran 1.5p 135n 20n 1.5p
let lo = v(lo_p) - v(lo_n)
let vcv = v(vctrl) - v(vdd)
let tankd = v(tank_p) - v(tank_n)
* a simulation that never reached the LO's output fails here (undefined vectors)
meas tran t_a when lo=0 rise=1 td=25n
meas tran t_b when lo=0 rise=101 td=25n
let f_lo_ghz = 100 / (t_b - t_a) / 1e9
meas tran vctrl_rel avg v(vctrl) from=25n to=75n
meas tran vcp_rel avg v(vcp) from=25n to=75n
meas tran vctrl_rip avg v(vctrl) from=85n to=135n
echo "f_lo_ghz = $&f_lo_ghz"
meas tran en_v avg v(en) from=25n to=75n
echo "en_v = $&en_v"
echo "vctrl_v = $&vctrl_rel"
echo "vcp_v = $&vcp_rel"
let vctrl_drift_mv = (vctrl_rip - vctrl_rel) * 1000
echo "vctrl_drift_mv = $&vctrl_drift_mv"
wrdata pushing.txt lo vcv tankd
.endc
.end
