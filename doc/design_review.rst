Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic only, and a second set of cases was raised later against the plan and the specification. Each case below has its failing case, its severity, the fix that the design carries (or the reason for none), and the test or run that covers it. No limit of the specification was changed for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At a 1.2 V gate the hv switch saturates below the class-E peak current (35 to 66 uA/um needed, 23 to 35 uA/um available at the slow corners).
     - blocks pout, drain_efficiency
     - ``pa_gate`` couples the last driver through a MIM and restores the gate's low level to about 0.25 V, so the gate swings to about 1.4 V. The switch is 2.4 mm, so the sized peak current (79 mA, from the sizing script) stays well under its 152 mA saturation current at slow_hot (``switch_char`` on the schematic, both in ``doc/design_run.md``).
     - ``--isat`` check of ``becsynth.classe design``; pout and drain_efficiency at slow_hot.
   * - R2
     - Choke equations with a finite feed give 3.8 V peaks and -1 V dips.
     - blocks zvs, vds_peak
     - ``becsynth.classe`` solves the finite feed as a periodic piecewise-linear circuit and is tied by tests to the choke algorithm and to the lossless point at omega L_feed = 0.732 R.
     - ``tests/test_classe.py``; zvs and vds_peak.
   * - R3
     - The gate-drive charge crosses the 0.2 nH return and rings the gate-source voltage by about 30 %.
     - costs margin
     - ``pa_drvlast``, ``pa_gate`` and the vdrain decoupling return to pgnd.
     - gate-source extremes printed by ``pa_tran``; zvs.
   * - R4
     - A taper of 3.5 costs more driver power than budgeted.
     - costs margin
     - The budget uses 1.6 to 1.7 C_g vdd^2 f plus crowbar, and ``pa_tran`` prints ``vdd_mw`` and ``vdrain_mw`` apart.
     - supply_power.
   * - R5
     - The hold capacitor charges only through the bias resistor of node ``a``, so a 100 kohm bias settles too slowly.
     - costs margin
     - R_a (C1 + C2 + C_h) is kept under 10 ns, and ``det_acc`` prints each step's settling slope.
     - detector_error and the printed slopes.
   * - R6
     - A one-third divider gives a 0.13 V reading at 0.5 V and slow_hot, so offset and temperature drift cost 0.35 to 0.45 dB.
     - costs margin
     - The divider is near one half, the pair is sized for an offset sigma under 2 mV, and the drift is in the budget.
     - detector_error with 10 samples at four corners.
   * - R7
     - A conductance-only switch model reads at least 2.3 dB high at slow_hot.
     - blocks model_pout
     - The model's switch will carry a threshold and a transconductance, and ``model_cmp`` will extract the saturation current.
     - model_pout (not built yet, listed in ``signoff/pending``).
   * - R8
     - A signed dB error of -2 dB passes a maximum of 0.7 dB.
     - process risk
     - ``becsynth.tester`` returns the largest absolute error.
     - ``tests/test_tester.py`` with +1 and -1 dB in both orders and a factor of 2.
   * - R9
     - Forty ``det_acc`` runs may not fit the CI time, and the stepped run's temperature is not confirmed.
     - CI risk
     - Short hold time constant, one run timed and recorded in the README, and a post script that fails unless the stepped run ran at the corner's temperature.
     - ``tests/test_detpost.py``; the README's run times.
   * - R10
     - Q 15 inductors and the feed's DC drop cost about 1 dB that the plan did not carry.
     - costs margin
     - Finite feed near omega L_feed = 0.75 R_L, loaded Q 1.2, a 35 ohm network with a small L match, and a 2.4 mm switch.
     - pout and drain_efficiency.
   * - R11
     - At slow_hot r_on rises 1.5 to 2 times and costs 1 to 2.5 dB.
     - blocks pout at slow_hot
     - 2.4 mm switch and lifted gate levels (see the failure note on slow_hot).
     - pout at slow_hot.
   * - R12
     - The gate-drain and drain-source peaks exceed the model card's 3.0 V level at 0.9 V.
     - process risk
     - ``pa_tran`` prints ``vgd_peak`` and ``vds_peak``. The 0.45 um channel is kept because a 0.6 um channel needs 33 % more width, and its output capacitance would take most of the shunt capacitance.
     - vds_peak; the printed vgd_peak.
   * - R13
     - The printed equations of the reference give C_x near 58.4 pF against the published 53.69 pF.
     - test risk
     - None. The case stays as a listed miss with its analysis (``doc/failures/sizing_published_cx.md``).
     - ``tests/test_classe.py`` (expected failure, printed).
   * - R14
     - A stopped drive leaves an AC-coupled gate at its bias, above threshold.
     - blocks safe disable
     - With ``pa_en`` low the gate is pulled to pgnd. With ``pa_en`` high the gate's level is set by a clamp that only lifts its low level, so with no drive it rests below threshold.
     - disabled_drain_current (startup) and idle_drain_current (no_drive).
   * - S1
     - With ``pa_en`` high and no carrier, a biased gate would conduct tens of milliamps through the feed.
     - blocks safe idle
     - The DC restorer of ``pa_gate`` (see R14). The crowbar current of the driver chain with no carrier is printed by ``no_drive``.
     - idle_drain_current.
   * - S2
     - ``det_ready`` can rise before the PA output and the detector have settled.
     - costs test accuracy
     - Not built yet. ``pa_ctrl`` must start its settle count when ``pa_en`` and ``det_en`` are both high, clear it when either falls, count the PA's start-up too, and restart after each supply step.
     - Listed in ``signoff/pending`` with ``pa_ctrl``.
   * - S3
     - Ideal bench supplies hide the on-die decoupling.
     - costs margin
     - The test fixture feeds vdd and vdrain through 1 nH and 0.1 ohm leads, and the vdrain decoupling (60 pF to pgnd) resonates with its lead near 590 MHz, away from the carrier and its harmonics.
     - Every transistor bench uses ``pa_fixture``.
   * - S4
     - The first cycles after enable may overshoot the settled drain peak.
     - blocks device stress
     - ``startup`` records the drain-source peak from before the enable edge until after the disable edge, at 0.9 V drain supply.
     - burst_vds_peak.
