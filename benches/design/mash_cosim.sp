mash_cosim check: the MASH 1-1-1 RTL through d_cosim at channel LK, 2000 cycles of a 144 MHz mclk
* LK: f_LO = 1470.080 MHz, N = 10.208889, F = round((N - 10) x 2^24) = 3504574.
* The .control block compiles the RTL into the working folder (mash.vvp, FRAC = F) before the run.
* Figures, from the word sampled in the middle of each reference period (where retime takes it), for the
* 2000 periods after the first mclk edge after reset (word[0] .. word[1999] of the twin, model/mash111.py):
*   mash_mean_ratio   mean word (8 w3 + 4 w2 + 2 w1 + w0) / vdd
*   mash_mean_err     mash_mean_ratio - (10 + F / 2^24). Over M cycles from reset the MASH's own bound is
*                     2^-25 + 2 / M = 1.0e-3 at M = 2000; the twin gives the exact value (1.1111e-4 at LK)
*   mash_word_min, mash_word_max   extreme words: 7..14 (y = -3..+4)

.include $ROOT/benches/lib/mash_cosim.sp

.param tper=6.944444n tstep={tper/100} t0={10*tstep} tr=20p
.param ncyc=2000
* rising mclk edges at t0 + k tper; the first after the reset's release is k = 2, which makes word[0]

vsup vdd 0 {vdd}
vmclk mclk 0 pulse(0 {vdd} {t0} {tr} {tr} {tper/2-tr} {tper})
vrstn rst_n 0 pwl(0 0 {t0 + 1.5*tper} 0 {t0 + 1.5*tper + tr} {vdd})
xmash mclk rst_n w3 w2 w1 w0 vdd 0 mash_cosim
bratio ratio 0 v = (8*v(w3) + 4*v(w2) + 2*v(w1) + v(w0)) / {vdd}
* wire load: the retime flops' data inputs (2 gates, 2 fF each)
cw3 w3 0 4f
cw2 w2 0 4f
cw1 w1 0 4f
cw0 w0 0 4f

.options method=trap
.tran {tstep} {t0 + (ncyc + 3)*tper} 0 0.5n

.control
set num_threads=1
shell iverilog -g2012 -Pmash_cosim.FRAC=3504574 -o mash.vvp $ROOT/rtl/mash_cosim.sv $ROOT/rtl/mash111.sv
run
* resample on the tstep grid (tper / 100): word[j] sits mid-period at index 10 + 100 (2 + j) + 50
linearize v(ratio)
let acc = 0
let wmin = 100
let wmax = -100
let j = 0
while j < 2000
  let w = floor(v(ratio)[260 + 100*j] + 0.5)
  let acc = acc + w
  if w < wmin
    let wmin = w
  end
  if w > wmax
    let wmax = w
  end
  let j = j + 1
end
let mash_mean_ratio = acc / 2000
let mash_mean_err = mash_mean_ratio - (10 + 3504574 / 16777216)
let mash_word_min = wmin
let mash_word_max = wmax
echo "mash_mean_ratio = $&mash_mean_ratio"
echo "mash_mean_err = $&mash_mean_err"
echo "mash_word_min = $&mash_word_min"
echo "mash_word_max = $&mash_word_max"
.endc
.end
