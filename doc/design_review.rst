Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic only, and a second set of cases was raised later against the plan and the specification. The cases D1 to D8 were found on the schematic, L1 to L5 while drawing, M1 and M2 on the model, H1 in the harmonic records, C1 in the controller's bench and F1 in its flow. E1 to E4 came from a review of the extracted core outside the bench's exact conditions, I1 from the CI run of the first mend, and L6 to L10 while the drive path and the output capacitors were drawn. P1 to P5 came from the review of the plan for the high-power mode, P6 to P8 while that mode was built on the schematic, P9 at its crossings, S1 from a run that stopped the carrier while enabled, M3 from a model run through the enable edge, and S5 from runs at the low end of the drive range. Each case below has its failing case, its severity, the fix that the design carries (or the reason for none), and the test or run that covers it. No limit of the specification was changed for any of them.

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
     - ``pa_gate`` couples the last driver through a MIM and restores the gate's low level to about 0.3 V, so the gate swings to 1.26 to 1.45 V over the corners. The switch is 2.8 mm, so the peak channel current at slow_hot (69 mA in ``switch_char``) stays under its 123 mA saturation current at the gate level the driver gives there (``doc/design_run.md``).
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
     - ``pa_ctrl`` starts its settle count when ``pa_en`` and ``det_en`` are both high, clears ``det_ready`` on the edge where either falls, and restarts after each ``supply_step`` pulse. Its 12 cycles at 50 MHz are about three times the worst start-up plus the detector's settling.
     - logic_bench and logic_reset (``logic_sim``), and ready_after_settling (``ctrl_cosim``, the controller driving the whole circuit).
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
   * - D1
     - The test board grounded vss ideally; with 0.5 nH the output power at slow_hot fell and vss moved by 0.4 V, because the driver's currents crossed from vdd (decoupled to pgnd) to vss through the bond wires.
     - blocks pout
     - vss leaves the die on two bond wires of its own (0.5 nH, Q 15 in ``pa_fixture``), pgnd keeps its 0.2 nH. Only the input stage and the detector return to vss, fed from ``vdd_quiet`` (``pa_supply``). The driver, last stage, gate block and match capacitor return to pgnd, and the gate's duty cycle was brought back near 50 % (``doc/failures/package_vss_return.md``).
     - Every bench through ``pa_fixture``; pout, drain_efficiency and zvs.
   * - D2
     - Best-case resistors and MIM against slow transistors at 85 C cost 0.95 dB (8.69 dBm).
     - blocks pout at a crossing
     - The network is centred on the MIM tolerance (best-case MIM alone costs 0.02 dB). The gate's low level now comes from a diode-connected hv replica on an rppd divider, with every resistor of the restorer rppd, so it rests on ratios and thresholds, not on absolute resistance. With the 2.8 mm switch, 88 pF coupling and a duty cycle near 50 %, the crossing gives 9.69 dBm (``doc/failures/gate_bias.md``).
     - pout_passive_crossing in ``signoff/pa_crossings.toml``; ``doc/crossings.md``.
   * - D3
     - With no carrier the gate idled near 0.4 V, so the idle drain current fast and hot neared 100 uA and failed with mismatch (41 to 294 uA over 30 samples).
     - costs margin, fails with mismatch
     - The drive sense in ``pa_driver`` holds the reference off until the drive toggles (``hold``), so with no carrier the gate rests at pgnd and the switch draws only its off-state leakage: 2.13 to 2.14 uA over the 30 samples. Start-up is later by about 20 ns at slow_cold (``doc/failures/gate_bias.md``, ``doc/failures/carrier_stop.md``).
     - idle_drain_current_fast_hot in ``signoff/pa_crossings.toml``; idle_drain_current.
   * - D4
     - MIM devices of 90 x 90 um and 200 x 200 um exceed the kit's 75 x 75 um a device, and the IP held 97 % of a chip's recommended MIM area.
     - blocks DRC
     - Bulk decoupling is lv NMOS in inversion (25 pF a device, 1 um channel), and every remaining MIM is 75 x 75 um or less. The MIM area fell from about 169,000 to about 68,000 um2.
     - Reading of ``circuits/``; DRC comes with the drawn blocks.
   * - D5
     - vdd - vss swung up to 1.52 V at fast_cold, above the lv card's 1.5 V.
     - process risk
     - Each supply is decoupled to the ground of the blocks it feeds (vdd to pgnd in ``pa_drvlast``, ``vdd_quiet`` to vss in ``pa_supply``). ``pa_tran`` prints ``vdd_vss_max`` and ``lv_vds_max``.
     - lv_supply_stress and lv_drain_source_stress.
   * - D6
     - ``switch_char`` drove the gate to 1.4 V, which slow_hot never reaches.
     - costs margin
     - ``switch_char`` runs the whole circuit, measures the gate's plateaus and the peak channel current, then r_on and the saturation current at the measured high level (``doc/design_run.md``).
     - ``switch_char``; the sizing run's saturation check.
   * - D7
     - CI ran 208 core-minutes of ngspice on a slow machine.
     - CI risk
     - ``pa_tran`` starts from the enabled operating point, and the windows and steps of ``det_acc``, ``startup`` and ``no_drive`` were sized from their measured settling, to about 45 % of the core time (``doc/bench_time.md``).
     - The README's bench times and CI time.
   * - D8
     - Margins of 0.24 dB (pout, slow_hot) and 0.18 V (vds_peak, fast_cold) would not survive drawing.
     - costs margin
     - 2.8 mm switch with 88 pF coupling, a duty cycle near 50 % and the gate's low level from an hv replica: at least 9.69 dBm over the corners and crossings (ss_bcs_hot), 3.18 V at fast_cold and 54.5 mW at tt (``doc/crossings.md``). ``pa_tran`` prints ``pae_pct``.
     - pout, vds_peak, supply_power; ``doc/crossings.md``.
   * - L1
     - The drawn switch's drain carries 411 fF to pgnd and 157 fF to its gate, so with the 22 um shunt MIM the turn-on voltage at fast_cold reached 21.6 %.
     - blocks zvs on the extracted core
     - Metal2 and Via1 only under each strip's own bar, and the shunt MIM shrunk to 16 x 16 um (``doc/failures/drawn_drain_capacitance.md``).
     - zvs, pout, vds_peak on the extracted core; ``doc/layout_pa_switch.md``.
   * - L2
     - Magic extracts every finger as a device, so the kit's per-device gate resistance is divided by the finger count, and the last stage's 1,176 fingers slow a whole-circuit run more than ten times.
     - costs accuracy and CI time
     - ``make extract`` merges the drawn fingers into the schematic's devices and keeps every extracted capacitance (``layout/reduce.py``, ``doc/failures/finger_extraction.md``).
     - ``tests/test_reduce.py``; LVS of the merged netlists in ``signoff/pa_switch.toml`` and ``signoff/pa_drvlast.toml``.
   * - L3
     - The rails of the switch add resistance that a capacitance-only extraction never shows.
     - costs margin
     - Rails and top-metal plates drawn for 51 mohm at the worst device, under 5 % of r_on at tt, worked from the drawn via counts (``layout/pa_switch_rails.py``, ``doc/layout_pa_switch.md``).
     - The rails' calculation in the layout note.
   * - L4
     - The drawn pair's 7.3 fF from each drain to its own hold node couples part of the carrier into the hold node, and the readings fall by about 5 %.
     - costs detector accuracy
     - None needed: the one-point trim takes out the gain, and detector_error stays within its limit on the extracted pair (``doc/layout_det_pair.md``).
     - detector_error on the extracted core.
   * - L5
     - Magic's via routine read the script's box in internal units, skipped every via of the first pair drawing with only a warning, and still wrote the GDS.
     - blocks LVS
     - The script switches units around each via call (``layout/det_pair.tcl``); LVS of each block catches a missing via.
     - lvs in ``signoff/det_pair.toml``; fault_layout.
   * - M1
     - The model's switch lets the drain rise about 20 ps earlier after turn-off than the extracted switch, so the model gives 0.1 to 0.5 dB more output power than the transistors, most at the slow corners.
     - costs model accuracy
     - None that a measurement supports: a 25 ps channel lag set by hand took the error down, but no simulation of the switch gives that value, so the fitted 5 to 6 ps stays. ``model_pout`` (0.7 dB) is met at every corner; the 0.3 dB aim is missed at slow_cold and slow_hot (``doc/model.md``).
     - model_pout at every corner.
   * - M2
     - The first model drew no current from vdd, so it had no overall efficiency and missed the lift of pgnd by the drive chain's current.
     - costs model accuracy
     - The gate drive carries the mean vdd current of the transistor run (I_supply, fitted by ``model_cmp``) into pgnd. The model's error fell by 0.03 to 0.04 dB at every corner (``doc/model.md``).
     - model_pout; the overall efficiency of ``doc/model_records.md``.
   * - H1
     - The L match's shunt capacitor leaves the second harmonic at -16.6 to -18.0 dBc, 12 dB over the stretch row, and a loaded Q of 2.5 would gain only about 6 dB.
     - misses a stretch row
     - The match capacitor is the capacitor of a series trap at 3.9 GHz (0.707 pF with 2.36 nH, ``python3 -m becsynth.classe trap``), which presents the same 0.94 pF at the carrier. -42.9 dBc at tt and -32.0 to -32.9 dBc at the other corners and crossings (``doc/failures/second_harmonic.md``).
     - second_harmonic (stretch) at every corner; ``tests/test_classe.py``.
   * - C1
     - ``det_ready`` fell one clock after the enable that dropped, so for 20 ns it said ready over a detector or PA that was already off.
     - wrong test reading
     - ``det_ready`` is cleared from the enables' next values, so it falls on the same edge as the enable (``rtl/pa_ctrl.sv``, ``doc/pa_ctrl.md``).
     - logic_bench, which checks ``det_ready`` after every clock edge.
   * - F1
     - The kit's die-level density rules give 12 errors on the bare controller block, because the stock flow fills metal only and a 135 um block stays under the minimum densities.
     - none for the block
     - Printed as ``density_drc_errors`` and not counted in ``violations``; every other rule of the deck is counted. The rules belong to the finished die after its own fill (``doc/flow.md``).
     - logic_flow, flow_violations.
   * - E1
     - ``make typical`` in a fresh clone with an empty HOME stops after 4 s, because the configuration names the drawn blocks' merged extractions and the target did not build them.
     - blocks the first command
     - ``make typical`` depends on ``layout`` and ``extract``; the GDS rule deletes the old file before Magic runs (``doc/failures/first_command.md``).
     - ``make typical`` in a fresh clone, timed in the README.
   * - E2
     - With -6 dBm of drive the gate stops switching at slow_cold, and slow_hot gives 0.66 dBm at 0.8 V.
     - blocks pout at reduced drive
     - A second self-biased inverter in ``pa_input``, on vss behind a 0.6 pF MIM, held off while disabled like the first, with a pull-down at its input that sets its output about 0.1 V above its trip point (``doc/failures/drive_range.md``).
     - pout_low_drive at every corner; vds_peak_high_drive and the two lv rows at +3 dBm; gain_stage_stability; startup; idle_drain_current.
   * - E3
     - Into 3:1 at 180 deg, fast_cold and 0.9 V, the switch's gate-drain peak reaches 3.38 V, over the hv device's 3.3 V maximum gate voltage.
     - process risk
     - Coupling capacitor from 88 to 29 pF and reference ratio from 1.222 to 1.54, which lift the gate's low level to about 0.35 V and keep the high level under the clamp's 1.5 V; the reference feed is faster too (``doc/failures/mismatch_gate_drain.md``).
     - The five mismatch rows at 135, 180 and 225 deg at fast_cold; ``make mismatch`` (``doc/mismatch.md``).
   * - E4
     - The clean-clone ``.ci/run`` took 119 times the user time of one ``pa_tran`` run at tt, which a 2-core machine of the slower kind cannot finish inside CI's 120 minutes.
     - CI risk
     - The faster restorer lets ``det_acc`` start its trim run and first step after 40 ns in place of 80 ns and shortens the start-up burst from 120 to 85 ns; ``no_drive`` averages over 100 to 150 ns; the settle count of ``pa_ctrl`` follows the faster start-up (9 cycles in place of 12), so ``ctrl_cosim`` ends at 300 ns; the +3 dBm stress rows run at fast_cold, their worst corner; the planted network fault reruns one transient (``doc/bench_time.md``).
     - The README's run-time table. The clean-clone run of commit f4bb226 stood at 126 times one ``pa_tran`` run timed alone right after it, and that of commit 337e9df, with the high-power mode and on a faster machine, at 150, so the budget stays open (``signoff/pending``, ci_budget; ``doc/bench_time.md``).
   * - I1
     - With the first fix of E2, a gain stage on pgnd at the head of ``pa_driver``, the chain with ``pa_en`` high and no carrier settled near mid-rail at slow_cold and oscillated near 370 MHz through the supply and ground leads; the drive sense then turned the switch on, and the drain drew 54.8 mA (clean-clone ``.ci/run`` of commit dbacedc).
     - blocks idle_drain_current
     - The gain stage moved to ``pa_input`` on vss, where the pgnd bounce reaches the chain only after its gain, and its input pull-down gives the first driver stage a rest offset of about 0.1 V from a ratio of rhigh resistors (``doc/failures/drive_range.md``).
     - idle_drain_current at every corner; idle_drain_current_fast_hot with 10 samples; pout_low_drive.
   * - L6
     - The kit's Magic ``cap_cmim`` generator clamps each side to 30 um with only a log message, so a 36 um or 70 um MIM is drawn at 30 um.
     - blocks the network's tuning
     - The scripts pass ``wmax 75 lmax 75`` (the kit's largest MIM device); LVS compares every MIM's size within 1 %.
     - lvs in ``signoff/pa_outcaps.toml`` and ``signoff/pa_gate.toml``.
   * - L7
     - Magic exits with status 0 after a Tcl error, so a script that stopped early left the previous GDS and ``make`` reported success.
     - wrong build
     - The GDS rule deletes the old file first (``Makefile``).
     - ``make layout``; drc and lvs of every drawn block.
   * - L8
     - On the kit's hv devices with full via cover, the generator puts each strip's Metal2 0.105 um from the gate bar (M2.b).
     - blocks DRC
     - ``layout/pa_gate.tcl`` draws the replica and the disable device with partial via cover.
     - drc in ``signoff/pa_gate.toml``.
   * - L9
     - With the drive path drawn, its blocks' estimated wire loads are gone, but the short routes between abutting blocks (``pa_input`` to ``pa_driver``, ``pa_drvlast`` to ``pa_gate``, ``pa_gate`` to the switch's gate stub) lie in no block and are not simulated.
     - costs margin, small
     - None yet: the routes are a few micrometres where the blocks abut, and the assembled core's extraction will carry them.
     - The assembled core, not built yet (``signoff/pending``).
   * - L10
     - With ``pa_input`` drawn, its gain stage skipped cycles with -6 dBm of drive at slow transistors, best-case passives and -40 C: 4.04 dBm at 0.8 V (``pa_tran`` at ss_bcs_cold, extracted core of commit d65454e). The schematic of the same block gave 10.42 dBm, so the extracted wiring on ``first`` (22 fF to the rails) tipped a marginal stage over.
     - blocks pout_low_drive at a crossing
     - The first inverter from 36/16 um to 52/24 um, which drives the coupling capacitor and the gain stage's input with more margin (``doc/failures/drive_range.md``).
     - pout_low_drive_crossing at ss_bcs_cold and ss_bcs_hot (``signoff/pa_crossings.toml``); pout_low_drive; input_stability.
   * - P1
     - A cascode gate at a DC bias from vdrain or vdd cannot hold the upper device's gate-drain voltage at the drain's 5.5 V peak (1.6 V, fast_cold) and still turn the device on while the stack conducts.
     - blocks the mode's stress rows or its output power
     - ``pa_casc_bias`` is a cross-coupled voltage doubler clocked by the last stage, about twice vdd; the upper gate sits on 15 pF to pgnd, fed through 1 kohm, and follows a share of the drain swing. The bias settles within about 30 ns of the drive (``doc/failures/hp_cascode_bias.md``).
     - hp_cascode_bias, hp_vds_stress, hp_gate_stress, hp_burst_vds_stress, hp_burst_gate_stress, hp_mismatch_vds_stress and hp_mismatch_gate_stress in ``signoff/pa_hp.toml``; the planted bias fault.
   * - P2
     - The stack loads the shunt capacitance two to three times more than the base switch at the same r_on, so the mode's output power at slow_hot has little headroom.
     - blocks hp_pout
     - A 4.0 mm lower and a 4.0 mm upper device with their own last stage (``pa_drvlast_hp``) and 44 pF gate coupling (``pa_gate_hp``); 118 pF of MIM decoupling holds vdrain at the carrier (``doc/failures/hp_switch_efficiency.md``). The network is not sized from the stack's drain charge, because the sizing script finds no design for it above 17 ohm (``doc/failures/hp_network_sizing.md``, ``signoff/pending``).
     - hp_pout at the four corners; hp_drain_efficiency at 1.4 and 1.6 V; hp_overall_efficiency.
   * - P3
     - With its body on pgnd the upper device carries 2.2 to 2.7 V of source-body bias, which raises its threshold where P1 needs it low.
     - costs margin
     - The upper device sits in an isolated p-well with its body on its source and the deep n-well on the drain; it halved the stack's dissipation at tt. The p-well junction sees the upper device's drain-source voltage and the deep n-well the drain.
     - hp_junction_stress; hp_vds_stress.
   * - P4
     - With the mode's 10-sample detector set and both modes' eight-phase sweeps, CI would need about three times its budget.
     - CI risk
     - The mode's detector row runs at the four corners without mismatch in CI; the 10-sample set and the eight phases at every corner are ``make hp-records``, and the crossings ``make hp-crossings``.
     - The README's run-time table; ``doc/detector_hp.md`` and ``doc/mismatch_hp.md``. CI stays over its budget (``signoff/pending``, ci_budget).
   * - P5
     - vss blocks and pgnd blocks in one assembled core extract as one ground.
     - blocks the core's LVS
     - None yet: the core is not assembled.
     - The assembled cores, not built yet (``signoff/pending``, pa_core).
   * - P6
     - A rectifier on the drain's own swing never lifted the bias above its start, and a doubler of hv devices did not pump, because the hv NMOS needs 2.0 V on its gate to pass 1.2 V.
     - blocks the mode
     - The doubler's recharge pair is lv NMOS in an isolated p-well on the doubler's switched supply, and its output pair lv PMOS with the n-well on the bias (``doc/failures/hp_cascode_bias.md``).
     - hp_cascode_bias; hp_lv_stress (any two terminals of the doubler).
   * - P7
     - With hv MOS decoupling only, vdrain stayed soft at the carrier: about 20 mW went between the pad and the feed, the drain returned to about 1.6 V before turn-on and the drain efficiency was 25.5 % at tt.
     - blocks hp_drain_efficiency
     - 118 pF of MIM from vdrain to pgnd in ``pa_outcaps_hp`` (``doc/failures/hp_switch_efficiency.md``).
     - hp_drain_efficiency; hp_pout.
   * - P8
     - With 2 kohm between the bias and the upper gate's 15 pF, the output at slow_cold was still rising 125 ns after the enable edge, so the start-up bench could not judge it.
     - blocks hp_startup
     - 1 kohm, which lets the upper gate follow the bias in about 15 ns.
     - hp_startup at the four corners.
   * - P9
     - At the crossing ff_hot_high and 1.4 V the mode's drain efficiency is 39.0 % (``make hp-crossings`` on commit 337e9df).
     - misses hp_drain_efficiency at a crossing
     - None yet; the cause is not found (``doc/failures/hp_crossing_efficiency.md``).
     - ``make hp-crossings`` (``doc/crossings.md``); ``signoff/pending``.
   * - S1
     - With pa_en high, a stopped or faded carrier left the chain free-running near 400 MHz; the drain peaked at 5.9 V.
     - blocks vds_peak
     - Offsets in ``pa_input``; drive sense and hold in ``pa_driver`` and ``pa_gate`` (``doc/failures/carrier_stop.md``).
     - carrier_stop rows; carrier_stop_hp rows.
   * - M3
     - The model stopped at every pa_en edge ("Timestep too small"): the drive's supply step met the 1 nH vdd lead without decoupling.
     - blocks model records with an edge
     - 125 pF vdd-pgnd and the supply filter in ``pa_model_top`` (``doc/failures/model_enable_edge.md``).
     - model_enable_edge in ``model_cmp``.
   * - S5
     - At -6 dBm a stop left a 0.64 ns last on-pulse (3.77 V, slow_cold), and an enable edge at ss_bcs_cold could settle skipping cycles (6.71 dBm).
     - misses vds_peak and pout at the drive range's low end
     - Class-AB bias of the first inverter's PMOS and a larger offset (``doc/failures/low_drive_offset.md``).
     - carrier_stop_vds_peak_low_drive; pout_enable_low_drive_crossing.

The drive path's drawing also raised one question that needed no change. The merged extractions set ``pre_layout=0`` on every device, which takes the kit's overlap and fringe allowance out of the model. The kit's own Magic extraction writes ``pre_layout=0`` on every device it extracts, so the project keeps the kit's convention; with ``pre_layout=1`` put back, the edge of ``pa_driver`` at tt reads 74.8 ps against 65.4 ps (limit 150 ps).
