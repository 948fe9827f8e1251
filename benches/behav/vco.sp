* Behavioural stand-in for vco (loop development only): an XSPICE controlled oscillator whose frequency is
* f = 2.70 GHz x 1.0056^band + 55 MHz/V x (vctrl - 0.6 V), driving the tank nodes as a square wave.
.subckt vco tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd vss
bcode code 0 v = (v(band4)>0.6?16:0) + (v(band3)>0.6?8:0) + (v(band2)>0.6?4:0) + (v(band1)>0.6?2:0)
+ + (v(band0)>0.6?1:0)
bf fctl 0 v = 2.70*pow(1.0056, v(code)) + 0.055*(v(vctrl)-0.6)
aosc fctl osc dosc
.model dosc d_osc(cntl_array=[2.0 4.0] freq_array=[2.0e9 4.0e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
ainv osc oscn dinv
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adac [osc oscn] [sp sn] dac_vco
.model dac_vco dac_bridge(out_low=-0.4 out_high=0.4 t_rise=30e-12 t_fall=30e-12)
ep tank_p vdd sp 0 1
en tank_n vdd sn 0 1
.ends vco
