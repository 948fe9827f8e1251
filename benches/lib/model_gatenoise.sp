* model_gatenoise: the varactors' gate bias noise (benches/model.py)
* bias_beta, vco (band @BAND@) and the coil at their operating point, vctrl @VCTRL@ V from a DC source. na and nb
* are the two groups' mean gate voltages; .noise of each and of their difference gives the cross term, since
* the groups share the sink and xrga.
.include @HEADER@
.include @NETLIST@
.include @COIL@
vdd vdd 0 {vdd}
ven en 0 {vdd}
@BANDBITS@
xbias vdd 0 en nbias pbias ncas pcas vlo vmid vhi bias_beta
xosc tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd 0 vco
xl tank_p tank_n vdd coil
vvc vctrl 0 dc @VCTRL@ ac 1
ea na 0 poly(2) xosc.vga1 0 xosc.vga2 0 0 0.5 0.5
eb nb 0 poly(2) xosc.vgb1 0 xosc.vgb2 0 0 0.5 0.5
.control
set num_threads=1
op
let va = v(na)
let vb = v(nb)
echo "vga_v = $&va"
echo "vgb_v = $&vb"
noise v(na) vvc dec 10 @FLO@ @FHI@
setplot noise1
wrdata gate_a.txt onoise_spectrum
setplot op1
noise v(nb) vvc dec 10 @FLO@ @FHI@
setplot noise3
wrdata gate_b.txt onoise_spectrum
setplot op1
noise v(na,nb) vvc dec 10 @FLO@ @FHI@
setplot noise5
wrdata gate_d.txt onoise_spectrum
.endc
.end
