* Behavioural stand-in for bias_beta (loop development only): ideal 20 uA into the interface's diode devices.
.subckt bias_beta vdd vss en nbias pbias ncas pcas vlo vmid vhi
in vdd nbias 20u
xmn nbias nbias vss vss sg13_lv_nmos w=2u l=1u
ip pbias vss 20u
xmp pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u
bncas ncas 0 v = v(nbias) + 0.25
bpcas pcas 0 v = v(pbias) - 0.25
bmid vmid 0 v = v(vdd)/2
blo vlo 0 v = v(vdd)/2 - 0.2
bhi vhi 0 v = v(vdd)/2 + 0.2
.ends bias_beta
