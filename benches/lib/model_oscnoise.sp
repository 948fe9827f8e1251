* model_oscnoise: the oscillator's tank current noise at points of its cycle (benches/model.py)
* bias_beta, vco (band @BAND@) and the coil, vctrl @VCTRL@ V from a DC source; the tank nodes held by vtp and vtn
* at the voltages the running oscillator passes through at each point (read from the kicked run), every other
* node at its DC solution there (quasi-static). The noise current the devices push into the tank, differential
* (i_p - i_n) / 2 as a kick across the tank counts it, is nout (1 V per A): one .noise a point.
.include @HEADER@
.include @NETLIST@
.include @COIL@
vdd vdd 0 {vdd}
ven en 0 {vdd}
@BANDBITS@
xbias vdd 0 en nbias pbias ncas pcas vlo vmid vhi bias_beta
xosc tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd 0 vco
xl tank_p tank_n vdd coil
vvc vctrl 0 @VCTRL@
vtp tank_p 0 dc 1.2 ac 1
vtn tank_n 0 dc 1.2
hp n1 0 vtp 0.5
hn nout n1 vtn -0.5
.control
set num_threads=1
@RUNS@
.endc
.end
