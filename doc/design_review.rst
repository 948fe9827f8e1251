Design review
=============

The plan was reviewed before any circuit existed (DR1 to DR12) and read again for five more cases (SR1 to
SR5). Release 1 was reviewed as first landed (RV1 to RV11), release 2 as landed (RV12 to RV17), release 3's
pump gain in a skewed lock is RV18, the oscillator's en RV19, integer mode's targets RV20, lock from any phase at
the release RV21, and the plan's fixes for release 2 were checked by hand (RP1 to RP4).
Every finding has one row below.

Severity is high when a binding row fails or the loop does not lock, medium for a project row or a margin,
and low for documentation or method. Status is that of the clean-clone CI run of commit 328f6df, and a
pending finding names its entry on the pending list (``signoff/pending``).
Figures are given at tt / ss_hot / ff_cold and come from that run unless another commit is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status

   * - DR1
     - The MASH word changes inside the divider's sampling window. With the divider lagging and tau2 at 2.0
       to 2.4 ns, divider edges fall 0.62 to 3.76 ns after the reference edge while the word changes at
       3.47 ns plus clock-to-Q, so the plan's 0.3 ns margin was really -0.3 to 0.1 ns. A late sample repeats
       a word, which is a 4.7 ns phase step.
     - high
     - The word changes half a reference period from the centre of the edge window in every skew state.
       Four TSPC flops retime it on the divider's edge, delayed by the tau2 replica in (1,0)
       (``cells/retime.sp``), which leaves about 1.7 ns of margin whatever tau2 is.
     - ``retime`` bench with the divider edge swept over s + e in each skew state (``retime_words``, margins
       printed). The loop bench prints ``retime_setup_ns`` and ``retime_hold_ns``.
     - met. 0 wrong words. Setup 0.91 / 0.71 / 0.95 ns and hold 2.01 / 1.88 / 2.16 ns (CI run of commit
       759cd06).

   * - DR2
     - The band search cannot resolve bands by counting fdiv. A count of the 144 MHz fdiv resolves 1/(144 MHz
       x T) and a band decision needs 0.15 % (0.07 % at 25 % overlap), so a bit takes 4.6 to 9.5 us and a
       search 23 to 48 us against 6 us. A wrong early bit also costs a band.
     - high
     - A transistor LO counter (``lo_count``, a TSPC Johnson ring with unit-distance outputs) gives LO-cycle
       resolution, 0.5 us a bit and 3 us a search. The band search counts the LO through it
       (``rtl/bandsearch.sv``, ``rtl/locount.sv``).
     - Model bench with the logic around the model (``channels_locked``, ``lock_time``). ``tuning`` counts
       ``lo_count`` at the ends of 1.35 to 1.61 GHz (``lo_count_errors``).
     - met. 23 / 23 / 23 channels, lock time 14.48 / 13.97 / 14.51 us, 0 counter errors. The 12 errors at
       ss_hot of earlier runs came from the clock gate's NAND, widened in commit 715c1d2.

   * - DR3
     - The pump trim cannot hold 1 MHz plus or minus 25 %. A charge step measures Kvco x Icp / C, but the
       bandwidth goes as Icp x R1 x Kvco. The R1 x C spread of 0.81 to 1.21 gives 1.30 MHz at ss_hot and 0.75
       MHz at ff_cold, and codes 8 to 23 span 2.9 times where 6 times is needed.
     - high
     - A ratiometric trim. Kvco is counted between vlo and vhi, which are I_unit x R_ladder apart in the rppd
       of R1 (``cells/bias_beta.sp``), and Icp = (20 + code) x I_unit / 8 with a 7-bit code (``cells/cp.sp``).
       The table is filled at power-up, and each tune counts its band again, on the half of the ladder that
       holds the lock point when that lies in an outer quarter (``rtl/trim.sv``, ``rtl/seq.sv``). The lo_ctrl
       register map gives the rule under "The trim".
     - Model bench: bandwidth and phase margin over every band after trim at 13 lock points, each with the
       logic's code. ``tests/test_trim_rule.py`` (no code at 0 or 127). The logic bench's ``channels_lock``
       case checks each tune's code against the rule.
     - met. Bandwidth 0.852 to 1.168 / 0.873 to 1.157 / 0.783 to 1.184 MHz, phase margin at least 52.2 /
       51.4 / 55.5 deg. The first rule read 0.726 MHz at ff_cold (CI run of commit bb8285b).

   * - DR4
     - Supply ripple reaches the varactor through its coupling capacitors. 10 mV at 20 MHz on vdd rides the
       tank's common mode, and a 10 kOhm bias behind 0.45 to 1 pF passes 45 to 80 % of it, which is 27 to 62
       MHz/V of pushing and 1.4 to 4 ps peak to peak against 2 ps.
     - high
     - The filter's capacitors, the presets and the varactors' gate bias are referred to vdd, so both
       varactor terminals move together (``cells/lpf.sp``, ``cells/vco.sp``, ``cells/bias_beta.sp``).
     - ``pushing`` bench in the band of highest Kvco, vctrl through the filter as built (``supply_pushing``,
       ``pushing_vctrl_ripple`` at most 6 %).
     - met. 0.42 / 1.20 / 0.58 ps, and vctrl keeps 3.1 / 3.3 / 3.6 % of the ripple.

   * - DR5
     - The loop bench costs hours. About 370 transistors at 21 us a point cost 19 CPU-minutes a simulated
       microsecond, so lock and a step over 9 us take 2.9 hours a corner.
     - low
     - The loop deck holds at most 400 transistors, starts near lock and has its rows first in the limits
       file, so its runs start first. The bench became the specification's two runs (RV7).
     - ``tests/test_loop_bench.py`` holds the deck at 400 transistors or fewer. CI prints each bench's time.
     - met. 396 transistors, loop bench 19.7 / 18.1 / 22.0 minutes.

   * - DR6
     - The band array covers no more than the cap_cmim spread. About 90 % of the tank is cap_cmim, and its
       corners move 2.75 GHz to 2.88 and 3.15 GHz to 3.02 before any MOS or temperature shift.
     - high
     - A design range of 2.70 to 3.21 GHz at tt with a step of about 0.56 % over 5 bits.
     - ``tuning`` at every corner (``cover_low``, ``cover_high``, margins beyond 2.88 and 3.00 GHz printed).
     - met. 2.680 to 3.169 / 2.633 to 3.139 / 2.730 to 3.201 GHz at the divider's output. The tt design
       range is missed at both ends, but the rows hold with 150 and 139 MHz of margin at the worst corner.

   * - DR7
     - The in-band row pushed tau1 beyond the detector's re-arm time. The pump dominates in band (-116
       against -136 dBc/Hz), and a ratio (tau1 + tau2) / tau1 of 1.6 needs tau1 over 3.3 ns, so a ratio-7
       cycle (4.7 ns) loses its divider edge and slips.
     - high
     - Integer mode for the in-band reading runs with skew off at (1,1), the same on-time as the skew, so
       tau1 stays at 0.3 to 0.6 ns (``cells/pfd_sr.sp``).
     - ``pfd`` bench (``pfd_tau1``, ``pfd_tau2``, ``pfd_rearm``, ``pfd_no_slip``). The model prints in-band
       for fractional skew on and off and integer at (1,1) and (0,0).
     - pending (``pfd_tau1_loaded``, ``inband_folding``). tau1 0.415 / 0.584 / 0.302 ns with no slip on the
       pfd bench, but 0.624 ns at ss_hot with the pump as its load. In-band 11.27 / 20.17 / 7.03 dB against
       3 dB (RV12).

   * - DR8
     - The skew's one-sided charge drives vcp out of compliance. Icp x tau2 on C2 moves vcp by 4 tau2 (2 pi
       f_c)^2 N / Kvco, 0.13 to 0.22 V at 50 MHz/V. Lock points near the window's top or bottom then leave
       the pump's compliance, and folding returns on about a third of the channels.
     - high
     - The sequencer picks the skew direction per channel so that the pulse swings vcp toward vmid
       (``rtl/seq.sv``), and Kvco is kept at 40 MHz/V or more.
     - The loop bench prints vcp's minimum and maximum. The model checks compliance for every channel at
       every corner.
     - met. vcp 0.50 to 0.77 / 0.41 to 0.67 / 0.43 to 0.66 V in the settling run, and 0.40 to 0.78 V over
       the model's channels. The (0,1) state's kink is RV12.

   * - DR9
     - A lost reference goes unnoticed. If the reference stops while locked, the DN flop drives vctrl to the
       rail in 0.2 us (4 to 12 channels away), while the lock detector, sequencer and status freeze with
       lock = 1 because they all run on the reference.
     - high
     - The ``refmon`` watchdog on fdiv asserts ``hold`` on the pump, clears lock and reports NO_REF. Status
       reads run on ``sclk`` alone (``rtl/regs.sv``).
     - The logic bench's ``ref_stopped`` case stops the reference in every sequencer state. ``cp`` bench
       (``hold_leakage``). A planted fault that leaves the watchdog out of hold.
     - met. Hold within 11 reference periods in every state (CI run of commit bb8285b), leakage at most 0.142
       nA, the fault caught.

   * - DR10
     - Divider ratio changes were never tested. The tuning bench ran fixed ratios, but 7 to 8 switches the
       extension cell, which the MASH does often.
     - high
     - The divider runs a pseudo-random ratio sequence 7 to 14 with every transition.
     - ``tuning`` runs the sequence on ``cml2cmos`` and the divider at the top ck frequency
       (``divider_counts``, ``ratio_transitions``).
     - met. 64 transitions with 0 miscounts at every corner (CI run of commit 759cd06).

   * - DR11
     - ``cml2cmos`` and the divider were budgeted only for 1.44 to 1.50 GHz, but the band search and the
       corners drive them at 1.35 to 1.61 GHz.
     - high
     - Their budgets were widened to 1.35 to 1.61 GHz (``cells/cml2cmos.sp``).
     - ``tuning`` drives them over every band's range.
     - met. ``divider_counts`` 0 / 0 / 0, every band divides.

   * - DR12
     - Nothing selects the band again when temperature drifts. About 750 ppm of headroom is left after
       search, and an LC tank drifts more than that over -40 to 85 C.
     - high
     - A quarter of a band's range is kept to each window edge, and LOST_LOCK starts a new search
       (``rtl/seq.sv``).
     - The logic bench's ``drift`` case injects a slow drift after lock.
     - met. Lock lost at +28450 ppm, LOST_LOCK reported, band 18 locked within 10 ppm (CI run of commit
       bb8285b).

   * - SR1
     - The trim table goes stale with temperature. It is filled once at power-up, so a chip that warms from
       -40 to 85 C before a tune looks up a code that no longer holds the bandwidth. I_unit moves only 5 %
       (19.06 / 19.89 / 20.11 uA at ff_cold / tt / ss_hot) because rppd and mobility move in opposite
       directions, but Kvco and R1 still move.
     - medium
     - Each tune counts its band again inside the lock-time margin and takes the code from that count
       (``rtl/trim.sv``, ``rtl/seq.sv``).
     - The logic bench's ``cold_fill_hot_use`` case fills the table at -40 C and tunes LA, LK and LW at 85 C,
       each of which must get the rule's hot code.
     - met. ``logic_failures`` 0.

   * - SR2
     - With tau1 = 0.6 ns, tau2 = 2.6 ns and the MASH's peak error, dn falls after the next reference edge,
       and a false reset slips a cycle in lock.
     - high
     - 2 tau2 + tau1 + 1.38 ns + reset recovery is kept under 6.94 ns, which bounds tau2 to 1.6 to 2.3 ns
       (Ports and conventions between blocks, "Loop numbers").
     - ``pfd`` bench with the divider at the lock point plus and minus 1.38 ns in every skew state
       (``pfd_tau2``, ``pfd_rearm``, ``pfd_no_slip``).
     - met. tau2 1.884 / 2.241 / 1.619 ns, re-arm margin 1.093 / 0.099 / 1.817 ns, no slip. The thin margin
       at ss_hot is RP4.

   * - SR3
     - The pump keeps driving the filter during a preset. During search and table fill the pump, not held,
       drives vcp to a rail while the preset ties only vctrl to an unbuffered ladder, so vctrl sits far from
       its preset.
     - high
     - The preset ties vcp, C1's node and vctrl together (``cells/lpf.sp``), and the sequencer asserts
       ``hold`` whenever a preset is active (``rtl/seq.sv``).
     - ``cp`` bench runs ladder, filter and pump with hold asserted at each preset (``preset_error``, at
       most 5 mV).
     - met. 0.0004 / 0.0018 / 0.0011 mV.

   * - SR4
     - vmid follows the unit current's spread. A ladder made as I_unit x R puts vmid off the pump window's
       centre when I_unit moves.
     - medium
     - vmid comes from an rppd divider of the supply, free of I_unit, and vlo and vhi sit symmetrically about
       it (``cells/bias_beta.sp``).
     - ``bias`` bench (``ladder_low``, ``ladder_high``). ``tuning`` prints the ladder with the coverage.
     - met. vlo / vmid / vhi 0.425 / 0.599 / 0.773 V at tt, 0.382 / 0.573 / 0.767 V at ss_hot and 0.472 /
       0.625 / 0.774 V at ff_cold.

   * - SR5
     - No bench or constraint covers the routed MASH word's delay into the retime flops. The word launched on
       mclk must arrive within about 1.95 ns less setup at the slow corner, which the flow's ordinary period
       does not check.
     - medium
     - ``rtl/mash111.sv`` registers ``word`` at its output. The flow gets a constraint of at most 1.2 ns from
       mclk to word, clock tree included, which waits for the logic's flow in release 4.
     - ``retime`` bench with 0.3 and 1.2 ns of clock-to-word delay (``retime_words``). The flow's timing
       report.
     - pending (``review2_word_delay``). 0 wrong words at both delays.

   * - RV1
     - The tank's swing does not drive the divide-by-two in the lower bands. Rp = (wL)^2 / Rs falls as f^2
       down the bank to about 130 to 150 Ohm differential in bands 22 to 31, where 5.6 mA gives about 1.1 V
       pp. The coupling then leaves 0.45 V peak on clock gates that need about 0.6 V, so bands 22 to 31 at
       tt and 10 to 31 at ss_hot give no output.
     - high
     - A tail segment switched by band4 adds swing where Rp is low (``cells/vco.sp``). The divide-by-two's
       latch ring runs by itself near its output band, so it divides 2.6 to 3.4 GHz on about 0.6 V
       (``cells/div2_cml.sp``).
     - ``div2_sense`` bench: the least swing that divides from 2.6 to 3.4 GHz against the tank's least
       (``div2_swing_margin`` at least 30 %, ``div2_divides``, ``vco_startup`` at least 2.5). ``tuning``:
       every band divides.
     - met. Divides on 534 / 600 / 450 mV pp against the tank's least 1302 / 1261 / 1259 mV (margin 144 /
       110 / 180 %), start-up gain 2.79 / 2.61 / 2.96, ``divider_counts`` 0.

   * - RV2
     - The loop was designed for 55 MHz/V and 100 uA but runs at about 40 MHz/V and 94.6 uA, with the pump's
       replica low-pass (51 kOhm, 2 pF, 20 pF) on vcp outside the design. fc is 0.64 to 0.72 MHz, a real
       pole stays near the zero, and a 0.5 ns phase step takes 1.0 to 1.7 us to come back within 50 ppm.
     - high
     - The trim code per band comes from the measured Kvco (DR3), the replica's network is counted in the
       model's filter, the filter was sized again from the blocks as built (``benches/design/loop_ac.py``),
       and the loop starts 600 ppm off lock with the filter charged while the pump holds.
     - The loop bench prints the start error, the lock time and the step's settling. The model's bandwidth
       and phase margin rows include the replica's network.
     - met. Start 598 / 596 / 602 ppm off, lock in 1.10 / 0.86 / 1.02 us, step settled in 1.14 / 1.00 /
       1.10 us, ``freq_error_ppm`` 6.46 / 10.79 / 0.12.

   * - RV3
     - The varactors' junctions and channel depletion hang about 0.75 pF from vctrl to vss against about 1.4
       pF to vdd, so vctrl keeps 25 to 30 % of a vdd ripple, which gives 2.34 ps at ss_hot against 2 ps. The
       pushing bench's 1.01 ps floor was the gate bias still settling.
     - high
     - Shared-diffusion varactors and a 1.4 pF local return from vctrl to vdd (``cells/vco.sp``). The
       ripple starts after the gates have settled.
     - ``pushing`` bench (``pushing_vctrl_ripple`` at most 6 %, ``supply_pushing``, ``pushing_floor`` under
       0.2 ps).
     - met. 3.1 / 3.3 / 3.6 %, 0.42 / 1.20 / 0.58 ps, floor 0.12 / 0.11 / 0.17 ps.

   * - RV4
     - The loop deck's operating point is ill-posed. At DC the balanced divide-by-two puts ck near vdd/2 and
       leaves the TSPC stages, the retime flops and the detector's divider flop half on, and source stepping
       solves at tt only ("timestep too small" at ss_hot and ff_cold).
     - high
     - A legal logic state by ``.nodeset`` (``benches/lib/loop_nodeset.py``), the divide-by-two's kick, and
       no floating dynamic node.
     - The loop bench's transistor run at every corner.
     - met. The transistor run ran at every corner, with 0 count errors and 0 of 3 sign errors.

   * - RV5
     - The varactors' coupling capacitors, 5 times the varactor, throw away 31 % of its tuning. Each band
       spans about 0.70 % at ss_hot, and the overlap is 19.5 % against 25 %.
     - high
     - Larger couplers, the fixed capacitor trimmed, and the gate-bias resistors scaled to keep their time
       constant (``cells/vco.sp``).
     - ``tuning`` (``band_overlap``).
     - met. 68.69 / 59.04 / 69.55 %.

   * - RV6
     - The spur bench takes the oscillator's gain from a constant of an earlier run, picked by the supply's
       value, so a change of the oscillator leaves the spur on the old gain.
     - low
     - The bench measures band 0's gain at its own corner in the same run and prints it.
     - ``spur`` bench (``ref_spur``).
     - met. Gain 100.1 / 86.6 / 116.5 MHz/V, spur -52.2 / -52.86 / -51.85 dBc.

   * - RV7
     - The whole transistor loop costs 60 to 100 CPU-minutes a corner and had not shown lock, and its bench
       allowed 110 minutes against CI's hard stop at 120.
     - low
     - The loop bench runs the specification's two runs at every corner (``benches/loop.py``). The whole
       transistor loop at tt stays a make target (``make loop-transistors``) whose result is recorded in the
       README.
     - CI within 30 minutes a bench and corner and 45 minutes in all. The recorded whole-transistor lock at
       tt.
     - met. ``make loop-transistors`` on commit 5de03c0 locked the whole transistor loop at tt to 0.16 ppm
       (lock in 0.88 us, 154.5 minutes), and on commit 5c66007, with the detector and the pump extracted, to
       38.7 ppm over its last 0.5 us with a slow tail (85.9 minutes; README). The loop bench reads 0 count and
       sign errors at every corner. The clean-clone CI run of commit 7533227 took 1850 s, its loop bench 16.4 /
       16.1 / 17.4 minutes a corner.

   * - RV8
     - The tuning bench runs 110 minutes a corner, because bands whose divider gives no output run to the
       stop bound and every band runs the whole chain.
     - low
     - The bands run on the oscillator alone, and the divider chain only at the range's ends and for the
       ratio sequence.
     - ``tuning`` within 30 minutes a corner.
     - met. 22.8 / 22.5 / 19.3 minutes (CI run of commit 759cd06), and within its 30-minute limit here.

   * - RV9
     - Figures in the documents cited local run folders, so a reader could not tell which commit and command
       made a figure.
     - low
     - The documents cite the command and the commit, and the CI run where it was one.
     - Read at review.
     - met.

   * - RV10
     - The tuning bench read each vctrl level 14 oscillator cycles after its step, while the varactors' gate
       bias settles through 21 kOhm on about 1.8 pF (about 37 ns). Band 16 at tt read 16.7 of its 19.2 MHz,
       so ranges, gains and overlaps read about 13 % low, and the presets came from that table.
     - medium
     - Each level is read from its own operating point, vctrl a DC source and a short transient for the
       frequency (``benches/lib/chain_fit.py``, ``benches/tuning.py``).
     - ``ramp_check`` bench: band 16's static curve against a slow ramp within 1 % of the band's range
       (``ramp_agreement``). ``make tuning-ramp``.
     - pending (``ramp_agreement``). 2.20 / 2.09 / 2.13 %. The up and down ramps differ by 2 to 4 % whatever
       the slope, and three attempts are recorded in Design failures and their fixes.

   * - RV11
     - vctrl carries the tank's second harmonic. In the whole transistor loop at tt it held 39 mV at 5.88
       GHz against 4.5 mV at 144 MHz, because the varactors' common-mode current returned only through C3
       (0.2 pF, 135 Ohm there), and the control node mixes that into the varactors' bias.
     - medium
     - 1.4 pF from vctrl to vdd beside the varactors (``cells/vco.sp``), counted in the filter's third pole
       with C3 unchanged (phase margin 55.2 deg at 1 MHz, ``benches/design/loop_ac.py``).
     - The loop bench's transistor run prints ``vctrl_2fosc_mv`` and ``vctrl_144mhz_mv``.
     - met. 18.5 / 16.3 / 24.2 mV at 2 f_osc, against 36.6 mV at tt before. No limit is set.

   * - RV12
     - The skewed-reset detector folds more noise than no skew. In-band, fractional with skew on against
       integer, reads 11.3 / 20.2 / 7.0 dB against 3 dB, and skew on is 5.6 / 13.4 / 2.1 dB worse than skew
       off. In (0,1) the reference flop's reset meets the reference's falling edge at T/2 - tau1, a 3.4 to
       5.7 fC bump inside the MASH's span at tt and ss_hot. The divider's output delay follows the word's
       low bit (2.9 / 3.9 / 2.4 ps). tau2 spreads 1.62 to 2.24 ns, which leaves ff_cold's span 0.24 ns from
       the curve's bend and ss_hot's re-arm at 0.099 ns.
     - high
     - Both skewed states linear over the lock point plus and minus (1.38 + 0.2) ns at every corner and
       crossing. The detector's reset must not depend on its clock's level, the divider's output is retimed
       on ck, tau2 is held between 1.38 ns plus the pump's turn-on plus 0.2 ns and the re-arm bound by one
       analog delay (RP1, RP4), DR8's skew choice is kept where both states are linear, and the detector's
       bench is loaded by the pump's switches.
     - ``inband_folding`` met at every corner, ``folding_cut`` printed. Project rows for each skewed curve's
       deviation from its line over the span, the kink's margin, the divider's word-dependent delay, tau1
       with its real load, and re-arm.
     - pending. The kit flop's (0,1) bump is gone (own flop ``pfd_ff``), fdiv is retimed on ck
       (``mmd_p0_step`` under 0.06 ps at every corner), tau2 reads 1.82 to 2.35 ns over the seven corners with no
       lost edge. ``inband_folding`` reads 7.68 / 1.92 / 3.66 dB (the CI run of commit b2167d5): met at ss_hot only. At tt
       the model bench's re-read of (0,1) near T/2 - tau1 finds a 5.4 fC departure that the pfd bench's sweep
       does not resolve. ``pfd_lin_01``, ``pfd_lin_10`` and ``pfd_deadzone`` are pending.

   * - RV13
     - The oscillator's transient frequency depends on the time step. Band 13 at tt reads -3045 / -1602 /
       -387 / -97 ppm at 37 / 50 / 100 / 200 points a cycle. The whole deck at xtrtol 50 runs near 23 points a
       cycle while its fit keeps about 37, so the held deck reads 813 to 1183 ppm below its fit and ``make
       loop-transistors`` started 6455 ppm off. With the step's error taken out the two agree within about
       70 ppm.
     - high
     - Every frequency that a row or a band choice reads is corrected from the run's own time points (RP3),
       with the error stated, and a deck is compared with its fit only after both are corrected. The whole
       transistor run is repeated on that basis.
     - The loop bench prints the held deck against its fit (a project row, at most 100 ppm). ``make
       loop-transistors`` locks within 50 ppm at tt, recorded with its commit.
     - met. Every frequency a row or band choice reads is step-free (``benches/lib/trap_error.py``), and the
       fit's table lies on vctrl's own mean over each reading (the start-up left vctrl 4 mV above its source,
       which had read the held deck 106 to 142 ppm low at tt). ``loop_held_fit`` reads 22.5 / 44.4 / 68.6 ppm at tt /
       ss_hot / ff_cold (the clean-clone CI run of commit b2167d5). ``make loop-transistors`` on commit 5de03c0
       locked to 0.16 ppm at tt.

   * - RV14
     - The jitter estimate leaves out the noise of the varactors' gate bias and the filter's resistors. The
       gate bias hangs from an I_unit sink through 5.5 and 17.7 kOhm with 0.34 pF to vdd and reads 123 and
       530 nV/rtHz at 100 kHz (ss_hot, band 0). Alone it gives -83.8 dBc/Hz free-running at 100 kHz against
       the model's whole oscillator at -97.1, which adds 0.23 to 0.68 ps at ss_hot and puts the jitter at
       1.945 to 2.047 ps against 2.0 ps. R1 and R3 add about 0.07 and 0.04 ps.
     - high
     - A quiet gate bias, filtered well below the loop bandwidth where it is made and still referred to vdd
       so that DR4 holds (RP2). The model adds the frequency noise K_A v_A + K_B v_B, with each group's gain
       measured and the gate noise from .noise, and the filter resistors' thermal noise.
     - The model bench prints each group's gain, the gate nodes' noise, the frequency-noise term's jitter,
       and the jitter with it at every corner.
     - met. Gate noise at 100 kHz 87 nV/rtHz at vgb (530 before), ``jitter`` with the frequency-noise
       term 0.729 / 0.649 / 0.623 ps and ``jitter_fm_ps`` 0.155 / 0.168 / 0.129 ps (the CI run of commit 67ec01f).

   * - RV15
     - The model has no state for the pump's replica loop. ``model_agreement`` reads 8.8 / 17.6 / 8.0 %, and
       at ss_hot the settling run overshoots 0.158 ns against the model's 0.093 ns. The replica (about 20 ns)
       changes I_up while a phase error is held, so the held pump curve that the model reads is not the
       loop's.
     - medium
     - The replica as a state of the model (vdum, CD, the amplifier's gain and zero), or the cause found and
       modelled.
     - ``model_agreement`` under 10 % at every corner. The specification's limit stays 20 %.
     - met in release 3 (the table below).

   * - RV16
     - The fault that must move a model row (R1 at half width) runs only in a release run, because its rerun
       of the model bench costs 29 minutes. In a clean-clone CI run of commit 74915d2 on a loaded machine the
       loop bench took 29.96 minutes at tt against its 30-minute limit.
     - low
     - The model bench within 8 minutes a corner (its pump sweep, 6.8 minutes, and its curves, 3.7 and 3.5,
       are most of its 17), and every bench within 20 minutes a corner on a loaded machine.
     - The model-row fault in every CI run. CI within 45 minutes.
     - partly met. The clean-clone CI run of commit 52942a3 took 2271 s with the model-row fault still at
       release only. Its loop bench took 14.0 / 13.0 / 15.4 minutes and its model bench 12.8 / 12.7 / 13.1,
       on the extracted netlists with each device's fingers as one instance (``layout/merge_fingers.py``).
       Every time-out is 30 minutes.

   * - RV17
     - The crossings had not been run, and the project cited documents outside it. No block bench had run
       slow and cold, fast and hot at low supply, or with the passives against the transistors, and ten
       files cited the plan or the review instead of the project's own documents.
     - medium
     - Each block's shortest bench runs once at the crossings, its result is recorded, and a failing case is
       mended and kept as a row or listed. The design as built is described in the project's own documents,
       which the files cite.
     - The crossing runs in the documents with their commands. No citation of a document outside the
       project.
     - partly met. The crossings are run and recorded (``doc/crossings.md``, ``benches/crossings.toml``);
       cml2cmos was mended for ss_cold, and ``vco_startup`` at the cold crossings and the detector's rows at
       ss_cold and ff_hot_low are pending. The citations of the plan stay for release 4.

   * - RV18
     - In a skewed lock the replica loop raised the pump's gain by T / (T - t_on): ``bandwidth_high`` 1.75 /
       2.01 / 1.60 MHz, ``phase_margin`` down to 35 deg.
     - high
     - A static replica, its cascodes on bias lines of their own.
     - ``pump_free_gain``
     - met: 0.85 / 0.75 / 0.33 %, ``bandwidth_high`` 1.212 / 1.213 / 1.181 MHz, ``phase_margin`` 55.4 /
       54.1 / 57.9 deg (the clean-clone CI run of commit 52942a3).

   * - RV19
     - The oscillator's cascode bias ran from en, so en's ripple reached the tail.
     - high
     - Bias from vdd; en drives gates.
     - ``supply_pushing`` at the crossings
     - pending: 2.08 ps at ss_cold, 0.70 at ff_hot_high.

   * - RV20
     - In integer mode the search, trim and lock targets used FRAC; the word was NINT.
     - high
     - Targets from NINT alone in integer mode.
     - The logic bench's ``integer_after_fractional``
     - met: ``logic_failures`` 0 (``signoff sim signoff/lo_synth.toml logic`` on commit 6550431).

   * - RV21
     - A skewed loop that slipped after the release pulled the way of its one-sided pulse: one LS release in
       64 never locked at ss_hot.
     - high
     - Acquire at (0,0), the skew set at the first good lock window.
     - ``release_misses``
     - met: ``release_misses`` 0 / 0 / 0 (the clean-clone CI run of commit 29bb93a).

   * - RP1
     - A tau2 made by counting ck fails in (1,0). The late reset follows the reference's edge, which is not on
       the ck grid, so up's on-time carries a sawtooth of one LO period, 67 to 69 fC peak to peak at 100 uA
       against today's 0.2 fC. Every channel gets fractional spurs of -18 to -36 dBc within 2 MHz.
     - high
     - One analog delay for both skewed states, tracking or trimmed by a code that the logic sets at power-up
       by counting a replica against the reference. Counting ck is struck from RV12's fix.
     - RV12's rows.
     - met in the design: one tracking delay, no trim, tau2 1.82 to 2.35 ns at the seven corners.

   * - RP2
     - A slow pole on the varactors' AC-coupled gates makes the trim and the loop see different gains. A
       vctrl step puts about an eighth of itself on the gates. With a 100 kHz pole that share is still
       settling in the trim's windows (chord 4.8 to 6.1 % low, Icp 5 to 6 % high), while at 1 MHz the gates
       float (0.875 to 0.90 of the static gain). ``bandwidth_low`` at ff_cold then falls to 0.717 to 0.741 MHz
       against 0.75, with the model still at 0.783, and the ramp check reads 9 to 11 % off.
     - high
     - Filter the gate bias's noise where it is made (an RC on the sink's gate) and keep each gate's own
       return fast.
     - The gate's share of a vctrl step over the trim's windows and at 1 MHz. ``bandwidth_low``,
       ``ramp_agreement``.
     - met. ``gate_share`` 0.29 / 0.31 / 0.25 % at tt / ss_hot / ff_cold (signoff sim runs of commit
       66e7686).

   * - RP3
     - Reading every frequency at 200 points a cycle does not fit the benches' time, and a common cap is not
       a common step. Tuning would take 73 minutes a corner, the loop bench 29 to 74 and the model bench's
       curves about 5 CPU-minutes alone. At 23 points a cycle each 1 % of step difference moves the frequency
       about 150 ppm, so two decks agree within 100 ppm only with steps within 0.7 %.
     - medium
     - Correct each reading from the run's own time points, with the coefficient fitted once a run at 50 and
       200 points a cycle, and compare a deck with its fit after both are corrected.
     - RV13's tests.
     - met. c is fitted once a run (1.18 to 1.24); tuning, the model's curves, ramp_check and the loop bench
       read step-free frequencies.

   * - RP4
     - The re-arm bound leaves no room for the loop bench's 0.5 ns offsets. At ss_hot the short side past
       the lock point is 1.48 ns, and the 0.5 ns release offset in (0,1) and step in (1,0) fall on it, which
       leaves about 1.0 ns for the MASH's 1.38 ns and loses an edge in 1.2 to 1.7 % of cycles. In (1,0) the
       bench reads re-arm as 3.7 ns against the next reference edge while the margin to the next divider edge
       is about 0.1 ns.
     - high
     - The bound counts the 0.5 ns (tau2 at most about 1.95 ns at ss_hot), or the benches put their offsets
       on each state's long side. Re-arm is read against the next edge of either input, with a count of lost
       edges.
     - ``pfd_rearm`` and the loop bench's re-arm against either input, with the count of lost edges.
     - met at the three corners. The loop bench's offsets lie on the long side and it reads re-arm against
       either input (``loop_lost_edges`` 0); ``pfd_rearm`` 0.18 ns at ss_hot, 0.10 ns at the ss_cold crossing
       (pending there).

