cml_chain: div2_cml driven by an ideal tank stand-in; lo_buf into mixer_load on I, cml2cmos on Q
* Figures (each from the runs below, one thread, fixed steps per cycle):
*   div2_ok            1 if I, LO and ck all run at fin/2 in every run (2.6 to 3.4 GHz in), else 0
*   lo_vppd            peak-to-peak differential at lo_p/lo_n, fin = 3.0 GHz (1.5 GHz out)
*   lo_vppd_min        the least over all runs (1.3 to 1.7 GHz out)
*   ck_duty_min_pct / ck_duty_max_pct   ck duty over 1.35 to 1.61 GHz out (fin 2.7, 2.94, 3.22 GHz)
*   lo_delay_ps_per_v  delay tank crossing -> LO crossing (div2_cml + lo_buf), vdd +-10 mV, fin 2.94 GHz
*   div2_delay_ps_per_v  the same to the I crossing (div2_cml alone)
*   ck_delay_ps_per_v  delay Q crossing -> ck crossing (cml2cmos), same runs
*   p_div2_mw, p_lo_buf_mw, p_cml2cmos_mw   supply power per block, fin 2.94 GHz
*   ck_below_vdd_v, ck_above_vss_v   how far ck's peaks stay from the rails (rail-to-rail check), vdd +10 mV run
*   cin_ff             tank-side input capacitance a side (fundamental of the source current), fin 2.94 GHz
.include cells/div2_cml.sp
.include cells/lo_buf.sp
.include cells/cml2cmos.sp
.include rf/mixer_load.sp

.param fin=2.94e9
.param dvdd=0
.param vs={vdd+dvdd}
* tank swing: 0.4 V peak single-ended, the low end of the oscillator's 0.4 to 0.6 V
.param vpk=0.4

* ---- bias as on the interfaces page: ideal 20 uA into a diode sg13_lv_nmos w=2u l=1u
vsb  vdd_b 0 {vs}
ib   vdd_b nbias 20u
xmb  nbias nbias 0 0 sg13_lv_nmos w=2u l=1u

* ---- one supply source per block, for its power
vdiv vdd_d 0 {vs}
vbuf vdd_l 0 {vs}
vc2c vdd_c 0 {vs}

* ---- tank stand-in: DC at vdd (coil centre tap), 0.4 V peak a side, 10 Ohm series
vtp tp 0 sin({vs} {vpk} {fin} 0 0 0)
vtn tn 0 sin({vs} {vpk} {fin} 0 0 180)
rtp tp in_p 10
rtn tn in_n 10

xdiv in_p in_n nbias vdd_d 0 i_p i_n q_p q_n div2_cml
xbuf i_p i_n nbias vdd_l 0 lo_p lo_n lo_buf
xmix lo_p lo_n mixer_load
xc2c q_p q_n nbias vdd_c 0 ck cml2cmos
* the multi-modulus divider's first TSPC stage
cck ck 0 10f
* a 1 uA, 100 ps kick into i_p breaks the latches' symmetry at start-up (the simulator has no noise)
ikick 0 i_p pulse(0 1u 0 10p 10p 100p 1)

.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
set dmin = 100
set dmax = 0
set vmin = 100
set ok = 1
* ---- frequency runs: 30 input cycles to settle, 40 measured; 100 steps an input cycle
foreach f 2.6e9 2.7e9 2.94e9 3.0e9 3.22e9 3.4e9
  alterparam fin=$f
  alterparam dvdd=0
  reset
  let tper = 1/$f
  let tstep = tper/100
  let tstop = 70*tper
  let tm0 = 30*tper
  tran $&tstep $&tstop 0 $&tstep
  let vi = v(i_p) - v(i_n)
  let vlo = v(lo_p) - v(lo_n)
  let vsup = v(vdd_b)[0]
  let vmid = vsup/2
  * periods over 10 output cycles, each should be 2/fin
  meas tran ti0 when vi=0 rise=16
  meas tran ti1 when vi=0 rise=26
  meas tran tl0 when vlo=0 rise=16
  meas tran tl1 when vlo=0 rise=26
  meas tran tc0 when v(ck)=$&vmid rise=16
  meas tran tc1 when v(ck)=$&vmid rise=26
  meas tran tcf when v(ck)=$&vmid fall=1 td=$&tc0
  let ei = abs((ti1-ti0)/10*$f/2 - 1)
  let el = abs((tl1-tl0)/10*$f/2 - 1)
  let ec = abs((tc1-tc0)/10*$f/2 - 1)
  if ei > 0.002 | el > 0.002 | ec > 0.002
    set ok = 0
  end
  let duty = 100*(tcf-tc0)/((tc1-tc0)/10)
  meas tran lomax max vlo from=$&tm0 to=$&tstop
  meas tran lomin min vlo from=$&tm0 to=$&tstop
  let vpp = lomax - lomin
  echo "run fin=$f: ti_err=$&ei tl_err=$&el tc_err=$&ec duty=$&duty vpp=$&vpp"
  if $f > 2.65e9 & $f < 3.3e9
    if duty < $dmin
      set dmin = "$&duty"
    end
    if duty > $dmax
      set dmax = "$&duty"
    end
  end
  if vpp < $vmin
    set vmin = "$&vpp"
  end
  if $f = 3.0e9
    set vpp15 = "$&vpp"
  end
