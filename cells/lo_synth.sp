* lo_synth: parent netlist of the synthesizer's analog part (not a leaf: the decks include it).
* The coil (rf/coil.sp) and the mixer load (rf/mixer_load.sp) stay outside: the deck ties them to tank_p/tank_n
* and lo_p/lo_n. The MASH 1-1-1 (rtl/mash111.sv) sits in lo_ctrl; its word w3..w0 comes in here and is
* retimed into the divider's domain (DR1). Ports and conventions: doc/interfaces.md.
.subckt lo_synth ref band4 band3 band2 band1 band0 icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold sel_r sel_d
+ preset1 preset0 en w3 w2 w1 w0 vdd vss tank_p tank_n lo_p lo_n mclk fdiv vcp vctrl
* bias: unit current and the preset ladder
xbias vdd vss en nbias pbias ncas pcas vlo vmid vhi bias_beta
* skewed-reset detector; mclk clocks the MASH, rck the retime flops
xpfd ref fdiv sel_r sel_d vdd vss up upb dn dnb mclk rck pfd_sr
* charge pump, Icp = (20 + icp) x I_unit / 8
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp cp
* third-order passive filter; its capacitors return to vdd with the tank's common mode (DR4)
xlpf vcp preset1 preset0 vlo vmid vhi vdd vss vctrl lpf
* LC oscillator, 5-bit bank and varactor; the coil is outside
xvco tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd vss vco
* divide-by-two: I to the mixer's buffer, Q to the divider's clock (equal loads)
xdiv2 tank_p tank_n nbias vdd vss i_p i_n q_p q_n div2_cml
xbuf i_p i_n nbias vdd vss lo_p lo_n lo_buf
xc2c q_p q_n nbias vdd vss ck cml2cmos
* the MASH word moved into the divider's domain, then the multi-modulus divider
xret w3 w2 w1 w0 rck vdd vss p3 p2 p1 p0 retime
xmmd ck p3 p2 p1 p0 vdd vss fdiv mmd
.ends lo_synth
