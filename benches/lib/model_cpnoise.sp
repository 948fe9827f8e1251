* model_cpnoise: the pump's output current noise in lock (benches/model.py)
* cells/cp.sp at code @CODE@ with both sources pumping (up = dn = vdd, upb = dnb = 0, hold = 0), vcp held at vmid
* by vhcp through the ammeter vam: the output carries the two sources' difference, which the replica amplifier
* holds at zero, and hsense turns it into a voltage (1 V/A) for .noise. In lock each source reaches vcp for its
* on-time with the same noise as here; benches/model.py weights it by the on-time.
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vhold hold 0 0
@BITS@
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd 0 vcp cp
vam vcp vcpm 0
vhcp vcpm 0 dc @VMID@ ac 1
hsense isense 0 vam 1
.control
set num_threads=1
op
let iout = i(vam)
echo "diff_current_a = $&iout"
noise v(isense) vhcp dec 10 1k 1g
setplot noise1
wrdata cpnoise.txt onoise_spectrum
.endc
.end