end

* ---- supply sensitivity, power and input capacitance at 2.94 GHz: vdd -10 mV, +10 mV; 400 steps a cycle
foreach dv -0.01 0.01
  alterparam fin=2.94e9
  alterparam dvdd=$dv
  reset
  let tper = 1/2.94e9
  let tstep = tper/400
  let tstop = 50*tper
  let tm0 = 30*tper
  tran $&tstep $&tstop 0 $&tstep
  let vlo = v(lo_p) - v(lo_n)
  let vq = v(q_p) - v(q_n)
  let vi = v(i_p) - v(i_n)
  let vsup = v(vdd_b)[0]
  let vmid = vsup/2
  * LO edges come on the tank's rising crossings, at k/fin: delay is the LO crossing time modulo 1/fin,
  * averaged over four rising and four falling LO edges
  let dl = 0
  let dc = 0
  let di = 0
  foreach k 12 13 14 15
    meas tran tir when vi=0 rise=$k
    meas tran tif when vi=0 fall=$k
    let di = di + (tir - floor(tir/tper)*tper) + (tif - floor(tif/tper)*tper)
    meas tran tlr when vlo=0 rise=$k
    meas tran tlf when vlo=0 fall=$k
    let dl = dl + (tlr - floor(tlr/tper)*tper) + (tlf - floor(tlf/tper)*tper)
    meas tran tqr when vq=0 rise=$k
    meas tran tcr when v(ck)=$&vmid rise=1 td=$&tqr
    meas tran tqf when vq=0 fall=$k
    meas tran tcf when v(ck)=$&vmid fall=1 td=$&tqf
    let dc = dc + (tcr - tqr) + (tcf - tqf)
  end
  let dl = dl/8
  let dc = dc/8
  let di = di/8
  echo "run dvdd=$dv: i delay $&di s, lo delay $&dl s, ck delay $&dc s"
  if $dv < 0
    set dim = "$&di"
    set dlm = "$&dl"
    set dcm = "$&dc"
  else
    set dip = "$&di"
    set dlp = "$&dl"
    set dcp = "$&dc"
  end
  * power over 20 tank cycles (10 output cycles), at the nominal supply +10 mV run too: report the mean
  meas tran idiv avg i(vdiv) from=$&tm0 to=$&tstop
  meas tran ibuf avg i(vbuf) from=$&tm0 to=$&tstop
  meas tran ic2c avg i(vc2c) from=$&tm0 to=$&tstop
  let wt = 2*pi*2.94e9*time
  let icos = i(vtp)*cos(wt)
  meas tran ic1 avg icos from=$&tm0 to=$&tstop
  let cin = -2*ic1/(2*pi*2.94e9*0.4)
  meas tran ckmax max v(ck) from=$&tm0 to=$&tstop
  meas tran ckmin min v(ck) from=$&tm0 to=$&tstop
  if $dv < 0
    set pd1 = "$&idiv"
    set pb1 = "$&ibuf"
    set pc1 = "$&ic2c"
    set ci1 = "$&cin"
  else
    let p_div2_mw = -1000*(idiv + $pd1)/2*vsup
    let p_lo_buf_mw = -1000*(ibuf + $pb1)/2*vsup
    let p_cml2cmos_mw = -1000*(ic2c + $pc1)/2*vsup
    let cin_ff = 1e15*(cin + $ci1)/2
    let ck_high_v = vsup - ckmax
    let ck_low_v = ckmin
  end
end

let div2_delay_ps_per_v = 1e12*($dip - $dim)/0.02
let lo_delay_ps_per_v = 1e12*($dlp - $dlm)/0.02
let ck_delay_ps_per_v = 1e12*($dcp - $dcm)/0.02
let lo_delay_ps = 1e12*($dlp + $dlm)/2
let ck_delay_ps = 1e12*($dcp + $dcm)/2
echo "div2_ok = $ok"
echo "lo_vppd = $vpp15"
echo "lo_vppd_min = $vmin"
echo "ck_duty_min_pct = $dmin"
echo "ck_duty_max_pct = $dmax"
echo "div2_delay_ps_per_v = $&div2_delay_ps_per_v"
echo "lo_delay_ps = $&lo_delay_ps"
echo "lo_delay_ps_per_v = $&lo_delay_ps_per_v"
echo "ck_delay_ps = $&ck_delay_ps"
echo "ck_delay_ps_per_v = $&ck_delay_ps_per_v"
echo "p_div2_mw = $&p_div2_mw"
echo "p_lo_buf_mw = $&p_lo_buf_mw"
echo "p_cml2cmos_mw = $&p_cml2cmos_mw"
echo "cin_ff = $&cin_ff"
echo "ck_below_vdd_v = $&ck_high_v"
echo "ck_above_vss_v = $&ck_low_v"
.endc
.end
