* model_preset: the preset's source resistance into C1's node at the corner (benches/model.py)
* bias_beta's ladder and cells/lpf.sp (ref = vdd) in each preset (01 vlo, 10 vmid, 11 vhi): operating points
* with 0 and 1 uA pushed into C1's node (xlpf.c1); the resistance is the rise over the current (the ladder's
* node, its divider and the selector's switches).
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
vp1 p1 0 0
vp0 p0 0 0
xlpf vcp p1 p0 vlo vmid vhi vdd 0 vctrl lpf
itest 0 xlpf.c1 dc 0
.control
set num_threads=1
foreach code 01 10 11
  if $code = 01
    alter vp1 dc=0
    alter vp0 dc=@VDD@
  end
  if $code = 10
    alter vp1 dc=@VDD@
    alter vp0 dc=0
  end
  if $code = 11
    alter vp1 dc=@VDD@
    alter vp0 dc=@VDD@
  end
  alter itest dc=0
  op
  let va = v(xlpf.c1)
  echo "c1_{$code}_0 = $&va"
  destroy all
  alter itest dc=1u
  op
  let vb = v(xlpf.c1)
  echo "c1_{$code}_1 = $&vb"
  destroy all
end
.endc
.end
