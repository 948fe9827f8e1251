* model_cpnoise: the pump's output current noise in lock (benches/model.py)
* cells/cp.sp at code @CODE@ in its locked steady state (up = dn = 0, upb = dnb = vdd, hold = 0: both sources
* steer to the replica node vdum, and the replica loop is closed), vcp held at vmid by vhcp. In lock both sources
* reach vcp for equal times (the on-time t_on of the state) and carry the same current noise there as here,
* where their difference flows into vdum: vdum's only other path is CD (@CD@ F, to vcpf; the off switches and
* the amplifier's gates take picoamps), so the difference current is i = j 2 pi f CD (v(vdum) - v(vcpf)).
* Its low-frequency part is what the replica loop leaves of the two sources' noise (the loop makes the up
* current follow the down current within its bandwidth, about 9 MHz); benches/model.py weights it by the
* on-time.
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
@BITS@
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd 0 vcp cp
vhcp vcp 0 dc @VMID@ ac 1
.control
set num_threads=1
op
let dv = v(xcp.vdum) - v(xcp.vcpf)
echo "vdum_offset_v = $&dv"
noise v(xcp.vdum,xcp.vcpf) vhcp dec 10 1k 1g
setplot noise1
wrdata cpnoise.txt onoise_spectrum
.endc
.end