Release 3: the drawn detector and pump
--------------------------------------

Release 3 draws the detector and the pump and puts their extracted netlists back into every bench that holds
them. The findings below touch these two blocks; each status is read again on the extracted blocks, from
the clean-clone CI run of commit 3fe2b1b (the pump with its static replica, RV18) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - id
     - what the drawn blocks change
     - status on the extracted blocks

   * - DR1
     - The retime flops and the divider are schematics, but their timing is taken from the detector's
       replicas (mclk, rck), which are now drawn beside the tau2 cell so that their wiring matches.
     - met. ``retime_words`` 0 / 0 / 0 at tt / ss_hot / ff_cold.

   * - DR7
     - tau1 is set by the flop's reset path, whose wiring grew with the drawing. The drivers of the long reset
       nets were doubled to hold re-arm at ss_hot (``doc/failures.md``, the drawn detector).
     - pending (``pfd_sr:spec:pfd_tau1``). tau1 0.297 / 0.411 / 0.221 ns against 0.3 to 0.6 (0.242 / 0.333 /
       0.182 on the schematics), re-arm 0.908 / 0.169 / 1.402 ns (``rearm`` met), no slip and no lost edge.
       In-band 0.96 / -0.14 / 1.62 dB against 3 dB (the clean-clone CI run of commit 52942a3).

   * - DR8
     - vcp's swing with the one-sided pulses depends on C2 and the pump's output capacitance, which the
       extraction adds to.
     - met. ``model_vcp_margin`` 0.164 / 0.109 / 0.161 V over the model's channels (the clean-clone CI run of
       commit 52942a3).

   * - DR9
     - The hold gate and its copies in the dummy path and the static replica are drawn side by side; hold
       still joins vo to vdum, which the holder keeps on vcp.
     - met. ``hold_leakage`` 0.95 / 1.52 / 0.27 nA against 10 nA on the extracted pump, ``preset_error``
       0.41 / 0.96 / 0.13 mV, and the logic's fault (hold without the watchdog) caught.

   * - RV12
     - The skewed curves' linearity is read on the extracted detector and pump.
     - pending (the detector's rows), in the clean-clone CI run of commit 52942a3: ``pfd_lin_01`` 3.00 / 5.10
       / 1.92 ps (1.25 / 2.63 / 1.74 on the schematics) and ``pfd_deadzone`` 21.2 / 27.0 / 14.2 ps against
       2 ps; ``pfd_lin_10`` 1.70 / 1.72 / 1.11 ps, ``pfd_kink`` 0.658 / 1.044 / 0.405 ns and tau2 1.993 /
       2.279 / 1.804 ns hold. ``inband_folding`` is met (DR7).

   * - RV15
     - The model reads the pump's held curve, scaled by the gain measured with the replica free
       (``Pump.free_gain``); with the static replica it carries no replica state.
     - met. ``model_agreement`` 6.58 / 5.97 / 3.85 % (the limit stays 20 %; the clean-clone CI run of commit
       52942a3).
