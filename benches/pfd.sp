pfd_sr bench: the detector on the pump's switches, charge against phase error in each skew state, re-arm
* Transistors: pfd_sr, and the pump (cells/cp.sp, code 20, 100 uA) with its bias (bias_beta) as the detector's
* load: up, upb, dn and dnb drive the pump's four steering switches as in the loop. vcp is held at vmid
* (evcp), the pump's replica loop at its lock point (vpg and vdum fixed after an operating point, as
* benches/lib/model_pump.sp), so the charge a cycle is read as the current through vmeas.
* Ideal 144 MHz reference (50 % duty, 30 ps edges). The divider is shaped as the MMD's fdiv: its rising edge at
* t_ref + s + e, low for one ck period (0.69 ns) before each rising edge, high otherwise. s = +0.1 ns in (0,0)
* (the later flop's pulse is tau1; the dead-zone point), 0 in (1,1), +tau2 in (0,1), -tau2 in (1,0) (tau2 read
* in the (1,1) run). Cycles of a run: 0 and 1 at e = 0; 2 to 5 at e = +1.38, -1.38, +1.38, -1.38 ns (a late
* edge, then an early one: the worst sequence for re-arm); 6 at -0.8 ns; in the skewed states 7 to 19 the sweep
* e = -1.60 .. +1.60 ns in 0.267 ns steps. The select lines change from (0,0) at 1 ns (the operating point is
* taken at (0,0), where the flops start cleared). 7 cycles in (0,0) and (1,1), 20 in the skewed states.
* Each run's waveforms go to pfd_STATE.raw; benches/pfd_post.py reads them and prints the figures (its header
* defines them). The deck itself prints tau1 and tau2 as it reads them to place the skewed runs.

.param tper=6.944444n t0=5n tr=30p tlow=0.69n
.param ea=1.60n es=0.26667n nsw=13 ec=1.38n
.func clamp01(x) = min(max(x,0),1)
.func wnd(x,w) = clamp01((x+tr/2)/tr)*clamp01((w+tr/2-x)/tr)
.func sq(j) = (j<2) ? 0 : ((j<6) ? ((j-2*floor(j/2)) < 0.5 ? ec : -ec) : ((j<7) ? -ea/2 : -ea+es*(j-7)))
.func off(j) = v(nlk)*1n + sq(j)
.func kk(x) = floor((x-t0)/tper)
.func pk(x,k) = (k >= 0)*wnd(x-t0-k*tper-off(k), tper+off(k+1)-off(k)-tlow)

vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vref ref 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {tper/2-tr} {tper})
bdiv div 0 v = {vdd}*max(max(pk(time,kk(time)-1), pk(time,kk(time))), pk(time,kk(time)+1))
* control node: nlk = s in ns
vlk nlk 0 dc 0
vsr nsr 0 dc 0
vsd nsd 0 dc 0
bsr sel_r 0 v = v(vdd)*v(nsr)*(time > 1n)
bsd sel_d 0 v = v(vdd)*v(nsd)*(time > 1n)

xdut ref div sel_r sel_d vdd 0 up upb dn dnb mclk rck pfd_sr
cmclk mclk 0 10f       $ the MASH's clock pin and wire
crck rck 0 30f         $ the four retime flops

* the pump and its bias on their own supply (the detector's power is read on vsup alone)
xbias vdda 0 vdda nbias pbias ncas pcas vlo vmid vhi bias_beta
vi6 icp6 0 0
vi5 icp5 0 0
vi4 icp4 0 {vdd}
vi3 icp3 0 0
vi2 icp2 0 {vdd}
vi1 icp1 0 0
vi0 icp0 0 0
vhold hold 0 0
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdda 0 vcpx cp
vmeas vcpx vcp 0
evcp vcp 0 vmid 0 1
vpgfix xcp.vpg vpgs 0
rpgfix vpgs 0 1e15
edum dums 0 vmid 0 1
rdumfix xcp.vdum dums 1e15
* the operating point that fixes vpg is taken with both flops held cleared (their latch nodes tied to vdd
* through rclr, rcld): left free, at the hot 1.14 V corners it found the flops at a mid-level solution of
* q -> rb -> latch (q 0.55 V, up and dn high) and put vpg at vdd, the up source off
rclr xdut.r_net1 vdd 1e15
rcld xdut.d_net1 vdd 1e15
* both flops start cleared (q low)
.nodeset v(xdut.r_net1)=1.1 v(xdut.d_net1)=1.1 v(xdut.qr)=0 v(xdut.qd)=0 v(xdut.rbr)=1.1 v(xdut.rbd)=1.1
+ v(xdut.r0b)=1.1 v(xdut.r0)=0 v(xdut.xa)=1.1 v(up)=0 v(dn)=0

.options method=trap reltol=1e-4
.tran 5p 49n 0 10p

.control
set num_threads=1
set filetype=binary
alter rclr r=1
alter rcld r=1
op
setplot const
let vpg0 = op1.v(xcp.vpg)
destroy op1
alter rclr r=1e15
alter rcld r=1e15
alter rpgfix r=1e-3
alter rdumfix r=1e-3
alter vpgfix dc=$&vpg0
let tp = 6.944444e-9
let t0 = 5e-9
let tau1 = 0
let tau2 = 0
let nsweep = 13
foreach st 00 11 01 10
  let tstop = t0 + 6*tp + 2e-9
  if $st = 00
    alter vsr dc=0
    alter vsd dc=0
    alter vlk dc=0.1
  end
  if $st = 11
    alter vsr dc=1
    alter vsd dc=1
    alter vlk dc=0
  end
  if $st = 01
    alter vsr dc=0
    alter vsd dc=1
    let sv = const.tau2
    alter vlk dc=$&sv
    let tstop = t0 + (7 + nsweep)*tp + 2e-9
  end
  if $st = 10
    alter vsr dc=1
    alter vsd dc=0
    let sv = -const.tau2
    alter vlk dc=$&sv
    let tstop = t0 + (7 + nsweep)*tp + 2e-9
  end
  tran 5p $&tstop 0 10p
  let vd = v(vdd)[0]
  * cycle 1: dn's on-time in (0,0) (e = +0.1 ns, the later flop's pulse): tau1; up's in (1,1) (e = 0): tau1 + tau2
  let ta = t0 + tp - tp/2
  let tb = ta + tp
  meas tran aup integ v(up) from=$&ta to=$&tb
  meas tran adn integ v(dn) from=$&ta to=$&tb
  let ton = aup/vd*1e9
  if $st = 00
    let const.tau1 = adn/vd*1e9
  end
  if $st = 11
    let const.tau2 = ton - const.tau1
  end
  write pfd_{$st}.raw v(ref) v(div) v(up) v(dn) v(upb) v(dnb) v(mclk) v(rck) i(vmeas) i(vsup) v(xdut.rbr) v(xdut.rbd) v(xdut.r_clkpos) v(xdut.d_clkpos) v(xdut.qr) v(xdut.qd)
  destroy all
end
let tau1v = const.tau1
let tau2v = const.tau2
echo "deck_tau1_ns = $&tau1v"
echo "deck_tau2_ns = $&tau2v"
.endc
.end
