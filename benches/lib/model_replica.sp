* model_replica: the pump's replica loop opened at its lock point, small signal (benches/model.py)
* First the locked steady state at each code (up = dn = 0, upb = dnb = vdd: both sources steer to vdum, the
* loop closed, vcp held at @VCP@ V), which sets vpg and vdum. Then both sources steer to vo, so the dummy path
* carries nothing, and vdum is tied to its locked level through a 1 MH inductor (a short for the operating point,
* open at the run's frequencies): a 1 A AC current into vdum then reaches the up current only through CD and the
* amplifier, and i(vmeas) is the replica's open-loop answer dI_up / i_d. Switch sources as the detector drives
* them, no detector.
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
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd 0 vcpx cp
vmeas vcpx vcp 0
vvcp vcp 0 @VCP@
vtie vt 0 @VCP@
ltie vt vtl 1e6
rtie vtl xcp.vdum 1e15
iinj 0 xcp.vdum dc 0 ac 1
* the amplifier's loop has a railed solution (vpg at vdd, the up source off): start it balanced
.nodeset v(xcp.vdum)=@VCP@ v(xcp.vcpf)=@VCP@ v(xcp.vo)=@VCP@ v(xcp.vpg)=@VPG@ v(xcp.vz)=@VPG@
.control
set num_threads=1
@RUNS@
.endc
.end
