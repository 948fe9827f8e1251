* model_filter: the network at vcp as the loop sees it, small signal at the corner (benches/model.py)
* The pump (cells/cp.sp) in its locked steady state (up = dn = 0, upb = dnb = vdd, hold = 0: both sources
* steer to the replica node, vo joined to vcp; code @CODE@), the filter (cells/lpf.sp, preset 00, ref = vdd)
* and the varactors as their capacitance measured under oscillation (@CVAR@ F, vctrl to vdd). vcp sits at
* vmid through a 1 GH inductor (a short at DC, open at the run's frequencies); a 1 A AC current drives vcp:
* Z(f) = v(vcp), H(f) = v(vctrl) / v(vcp).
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
vp1 p1 0 0
vp0 p0 0 0
xlpf vcp p1 p0 vlo vmid vhi vdd 0 vctrl lpf
cvar vctrl vdd @CVAR@
efix vfx 0 vmid 0 1
lfix vfx vcp 1e9
iac 0 vcp dc 0 ac 1
.control
set num_threads=1
op
ac dec 20 10k 300meg
wrdata filter_ac.txt v(vcp) v(vctrl)
.endc
.end
