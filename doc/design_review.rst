Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding is a failing case worked through by hand at the worst corner. A second reading of the plan against the specification added case S1. R10 to R13 were found in the first cut's CI run and in reruns of its run folders, and R14 to R18 in a review of the amended plan against its budgets, after which the plan was mended. R19 to R25 come from a reading of the built channel's CI run (commit 20e16e9) and of its delay deck at the five corners that the sign-off then held, and R26 from the delay bench at ss_hot, one of the two corners added after them. The table keeps every finding, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 16 us channel run ends before the first 2 nA reset at ss_cold (about 17.4 us with the high cap corner and Cin/A0), so done never rises and the 2 nA code has no value.
     - serious
     - The channel deck runs 22 us and the mismatch deck 14 us, with rst_n released at 1 us. The fusion script fails a conversion that ends without done.
     - The channel bench at ss_cold in CI, and ``test_conversion_without_done_fails``.
   * - R2
     - At ff_hot the low cap corner gives Q0 = 25.6 fC, gm falls and T_x grows, so a 30 ns reset puts the 20 nA error near -3.3%.
     - serious
     - The budget is kept per corner. t_p is about 25 ns from MIM delay capacitors, so that it tracks Cf, t_d is held near 5 ns and the comparator input load near 25 fF.
     - fused_20n and fused_2n at every corner with the core extracted, ``dead_ns`` printed by every channel run, and the model bench's ``t_d_ns``, ``t_p_ns``, ``handover_ns`` and error breakdown at every corner.
   * - R3
     - With the comparator's PMOS inputs in series with its NMOS inputs, a 1.2 V trip point at 1.71 V leaves the PMOS below threshold at ss_cold, and the branch starves.
     - serious
     - The PMOS inputs are lvt devices with at least 100 mV of Vsg above threshold at ss_cold.
     - The delay bench prints the core current at the crossing at every corner, and the crossings run (``doc/crossings.rst``) has ss at -20 C with both supplies.
   * - R4
     - The offset budget applied the per-device mismatch coefficient once for a pair, and the sizes it implied load the integrator output with about 93 fF, which breaks the 20 nA row.
     - serious
     - Offset and output load are sized together, with both comparator pairs conducting.
     - comp_offset_sigma and cout_max on the extracted core, and the model bench's ``c_out_ff`` and ``handover_ns`` at every corner.
   * - R5
     - frc rising at the end of a conversion makes one pulse. A start on the next cycle raises INT before that edge has passed the synchroniser, and N gains one.
     - serious
     - A start is taken only after frc has been high for four cycles.
     - logic_failures, whose testbench starts conversions from two cycles before done to eight cycles after it and raises pulse with every rise of frc, and the planted fault ``start_before_frc_high.patch``, which it catches. No channel run has two conversions.
   * - R6
     - Boost through a second tail and sink pair leaves an offset step of about 0.27 mV when it ends, which alone gives 1.7% code sigma at 20 nA.
     - serious
     - Boost raises the current of the same tail and sink devices through their local mirror diodes.
     - code_sigma_20n with the core extracted, and the model bench's ``boost_step_sigma_uv`` and its code sigma.
   * - R7
     - With frc holding the latch set, the clear chain has run for microseconds when frc falls, so a forced reset ends after one gate delay.
     - minor
     - The chain is driven by Q and not frc, so a forced reset ends t_p after frc falls.
     - The delay bench prints ``tp_forced_ns`` beside the natural ``tp_ns``.
   * - R8
     - Verilator fires no edge at time zero, so frc stays low until the first clock edge while rst_n is low, and the operating point has the switch open.
     - minor
     - frc is asserted asynchronously while rst_n is low, and every bench holds rst_n low for 1 us.
     - Every channel run, and logic_reset (the Icarus reset test).
   * - R9
     - The OTA's PMOS input pair at 0.6 V leaves its tail about 0.15 V of VSD at ss_cold.
     - minor
     - The tail keeps at least 0.1 V at ss_cold, with lvt input devices.
     - The loop bench prints ``vsd_tail_mv`` at every corner and in the crossings run.
   * - S1
     - One conversion per current sees a single pair of clock roundings. A 20 nA error of -2.7% can pass although another chip at the same corner, with its pulses 25 ns later, exceeds 3%.
     - serious
     - The fusion script times the resets from the analog pulse edges of the same run and reports the 2 nA and 20 nA errors with both roundings at their worst.
     - fused_2n and fused_20n, and ``test_rounding_extremes_bracket_the_true_error``.
   * - R10
     - In channel_mc the 20 nA period spreads from 1336 ns to 1873 ns over 25 samples (code sigma 20%). Two samples rerun with boost disabled come within 1.7% of each other, so the spread is the change of the OTA's offset between boost and static bias, left unsettled when the switch opens.
     - serious
     - Boost ends from its own delay at least one static settling time before the switch opens at tt, and the OTA's devices run at matched inversion levels so that boost moves the offset little.
     - code_sigma_20n, and the own rows boost_step_sigma (ota_step) and reset_settle_sigma (the input node at the switch opening, 30 samples).
   * - R11
     - One sample never converts, because each folding branch carries the difference of a 61 uA sink and a 54 uA half-tail, about 7 uA, and mismatch takes it to zero.
     - serious
     - Each folding branch carries at least 10 uA at typical and 6 uA at every corner and in every sample, from matched tail and sink units.
     - The own rows fold_tt, fold_min and fold_min_mc (ota_step), and code_sigma_20n.
   * - R12
     - Dead time is 64 ns at tt and 58 ns at ff_hot against 37 ns. The comparator gives 13 to 24 ns of it and the hand-over T_x about 21 ns, because the output node carries about 80 fF.
     - serious
     - The comparator is at most 5 ns at ff_hot and 10 ns at ss_cold on the extracted core, and the whole output node is at most 36 fF.
     - reset_delay on the extracted core, the own rows core_delay (signoff/core.toml) and cout_max (cout bench), and ``dead_ns`` printed by every channel run.
   * - R13
     - Comparator start-up reads 4.88 us at ss_cold against 5 us, because its current overshoots and creeps down.
     - minor
     - A start-up device pulls the self-biased loop out of its zero-current state, and the loop settles with no creep.
     - comp_startup on the extracted core, and the crossings run.
   * - R14
     - With the low cap corner at ff_hot the amended dead-time sum reaches -3.0% on the 20 nA row with no margin, so one extra ns of extracted delay fails it.
     - serious
     - The sum is redone at ff_hot with the extracted figures. A half-cycle bit of n is the last lever and is taken only if the analog terms cannot close the row.
     - fused_20n on the extracted core.
   * - R15
     - The output-node rule covered only the comparator input and the OTA output devices, while the switch, Cf's bottom plate and the wiring add at least 5 fF.
     - serious
     - The rule covers the whole extracted output node, at most 36 fF.
     - The own row cout_max, measured by the cout bench on the extracted core.
   * - R16
     - A folding branch at a quarter of the half-tail puts the supply at 168.5 uA, or leaves gm with nothing to spare once the tail is cut to fit.
     - serious
     - Folding branches of 10 uA at typical and 6 uA in every sample come from matching rather than share, and the supply budget is recomputed.
     - idd_20n, and the fold rows of ota_step.
   * - R17
     - At ff_hot one static settling time leaves boost 7.3 ns of a 21 ns reset, and the residue would be 4.1% of Q0.
     - serious
     - Boost ends from its own delay, its strength is sized at ff_hot for a residue at or below 0.5%, and t_p is set by settling.
     - fused_2n and fused_20n at ff_hot, and ``residue_pct`` from the first and second 5 nA intervals printed by every channel run.
   * - R18
     - The step-to-period factor of the plan explains only half of the measured spread, so the 50 uV step limit may be too loose.
     - minor
     - The step limit is set from a fit of channel_mc against ota_step on the same seeds.
     - ``make stepfit``, whose results are recorded in ``doc/failures.rst`` under the OTA.
   * - R19
     - The reset residue is the difference of two large terms: the input 0.17 mV to 0.43 mV above its final value at the opening, and the boost fading after it. It swings from -2.4% to +5.1% of the packet over the crossings, and because a forced reset leaves about 11 uV, fused_2n reads +3.46% and fused_20n -4.47% at ss, -20 C with low R and C, and +2.53% and -3.58% at ff, 70 C and 1.71 V.
     - serious
     - Open. The two crossings are sign-off corners now. A forced reset ending with the natural reset's boost and a boost strong enough to settle the dump were tried and are not in the design, because the boost step they bring breaks code_sigma_20n (``doc/failures.rst``, Equal packets).
     - The own rows dump_settle (reset_settle's nominal difference between a natural and a forced reset) and residue at every corner, both open in ``signoff/pending``; fused_2n and fused_20n at five corners.
   * - R20
     - The comparator's offset reads 4.23 mV against 3 mV, and a third of its variance lies in stages after the input pairs, which no attempt sized for offset.
     - serious
     - Open. A cut sized at every stage meets the row (2.75 mV over 30 samples, 2.71 mV over 90) with a 6 um2 NMOS pair, whose gate on out breaks the transfer rows, and reads 3.85 mV with the 3 um2 pair. The design keeps the fourth cut, with a per-device breakdown of 3.9 mV (``doc/failures.rst``, Comparator, fifth cut).
     - comp_offset_sigma on the extracted core, open in ``signoff/pending``.
   * - R21
     - fused_20n at -2.86%, reset_delay at 14.71 ns and idd_20n at 158.96 uA leave no room for a mend. Dead time at tt is 58.3 ns.
     - serious
     - A half-cycle bit h of n halves the clock rounding term (-2.66% at tt). The post script prints the dead time's three parts.
     - fused_20n, fused_20n_held and fused_2n_held at their corners; ``dead_crossing_ns``, ``dead_closed_ns`` and ``dead_recovery_ns`` printed by every channel run, with tests of their measure.
   * - R22
     - The model's residue comes from the channel's own netlist at 5 nA and 20 nA, so model_agree there is partly by construction.
     - serious
     - Not mended yet. The residue must come from a block run at no counted current.
     - model_agree at five corners; listed in ``signoff/pending``.
   * - R23
     - The model carries only the comparator's noise and leaves out the CTIA's noise and the kT/C sampled at the opening.
     - serious
     - Not mended yet.
     - Listed in ``signoff/pending``.
   * - R24
     - On a clean clone the main command ``make channel`` stops for want of the core's GDS, and then ends in a make error from rows judged at tt that belong to other corners.
     - serious
     - ``make channel`` builds the logic library and the core, prints the fused codes and exits 0 when the post script has printed them. CI runs it on its clean checkout.
     - ``.ci/run``.
   * - R25
     - The README's fused-code formula lacks the logic's latency and centring, the README and the datasheet give two dead times, three scripts fall back to paths of this machine, and the OTA repeats 113 unit instances.
     - minor
     - One formula and one dead-time definition, errors where PDK_ROOT, FLOW_HOME or PYTHON_EXE is unset, and parallel units as one kit instance with m and mult. The layout scripts are redrawn with the OTA and the bias.
     - The README and datasheet read at review, ``.ci/run``, and the unchanged nominal figures of ota_step before and after the grouping.
   * - R26
     - reset_delay read 17.8 ns at ss, 1.71 V, 70 C, a corner no bench had run.
     - serious
     - Comparator tails copy the bias block's current; the third stage is folded into the second.
     - reset_delay and core_delay at seven corners.
