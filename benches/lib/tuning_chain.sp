* tuning_chain: the LO chain as built, included by benches/lib/tuning_seq.sp (the end runs: coverage and lo_count).
* bias_beta makes nbias (and its ladder vlo/vmid/vhi);
* vco + coil; div2_cml; I into lo_buf and the mixer's LO port; Q into cml2cmos; ck into the MMD.
* Nodes set by the including deck: vctrl, band4..band0, p3..p0, and (tuning_seq) lo_count's en.
vsup vdd 0 {vdd}                      ; one supply for the chain
ven  en  0 {vdd}                      ; oscillator and bias on
xbias vdd 0 en nbias pbias ncas pcas vlo vmid vhi bias_beta
xosc tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd 0 vco
xl   tank_p tank_n vdd coil
xd2  tank_p tank_n nbias vdd 0 i_p i_n q_p q_n div2_cml
xbuf i_p i_n nbias vdd 0 lo_p lo_n lo_buf
xmix lo_p lo_n mixer_load
xc2c q_p q_n nbias vdd 0 ck cml2cmos
* the retimed MMD has no operating point with ck at mid (the balanced divide-by-two's DC) at ff_cold: its
* supply comes up in the first ns of the transient
xmmd ck p3 p2 p1 p0 vmmd 0 fdiv mmd
vmmd vmmd 0 pwl(0 0 0.5n 0 1.5n {vdd})
cfd  fdiv 0 20f                       ; detector, retime clock and watchdog pins with their wires (as mmd_counts)
ikick tank_n tank_p pulse(0 1m 0.2n 20p 20p 100p)   ; start-up kick: 0.1 ns, 1 mA across the tank
* the divide-by-two's balanced state is a solution of the symmetric netlist, and a differential clock does not
* leave it: a 10 uA, 0.1 ns kick into one latch output stands in for the noise and mismatch that start it on
* silicon (bands 21 to 31 at tt stayed balanced without it: doc/failures.md)
ikd2 0 i_p pulse(0 10u 0.3n 20p 20p 100p)
