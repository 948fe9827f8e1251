* model_compliance: the pump's up and down currents against vcp, replica free (benches/model.py)
* Transistors: bias_beta and cp. One side steered to vcp and held on, the other to the dummy path; vcp a DC
* source swept over the supply, the current read through vmeas (positive into vcp). The replica amplifier
* follows vcp as it does in a slow excursion of the loop (vcpf settles in about 1 us), so each point is the
* current a side gives while the loop rests there.
* Tokens @...@ are filled by benches/model.py.
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
vup up 0 0
vupb upb 0 @VDD@
vdn dn 0 0
vdnb dnb 0 @VDD@
vhold hold 0 0
@BITS@
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd 0 vcpx cp
vmeas vcpx vcp 0
vvcp vcp 0 @VMID@
.control
set num_threads=1
set wr_singlescale
@RUNS@
.endc
.end
