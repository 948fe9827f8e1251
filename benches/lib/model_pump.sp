* model_pump: detector and pump at the corner, charge per reference period against the phase offset (benches/model.py)
* Transistors: bias_beta, pfd_sr, cp (code @CODE@); vcp held at vmid by a voltage-controlled source (evcp), so
* the pump's charge is read as the current through vmeas, positive into vcp (raising the frequency).
* The reference: rising edges every T_ref, 20 ps edges, 50 % duty. The divider: its rising edge at
* t_ref + e_k for cycle k (the sequence of benches/model.py's e_sequence: the divider's period changes by 0.25 ns
* at most, less than the MASH moves it), shaped as the MMD's fdiv: low one ck period before each rising edge, high
* otherwise (a 50 % square wave's falling edge met the divider flop's reset near e = -(T/2 - tau1), which fdiv
* never does). One transient a skew state (00, 11, 01, 10); then the pump's leakage with hold.
* The replica is held at its lock point: the amplifier's output vpg at the value the first operating point gives
* it (both sources steered to the dummy node, detector idle), and vdum on vcp (vmid). The curve is then the pump's
* charge at its lock point whatever the sweep's order; a free run opens both ties in its lead cycle.
* Tokens @...@ are filled by benches/model.py.
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
vref ref 0 pwl(@REF@)
vdiv div 0 pwl(0 0 1 0)
vsr sel_r 0 0
vsd sel_d 0 0
vhold hold 0 0
@BITS@
xpfd ref div sel_r sel_d vdd 0 up upb dn dnb mclk rck pfd_sr
cmclk mclk 0 10f       $ the MASH's clock pin and wire
crck rck 0 30f         $ the four retime flops
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd 0 vcpx cp
vmeas vcpx vcp 0
evcp vcp 0 vmid 0 1    $ vcp held at the ladder's vmid (the window's centre)
vpgfix xcp.vpg vpgs 0
spgfix vpgs 0 fix 0 tie      $ open for the first operating point, then closed (held runs) or opened in the lead
edum dums 0 vmid 0 1         $ cycle (free runs)
sdumfix xcp.vdum dums fix 0 tie
vfix fix 0 pwl(0 0 1 0)
.model tie sw vt=0.5 vh=0.1 ron=1e-3 roff=1e15
* the operating point that fixes vpg is taken with both flops held cleared (latch nodes tied to vdd through
* rclr, rcld): left free, at 1.14 V it can find the flops at a mid-level solution (q 0.55 V, up and dn high),
* which puts vpg at vdd
rclr xpfd.r_net1 vdd 1e15
rcld xpfd.d_net1 vdd 1e15
.nodeset v(xpfd.r_net1)=@VDD@ v(xpfd.d_net1)=@VDD@ v(xpfd.qr)=0 v(xpfd.qd)=0 v(xpfd.rbr)=@VDD@ v(xpfd.rbd)=@VDD@
+ v(xpfd.r0b)=@VDD@ v(xpfd.r0)=0 v(xpfd.xa)=@VDD@ v(up)=0 v(dn)=0
.options method=trap reltol=1e-4
* reltol 1e-4 (the default 1e-3 left 0.15 fC rms of point-to-point scatter, the curve's second difference, at tt
* against 0.035 fC, and the scatter folded the MASH's noise by itself: 3.0 against 1.6 dB in a model check)
.control
set num_threads=1
set filetype=binary
alter rclr r=1
alter rcld r=1
op
setplot const
let vpg0 = op1.v(xcp.vpg)
echo "vpg_lock = $&vpg0"
destroy op1
alter rclr r=1e15
alter rcld r=1e15
alter @vfix[pwl] = [ 0 1 1 1 ]
alter vpgfix dc=$&vpg0
@RUNS@
* the pump's leakage into vcp with hold asserted, detector idle (operating point)
alter vhold dc=@VDD@
op
let leak = i(vmeas)
echo "leak_hold_a = $&leak"
.endc
.end
