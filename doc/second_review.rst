Second review of the plan: cases and what became of them
=========================================================

A second reading of the plan and the specification (nothing simulated by the reviewer) gave five cases.
Each entry says, in the project's own words, what the case was, what was run or read to check it, and its
status: fixed, already handled, not built yet (its rule written into the part's description and the case on
``signoff/pending``), or still open (and listed). The first review's findings DR1 to DR12 and their tests are
in ``doc/review.md``.

1. The pump trim table goes stale with temperature
--------------------------------------------------

*Case.* The table is filled once at power-up; if the chip warms from -40 to 85 C before a tune, the looked-up
code no longer holds the bandwidth, because I_unit x R1 x Kvco moves.

*Checked.* ``benches/bias.sp`` (cells/bias_beta.sp) at the three corners gave I_unit = 19.06, 19.89 and
20.11 uA at ff_cold (-40 C), tt and ss_hot (85 C): a 5 % spread, not the 30 % the case assumed, since the
beta multiplier's rppd and its mobility move in opposite directions. Kvco and R1 still move.

*Status.* Not built yet: the trim and the sequencer are release 2 logic. Rule written into the plan for that
part: each tune re-measures the chosen band's entry inside the lock-time margin, and the model gets a case that
fills the table at -40 C and tunes at 85 C. Listed as ``review2_trim_drift`` on the pending list.

2. A tau2 of 2.6 ns lets detector pulses overlap the next reference edge
------------------------------------------------------------------------

*Case.* With tau1 = 0.6 ns, tau2 = 2.6 ns and the MASH's peak error, dn falls after the next reference edge
and a false reset slips a cycle in lock.

*Checked.* The design keeps 2 tau2 + tau1 + 1.38 ns + reset recovery under 6.94 ns: tau2 is 1.6 to 2.3 ns
(doc/interfaces.md). ``benches/pfd.sp`` measures tau1 and tau2 at tt, ss_hot and ff_cold, and drives the
divider edge at the lock point +- 1.38 ns in every skew state: no cycle slip at any corner; the re-arm margin
is printed (``rearm_margin_ns``; thinnest at ss_hot).

*Status.* Fixed (bound adopted and tested at both extremes of e in each state).

3. The pump keeps driving the filter during preset
--------------------------------------------------

*Case.* During search and table fill the pump, not held, drives vcp to a rail while the preset ties only
vctrl to an unbuffered ladder, so vctrl sits far from its preset.

*Checked.* The preset ties vcp, the C1 node and vctrl together (cells/lpf.sp), and ``hold`` is asserted
whenever a preset is active (doc/interfaces.md; the loop bench does so). ``benches/cp.sp`` runs ladder, filter
and pump with hold asserted at each preset: ``preset_err_mv`` 0.32 mV at tt.

*Status.* Fixed in the analog part; the sequencer that asserts hold with every preset is release 2 logic and
carries the rule.

4. vmid follows the unit current's spread
-----------------------------------------

*Case.* vlo/vmid/vhi as I_unit x R put vmid off the pump window's centre when I_unit moves.

*Checked.* vmid comes from an rppd divider of the supply, free of I_unit, and vlo/vhi sit symmetrically about
it (cells/bias_beta.sp); ``benches/bias.sp`` gives vlo/vmid/vhi = 0.425/0.599/0.773 V (tt),
0.382/0.573/0.767 V (ss_hot), 0.472/0.625/0.774 V (ff_cold), all inside the window. The ``tuning`` bench now
biases the oscillator from bias_beta and prints the ladder's voltages with the coverage.

*Status.* Fixed.

5. No bench or constraint covers the routed MASH word's delay into retime
-------------------------------------------------------------------------

*Case.* The word launched on mclk must reach the retime flops within about 1.95 ns less setup at the slow
corner, which the flow's ordinary period does not check.

*Checked.* ``rtl/mash111.sv`` registers ``word`` at its output. ``benches/retime.sp`` applies a clock-to-word
delay of 0.3 ns and 1.2 ns and sweeps the divider edge over s + e in every skew state: wrong words 0.

*Status.* Partly fixed; the flow constraint (mclk to word, clock tree included, at most 1.2 ns) is not built
yet: the logic's flow is release 4. Listed as ``review2_word_delay`` on the pending list.
