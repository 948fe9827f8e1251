* mash_cosim: the MASH 1-1-1 RTL (rtl/mash111.sv, wrapped by rtl/mash_cosim.sv) inside a deck, through
* ngspice's d_cosim code model running Icarus Verilog (ivlng.so, ivlng.vpi).
*
* The compiled RTL is mash.vvp in ngspice's working folder (the run folder); the fraction is a parameter
* of the wrapper, set when compiling (nint = 10, fractional mode):
*   iverilog -g2012 -Pmash_cosim.FRAC=<F> -o mash.vvp $ROOT/rtl/mash_cosim.sv $ROOT/rtl/mash111.sv
* (or once for all channels, without -P, and "+frac=<F>" added after "mash.vvp" in sim_args below).
*
* Ports: mclk, rst_n analog in (0/vdd, threshold vdd/2); w3..w0 the word (MSB first), 0/vdd.
* The word changes just after mclk crosses vdd/2 rising (adc 1 ps + d_cosim 1 ps + ramp 20 ps, plus up to
* one time step of adc_bridge sampling); it is registered in the RTL, so it holds for the rest of the
* reference period. frac_err stays inside as a digital node (xNAME.frac_err).
* Every delay is set explicitly (bridges and d_cosim): XSPICE's default is 1 ns each.

.subckt mash_cosim mclk rst_n w3 w2 w1 w0 vdd vss
ain [mclk rst_n] [dmclk drst_n] mash_adc
.model mash_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
* d_cosim pins: the wrapper's inputs (mclk, rst_n), then its outputs (word[3:0] MSB first, frac_err)
amash [dmclk drst_n] [dw3 dw2 dw1 dw0 frac_err] mash_vvp
* delay: d_cosim's own output delay, 1 ns unless set (its least is 1 ps)
.model mash_vvp d_cosim(simulation="ivlng" sim_args=["mash.vvp"] delay=1e-12)
aout [dw3 dw2 dw1 dw0] [w3 w2 w1 w0] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)
.ends mash_cosim
