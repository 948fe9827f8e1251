bias_beta: unit current, cascode biases, preset ladder, start-up from a vdd ramp, power
* vdd ramps 0 -> vdd in 1 us (en tied to vdd); the start-up time counts from vdd crossing 1.14 V to I_unit
* within 5 % of its final value (0 if it is there before). I_unit is read by copies of the interface's
* reference diodes whose drains a VCVS holds at the diode's own voltage: same VGS, same VDS, same current.
* Cascode check: an nbias mirror device under an ncas cascode (w=2u l=0.5u) with its drain at 0.6 V, and the
* PMOS likewise at vdd - 0.6 V; the lower devices' VDS are printed (the interface asks at least 0.2 V).
.include cells/bias_beta.sp

vdd vdd 0 pwl(0 0 1u {vdd} 3u {vdd})
xdut vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta

* I_unit read-out: copies of the reference diodes, drains held at the diode voltage
en_copy dn 0 nbias 0 1
xmnc dn nbias 0 0 sg13_lv_nmos w=2u l=1u
vpsup vp 0 {vdd}
ep_copy dp 0 pbias 0 1
xmpc dp pbias vp vp sg13_lv_pmos w=4u l=1u

* cascode checks
xmnl nl nbias 0 0 sg13_lv_nmos w=2u l=1u
xmnk nd ncas nl 0 sg13_lv_nmos w=2u l=0.5u
vnd nd 0 0.6
xmpl pl pbias vp vp sg13_lv_pmos w=4u l=1u
xmpk pd pcas pl vp sg13_lv_pmos w=4u l=0.5u
vpd pd 0 {vdd-0.6}

.options method=trap
.control
set num_threads=1
tran 1n 3u
meas tran t114 when v(vdd)=1.139 rise=1
let iu = -i(en_copy)
meas tran iu_fin avg iu from=2.8u to=3u
let iu_rel = iu / iu_fin
meas tran t_settle when iu_rel=0.95 rise=last
meas tran ipu_fin avg i(ep_copy) from=2.8u to=3u
meas tran vlo_fin avg v(vlo) from=2.8u to=3u
meas tran vmid_fin avg v(vmid) from=2.8u to=3u
meas tran vhi_fin avg v(vhi) from=2.8u to=3u
meas tran vnb avg v(nbias) from=2.8u to=3u
meas tran vpb avg v(pbias) from=2.8u to=3u
meas tran vnc avg v(ncas) from=2.8u to=3u
meas tran vpc avg v(pcas) from=2.8u to=3u
meas tran vnl avg v(nl) from=2.8u to=3u
meas tran vpl avg v(pl) from=2.8u to=3u
meas tran isup avg i(vdd) from=2.8u to=3u
meas tran vsup avg v(vdd) from=2.8u to=3u
let su = t_settle - t114
if su < 0
  let su = 0
end
let i_unit_ua = iu_fin * 1e6
let ip_unit_ua = ipu_fin * 1e6
let startup_us = su * 1e6
let vlo_v = vlo_fin
let vmid_v = vmid_fin
let vhi_v = vhi_fin
let ladder_span_v = vhi_fin - vlo_fin
let r_ladder_kohm = (vhi_fin - vlo_fin) / iu_fin / 1000
let ncas_vds_v = vnl
let pcas_vds_v = vsup - vpl
let bias_power_mw = -isup * vsup * 1e3
echo "i_unit_ua = $&i_unit_ua"
echo "ip_unit_ua = $&ip_unit_ua"
echo "nbias_v = $&vnb"
echo "pbias_v = $&vpb"
echo "ncas_v = $&vnc"
echo "pcas_v = $&vpc"
echo "ncas_vds_v = $&ncas_vds_v"
echo "pcas_vds_v = $&pcas_vds_v"
echo "vlo_v = $&vlo_v"
echo "vmid_v = $&vmid_v"
echo "vhi_v = $&vhi_v"
echo "ladder_span_v = $&ladder_span_v"
echo "r_ladder_kohm = $&r_ladder_kohm"
echo "startup_us = $&startup_us"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
