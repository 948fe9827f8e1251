tuning_band: one band a transient, vctrl stepped through the pump's window, frequency read at fdiv (P = 7)
* Filled in by benches/tuning.py: <HEADER> / <NETLIST> (signoff's corner header and cell netlist), <ROOT>,
* <CONTROL> (one alterparam / tran / write per band, its maximum step from the band's expected frequency).
* vctrl: 0.30 V, the window's middle, vdd - 0.29 V, each held for a count of fdiv periods (below).
* P = 7 (0111): f_osc = 2 x 7 / T_fdiv. lo_count sits on ck in the chain; here its pin is a capacitor.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mmd.sp
.include @ROOT@/rf/coil.sp
.include @ROOT@/rf/mixer_load.sp

.param code=0
.param vlo_w=0.30 vhi_w={vdd-0.29} vmid_w={(vlo_w+vhi_w)/2}
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

.include @ROOT@/benches/tuning_chain.sp
vb4 band4 0 {vdd*b4}
vb3 band3 0 {vdd*b3}
vb2 band2 0 {vdd*b2}
vb1 band1 0 {vdd*b1}
vb0 band0 0 {vdd*b0}
* vctrl steps by count of fdiv edges: a thermometer of fdiv rising edges (XSPICE flops, d of the first held
* high) gives s_k high from edge k on; vctrl leaves 0.30 V after edge 3 and the middle after edge 5, 0.3 ns
* after the edge (0.2 ns flop delay, 0.1 ns ramp), and the run stops at edge 7 (stop when s7). Each level then
* holds one whole fdiv period of settling (14 oscillator cycles less 0.3 ns) and one measured period:
* lo: E2 -> E3, middle: E4 -> E5, top: E6 -> E7.
aadf [fdiv] [fdivd] adc_b
.model adc_b adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
vone one 0 1
aone [one] [oned] adc_one
.model adc_one adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
as1 oned fdivd NULL NULL s1 s1b dff_b
as2 s1   fdivd NULL NULL s2 s2b dff_b
as3 s2   fdivd NULL NULL s3 s3b dff_b
as4 s3   fdivd NULL NULL s4 s4b dff_b
as5 s4   fdivd NULL NULL s5 s5b dff_b
as6 s5   fdivd NULL NULL s6 s6b dff_b
as7 s6   fdivd NULL NULL s7 s7b dff_b
.model dff_b d_dff(clk_delay=0.2n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
adac [s3 s5 s7] [a3 a5 a7] dac_b
.model dac_b dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.1n t_fall=0.1n)
evc vctrl 0 poly(2) a3 0 a5 0 {vlo_w} {vmid_w-vlo_w} {vhi_w-vmid_w}   ; vlo_w + (vmid_w - vlo_w) a3 + (vhi_w - vmid_w) a5
vp3 p3 0 0                             ; P = 7
vp2 p2 0 {vdd}
vp1 p1 0 {vdd}
vp0 p0 0 {vdd}
clc ck 0 4f                            ; lo_count's ck pin (NAND 0.6u + 0.8u) and its wire

* xtrtol=7: XSPICE devices otherwise cut trtol to 1 and double the time points; the flops' few events need no
* finer steps. reltol=1e-3 with at most 50 points an oscillator cycle: frequencies 0.05 % (1.7 MHz) below a
* reltol=1e-4 run of band 0 (0.4 % of the band's range), at half its cost.
.options method=trap maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 xtrtol=7
.control
set num_threads=1
save v(fdiv) v(ck) v(vctrl) v(vlo) v(vmid) v(vhi) v(a7)
@CONTROL@
.endc
.end
