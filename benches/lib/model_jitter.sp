* model_jitter: the edge noise of the reference path and of the divider's clock at their switching points
* (benches/model.py)
* Reference path: pfd_sr's reference input into the kit flop's first clock inverter (clkneg of xfr); ref is
* swept to the level at which clkneg sits at vdd / 2, and .noise reads clkneg there.
* Divider's clock: cml2cmos with its inputs balanced at the divide-by-two's common mode (@VCM@ V): its
* self-biased inverters sit at their trip points; .noise reads the first one's output b_n (ck's driver's input).
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
vref ref 0 dc 0 ac 1
vdiv div 0 0
vsr sel_r 0 0
vsd sel_d 0 0
xpfd ref div sel_r sel_d vdd 0 up upb dn dnb mclk rck pfd_sr
cup up 0 15f
cdn dn 0 15f
vqp q_p 0 dc @VCM@ ac 1
vqn q_n 0 dc @VCM@
xc2c q_p q_n nbias vdd 0 ck cml2cmos
cck ck 0 10f
.control
set num_threads=1
dc vref 0 @VDD@ 1m
meas dc vsw when v(xpfd.r_clkneg)=@VHALF@ cross=1
let vsw1 = vsw
echo "ref_switch_v = $&vsw1"
alter vref dc=$&vsw1
op
let vcp1 = v(xpfd.r_clkneg)
let vck1 = v(ck)
echo "clkpos_at_switch = $&vcp1"
echo "ck_at_balance = $&vck1"
destroy all
noise v(xpfd.r_clkneg) vref dec 10 1k 100g
setplot noise1
wrdata jit_ref.txt onoise_spectrum
destroy all
noise v(xc2c.b_n) vqp dec 10 1k 100g
setplot noise1
wrdata jit_ck.txt onoise_spectrum
.endc
.end
