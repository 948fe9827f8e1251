* model_bias: bias_beta's operating point at the corner (benches/model.py)
* I_unit: the current of a copy of the nbias diode (sg13_lv_nmos w=2u l=1u) whose drain an ideal follower
* holds at v(nbias), so it carries the diode's own current without loading the core.
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
eiu dcopy 0 nbias 0 1
viu dcopy dm 0
xmcopy dm nbias 0 0 sg13_lv_nmos w=2u l=1u
.control
set num_threads=1
op
let iu = i(viu)
let lo = v(vlo)
let mid = v(vmid)
let hi = v(vhi)
echo "i_unit = $&iu"
echo "vlo = $&lo"
echo "vmid = $&mid"
echo "vhi = $&hi"
.endc
.end
