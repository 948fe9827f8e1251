* Behavioural stand-in for cp (loop development only): Icp = (20 + icp) x 2.5 uA, ideal matching.
.subckt cp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp
bcode code 0 v = 20 + (v(icp6)>0.6?64:0) + (v(icp5)>0.6?32:0) + (v(icp4)>0.6?16:0) + (v(icp3)>0.6?8:0)
+ + (v(icp2)>0.6?4:0) + (v(icp1)>0.6?2:0) + (v(icp0)>0.6?1:0)
* current into vcp while up, out while dn; both off while hold; a soft clamp at the rails
bcp vdd vcp i = (v(hold)>0.6 ? 0 : 2.5e-6*v(code)*(min(max(v(up),0),1.2)/1.2 - min(max(v(dn),0),1.2)/1.2))
rleak vcp vss 1e12
.ends cp
