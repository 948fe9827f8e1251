gate_share: the varactors' gates' share of a vctrl step over the trim's windows and at 1 MHz (RP2)
* bias_beta, vco (band 0) and the coil at their operating point, vctrl from a source at vdd / 2, the tank
* damped by 20 Ohm across it so that it does not start (its common mode, which the gates' return sees through
* the coupling capacitors, stays on the coil's centre tap). The loop sees
* the tuning gain Kvco (1 - s) with s the gates' share of a vctrl change, and the trim counts it after a
* preset step (PSETTLE = 128 reference periods, then a 256-period window, doc/registers.md). Both shares are
* printed per group, and gate_share_diff_pct is the largest difference between them.
* The oscillator is not running here. Under oscillation the varactors' mean capacitance, and with it the
* share, is larger (doc/failures.md has the chain's figure), but the gates' return is the same RC.
.include cells/bias_beta.sp
.include cells/vco.sp
.include rf/coil.sp

vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
xvco tank_p tank_n vctrl 0 0 0 0 0 vdd nbias vdd 0 vco
xl tank_p tank_n vdd coil
rdamp tank_p tank_n 20
vvc vctrl 0 dc {0.5*vdd} ac 1 pwl(0 {0.5*vdd} 0.1u {0.5*vdd} 0.101u {0.5*vdd+0.01})
ea na 0 poly(2) xvco.vga1 0 xvco.vga2 0 0 0.5 0.5
eb nb 0 poly(2) xvco.vgb1 0 xvco.vgb2 0 0 0.5 0.5

.options method=trap
.control
set num_threads=1
tran 2n 2.9u
meas tran a0 avg v(na) from=0.05u to=0.1u
meas tran b0 avg v(nb) from=0.05u to=0.1u
meas tran aw avg v(na) from=0.989u to=2.767u
meas tran bw avg v(nb) from=0.989u to=2.767u
meas tran apk max v(na) from=0.1u to=0.2u
meas tran bpk max v(nb) from=0.1u to=0.2u
let sa_win = (aw - a0) / 0.01
let sb_win = (bw - b0) / 0.01
let sa_step = (apk - a0) / 0.01
let sb_step = (bpk - b0) / 0.01
ac lin 1 1meg 1meg
let sa_1mhz = real(v(na))
let sb_1mhz = real(v(nb))
let da = abs(sa_1mhz - tran1.sa_win)
let db = abs(sb_1mhz - tran1.sb_win)
let gate_share_diff_pct = 100 * db
if da > db
  let gate_share_diff_pct = 100 * da
end
let share_a_1mhz_pct = 100 * sa_1mhz
let share_b_1mhz_pct = 100 * sb_1mhz
let share_a_1mhz_mag_pct = 100 * mag(v(na))
let share_b_1mhz_mag_pct = 100 * mag(v(nb))
let share_a_window_pct = 100 * tran1.sa_win
let share_b_window_pct = 100 * tran1.sb_win
let share_a_step_pct = 100 * tran1.sa_step
let share_b_step_pct = 100 * tran1.sb_step
echo "share_a_step_pct = $&share_a_step_pct"
echo "share_b_step_pct = $&share_b_step_pct"
echo "share_a_1mhz_pct = $&share_a_1mhz_pct"
echo "share_b_1mhz_pct = $&share_b_1mhz_pct"
echo "share_a_1mhz_mag_pct = $&share_a_1mhz_mag_pct"
echo "share_b_1mhz_mag_pct = $&share_b_1mhz_mag_pct"
echo "share_a_window_pct = $&share_a_window_pct"
echo "share_b_window_pct = $&share_b_window_pct"
echo "gate_share_diff_pct = $&gate_share_diff_pct"
.endc
.end
