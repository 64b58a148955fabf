Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and the fix that is now in the design. Its figures come from ``signoff sim`` runs of the benches that it names, on the commit that its section or entry names.

Control logic co-simulation
---------------------------

A 108-bit output vector did not compile
   The d_cosim wrapper first had one output vector of 108 bits. Verilator writes such a port as a wide word, which the library generator's port macro cannot read, and ports of 33 to 64 bits read the wrong bits because the generated shim shifts an ``int``. Verilator also sorts ports by their C type. The wrapper now has seven 16-bit output vectors in declaration order, and ``make cosim`` fails if the generated port order differs from the one that ``benches/control.spice`` expects.

frc was low at the operating point
   d_cosim starts every output at zero, so frc was low and the reset switch open until the first evaluation, and the integrator rested at a rail. The wrapper now carries frc inverted, and the bench drives frc through a kit inverter, so frc is high from the operating point on.

A second transient in one ngspice process left outputs stuck
   The co-simulation library keeps its last outputs in static storage. ngspice in batch mode with both a ``.tran`` line and ``run`` in the control block ran the transient twice, and every output that ended high in the first run started the second one stuck low. The channel decks run one transient and end their control block with ``quit``.

A comment that began with the simulator's name stopped the build
   Verilator reads a comment that starts with its own name as a pragma and stopped with an error. The comment was reworded.

Shaper
------

Reset pulse of 66 ns
   The first cut of the one-shot loaded each of its two starved stages with a 32 fF MIM capacitor. The vbs mirror gives each stage about 2 uA, not the 1 uA that the capacitor was sized for, and the gate and junction load added to it, so t_p was 66 ns at the typical corner. Each capacitor is now 2.3 um by 2.3 um (about 11 fF), which gives t_p of 25.8 ns and boost of 13.0 ns.

Benches
-------

The start-up measure voided its run
   The start-up bench first set its settling band in a ``.meas`` with ``par()`` in the ``when`` value, which ngspice cannot substitute, and the run stopped with a fatal error. The band is now computed in the control block and passed to ``meas`` as a variable. The settling time is clamped at zero where the current is already inside its band when the ramp ends, because a negative time would meet the limit only by its sign.

Comparator, second cut
----------------------

Figures from runs on commit c3761be, schematic.

The PMOS input pair starved
   With standard-threshold PMOS devices the input pair's threshold is 1.08 V to 1.16 V at ss_cold, so the shifted inputs left it below threshold. The pair is now lvt, with 0.31 V of Vsg above threshold at ss_cold and 1.71 V.

Zero-current state at power-up
   With the follower sinks biased from ``b``, a supply ramp could leave ``b`` low, the sinks off and the follower outputs floating high, so the self-biased loop stayed at zero current. A minimum device from the follower output to ``b`` pulls ``b`` up only in that state. Start-up at ss_cold settles in 0.59 us with no creep.

First stage lag of 4 ns
   Without a load resistor the first stage's output railed and had to slew back after the crossing, and the next stage's gate and Miller capacitance added 1.4 ns. A resistor from ``o`` to ``b`` now limits the first stage's gain to about 8, and the second stage is narrower and cascoded.

Early trip at ff_hot
   The output stage's load was biased from the threshold input, and channel-length modulation of its short lvt PMOS made the comparator trip up to 1.6 mV early at ff_hot, which also made the delay look up to 4 ns too short. The load is now copied from a replica of the mirror diode, so the stage trips where the mirror is balanced at every corner.

False trips in the DC offset sweep
   Under mismatch the DC sweep needed gmin stepping at almost every point and sometimes settled on a wrong operating point, so 5 of 30 samples read about -25 mV. The same samples read +1.4 mV and +4.6 mV on a transient ramp. The offset bench now ramps the input at 1 mV/us, which adds under 0.02 mV of lag.

A resistor-free comparator that was slower
   A version with diode loads whose gain was set by a current ratio, and three copies of each unit on the threshold side, took 11.7 ns at tt and 17.8 ns at ss_cold with 2 fF of wiring on each net, and its offset sigma rose to 3.13 mV, because the copies added their mismatch and the diode nodes were slowed by the copies' gates. It was not kept.

Reset switch too resistive
   The standard-threshold transmission gate had over 100 kohm at mid-swing at ss_cold. The switch is now an lvt pair with at most 8.4 kohm.

Comparator, third cut
---------------------

The second cut used polysilicon load resistors, which the layout script does not draw and whose model loses its temperature coefficient in ngspice. The third cut has MOSFETs only. Figures from runs on commits 976ce94 and a4d9bcf, with the extracted core where the entry says so.

Idle diode loads drifted
   With diode loads on stages 2 to 4, the diode of the side that carried no current drifted toward one threshold below vdda and took several ns to come back, and the delay grew to 25 ns to 106 ns. Stages 2 and 3 now have lvt triode loads, and small sinks keep both stage-4 diodes on.

A gain-setting device between o and b conducted one way only
   A MOSFET from ``o`` to ``b`` with its gate from a replica let ``o`` swing to 1.1 V ahead of the crossing, which gave 36 ns. It was dropped for diode loads to a node sunk by the reference.

Cross-coupled loads saturated
   Positive-feedback loads on stages 2 to 4 drove the stages deep into saturation before the crossing, and recovery added 4 ns. They were dropped.

Tails on b starved at ss_cold
   With the tails of stages 2 to 4 on the self-biased node ``b``, only 0.06 V to 0.09 V was left across each tail at ss_cold, the currents fell 2.5 times and the delay was 35 ns to 45 ns. The tails are now biased from a reference taken from the threshold input.

A clamp below the stage's source
   A replica inverter that clamped ``o4`` at 0.78 V held it below the stage-4 source node at 1.05 V and pushed the pair into triode. lvt diode loads at about 1.3 V replaced it.

Mirror-loaded fourth stage at the rail
   With a mirror load ``o4`` sat at vdda before the crossing and took 6 ns to 8 ns to come back. Diode loads with keepers replaced the mirror.

A triode clamp with a large gate
   An lvt device of 0.42/8 between ``o4`` and ``m`` added about 20 fF of gate and 5 ns of lag, and was dropped.

Standard PMOS inputs starved
   A standard-threshold PMOS pair, chosen for its lower mismatch, let the first stage's current collapse at ss_cold, where the delay was 125 ns. The pair stays lvt.

No operating point with a long reference device
   With the reference device at l = 20, or two of them in series, the operating point failed at ss_cold with a singular matrix at its drain. It is l = 16, with a wider mirror diode to keep the tail currents.

Current-source loads below the tail current
   Loads biased close to saturation lost current to channel-length modulation at ss_cold and the stage outputs collapsed. They were dropped.

Extracted delay twice the schematic
   The third cut takes 8.3 ns at tt on the schematic and 15.8 ns on the extracted core (18.0 ns at ss_cold), because the layout puts 5 fF to 10 fF of wiring on every comparator signal net and 25 fF on ``b``. Extra current buys about 1.2 ns for each 1 uA to 2 uA in the output path.

Offset of 4.07 mV
   The third cut's offset sigma is 4.07 mV at tt over 30 samples. A per-device estimate agrees with the samples within 5%: the lvt PMOS pair gives 2.9 mV, the NMOS pair 2.15 mV, and the stage-1 diodes, the stage-2 pair, the stage-4 diodes and the followers about 1 mV each. A larger PMOS pair and diodes gave 3.54 mV but added 4 ns to 7 ns, because the followers then drive a larger gate.

Comparator, fourth cut
----------------------

The fourth cut keeps the third cut's stages with a wider first-stage tail (w = 3), an NMOS pair of 3/1 in place of 2/1.5 at the same gate area, stage-1 diodes of twice the area and output copies at 1.5 times the stage-4 current, and draws the comparator in hand-placed rows. Figures from runs on commit 54d62fc, extracted core. It was the design until the sixth cut below.

Extracted delay of 18 ns at ss_cold
   Extracted netlists rebuilt with one net's wiring removed at a time showed that the output-stage node ``o5`` costs about 0.6 ns for each fF of wiring and ``o``, ``o4`` and the stage-2 and stage-3 outputs 0.1 ns to 0.3 ns per fF, and that all the comparator's wiring together cost about 8 ns. The comparator is now drawn one stage to a row, flush left, with the stage-4 devices, the output stage and the inverters in one row, no end dummies on pairs after the first stage, and the fast nets on the tracks nearest their row. core_delay at ss_cold fell from 17.95 ns to 14.42 ns. Narrower rows from the automatic placement made it worse (19 ns to 21 ns), because more nets needed vertical spines.

Reset switch drawn as one finger
   The layout script ignored ``nf``, so the two-finger switch was drawn as one device and its junction on ``out`` tripled. The script now draws the fingers.

Offset above the schematic's on the extracted core
   The third cut read 4.07 mV on the schematic and 5.79 mV on the extracted core. The kit's mismatch model penalises narrow NMOS devices (1.21 times at w = 1 against 1.13 times at w = 1.5), and the layout split the pair into 1 um fingers. The pair is now 3/1, drawn in 1.5 um fingers.

Offset of 3.56 mV on the extracted core
   A per-device estimate (trip shift per mV of threshold, times the kit's mismatch sigma) agrees with the schematic samples within 1%. The NMOS pair alone gives about 2.5 mV and the lvt PMOS pair about 1.5 mV, a split near the best, so the first stage alone is near 3 mV. The NMOS pair's area is capped by the output node: 6 um2 took cout to 62 fF. A standard PMOS pair has only 70 mV of overdrive at ss_cold, an lvt PMOS pair at l = 6 lowers the stage-1 gain and raises the other shares, wider followers add 4.7 fF on ``out``, halving the diode current slows stage 1 to 15.6 ns, and a larger stage-2 pair costs 0.7 ns for each 0.25 mV. The row stays open at 3.56 mV (3.72 mV over 90 samples). In the channel's sign-off run it reads 4.23 mV, because the shaper's capacitors were resized afterwards, the placement moved, and the extracted netlist lists its devices in another order, so each seed draws other mismatch. The recorded attempts on this row are the first cut (2.27 mV on the schematic with a DC sweep, 3.16 mV on the extracted core with the ramp bench), the third cut (5.79 mV extracted) and this fourth cut.

Output node at 42.6 fF
   With the extracted wiring on ``out`` removed the node is 34.3 fF. The wiring adds 8.3 fF, 3.7 fF of it to ground from the tracks and the MIM bottom plate, and 2.2 fF from only 0.37 fF of coupling between ``out`` and ``o`` in the NMOS pair's row, multiplied by the first stage's gain. Reversing the pair's order made it worse (43.5 fF). The row stays open. The recorded attempts on it are the first cut (65.8 fF on the schematic), the second comparator cut (55.6 fF on the schematic, most of it the first OTA) and this fourth cut.

Comparator current of 18.4 uA
   The wider first-stage tail adds about 1.5 uA at tt and the larger output copies about 1.1 uA, both for delay margin, and the channel's supply at 20 nA rose above its 160 uA row. A narrower bias mirror raised the current to 22.9 uA instead.

Comparator, fifth cut
---------------------

The fifth cut is not in the design. It meets comp_offset_sigma but breaks the channel, as the last entries of this section show. It sizes every stage for offset. The NMOS input pair is 6/1, drawn in two 3 um fingers a side, behind NMOS cascodes whose gate is the PMOS pair's source, so the swing of ``o`` no longer reaches the drain of xn2. The lvt PMOS pair is 1.41/4.24, twice the area at the same w/l, and the self-biased tails are 1.22 times as wide, which raises the first stage's gain. The third gain stage is removed, the second stage runs at 1.5 times its current for the gain that the third stage gave, and the output copies are 1.75 times the fourth stage's diodes. In the layout the cascode on ``o`` stands beside the diodes, so the track of ``o`` no longer runs beside ``out``. Figures are from runs on commit 48619ca with the extracted core, at tt unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fourth cut
     - Fifth cut
   * - comp_offset_sigma, 30 samples
     - 4.23 mV
     - 2.75 mV
   * - offset sigma, 90 samples
     - 3.72 mV
     - 2.71 mV
   * - per-device estimate
     - 3.9 mV
     - 2.75 mV
   * - reset_delay at tt, ss_cold, ff_hot, ss_cold_low_rc, ff_hot_low_supply
     - 12.7 ns, 14.7 ns
     - 10.97 ns, 13.49 ns, 9.90 ns, 12.67 ns, 10.82 ns
   * - core_delay at the same corners
     - 12.6 ns, 14.4 ns
     - 10.88 ns, 13.02 ns, 9.98 ns, 13.03 ns, 10.74 ns
   * - cout_max
     - 42.5 fF
     - 55.8 fF
   * - icore_ua of the delay bench, at the crossing
     - 19.28 uA
     - 20.67 uA
   * - core current over the 10 ns before the crossing, mean
     - 19.71 uA
     - 19.77 uA
   * - core current over the 20 nA ramp from 0.6 V, mean
     - 18.89 uA
     - 18.67 uA
   * - comp_startup, worst corner
     - 0.66 us (ss_cold)
     - 1.75 us (ss_cold and ss_cold_low_rc)
   * - core area
     - 3092 um2
     - 3320 um2

ctia_pm is 83.5 deg or more at the five corners and ctia_pm_boost 81.8 deg at tt and ff_hot, as before. The channel and channel_mc benches were not run on this cut, so idd_20n, the transfer rows and code_sigma_20n are not known for it. Note that i(vcore) in the delay bench alternates by 1.9 uA to 2.8 uA from one time step to the next in both cuts, and icore_ua takes whichever value falls at the crossing. The means above come from the same runs, with the fourth cut rerun from commit 2c44f56.

Per-device offset breakdown
   The trip-point sensitivity of each extracted device is taken at the nominal trip point as the ratio of the small-signal gains to ``o5`` from a source in series with its gate and from ``out``. Each device's threshold sigma comes from 300 copies held at its own terminal voltages with mismatch on, as the spread of its drain current divided by gm. The shares add as squares. The same method gives 3.9 mV on the fourth cut's extracted core, against 4.23 mV measured.

   .. list-table::
      :header-rows: 1

      * - Devices
        - Share
      * - NMOS pair (xn1, xn2)
        - 1.87 mV
      * - second-stage pair (xa2, xb2)
        - 1.10 mV
      * - first-stage diodes (xd1, xd2)
        - 0.83 mV
      * - lvt PMOS pair (xp1, xp2)
        - 0.81 mV
      * - followers (xf1, xf2)
        - 0.74 mV
      * - fourth-stage pair and diodes (xa4, xb4, xm, xo)
        - 0.71 mV
      * - output mirrors (xcs, xcr, xcd, xcl)
        - 0.63 mV
      * - the rest, cascodes and sinks included
        - 0.19 mV
      * - total
        - 2.75 mV

Output node at 55.8 fF
   The NMOS pair's gate is 27.7 fF of ``out`` at 1.15 V, about 4.6 fF per um2 of gate, the follower's 2.9 fF and the wiring about 10 fF. The cascodes remove the Miller charge of ``o``, but the pair's own gate grows with its area. With the fourth cut's 3 um2 pair the first stage alone gives about 3.3 mV at the best weight of the PMOS path, so the pair had to grow. cout_max stays open.

The variants below were simulated from the netlists that they describe, without commits of their own, on the extracted core. Their offsets are per-device estimates unless samples are named.

Cascodes on the threshold input
   lvt cascodes with their gate on vth, with a 6/1 pair, gave 3.73 mV, 15.5 ns of core_delay at ss_cold and 56.6 fF on ``out``. The cascode's source sat only 90 mV above the pair's, so the pair was near triode and the cascode's own mismatch reached the input with a weight of 0.18 against the pair's 0.80. The cascode gate moved to the PMOS pair's source, where its weight is 0.009.

Half the diode current
   Halving the sink of the first-stage diodes raised the stage's gain (3.90 mV to 3.68 mV on the fourth cut), but added 1.2 ns at ss_cold, and with a 4/1 pair the first stage lagged the ramp by 6.7 ns there, since its time constant is the load of ``o`` over the diode's gm. The diode current stays at 0.8 uA.

Longer lvt PMOS pair
   An lvt PMOS pair of 1/6 lowered the PMOS path's weight but also the self-biased current, so the estimate rose from 3.90 mV to 4.14 mV and core_delay by 0.9 ns at ss_cold. The pair keeps its w/l at twice the area.

Larger second-stage pair and diodes
   A second-stage pair of 1.5/1 halved its share (1.43 mV to 0.76 mV) but added 1.3 ns at ss_cold, and with 2/1 and diodes of 1.2/2.8 as well core_delay at ss_cold was 16.6 ns. Both stay at the fourth cut's size.

Third gain stage
   Removing the third stage took core_delay at ss_cold from 14.4 ns to 12.9 ns and saved 1.85 uA, and raised the estimate from 3.90 mV to 4.17 mV. It was kept, with the second stage at 1.5 times its current.

Bias mirror at half current
   A copy and diode of half width (xrq 0.5/1, xrd 0.62/1) raised icore_ua to 25 uA, because the narrow diode's higher threshold raised bn for every tail. It was not kept.

Longer second-stage loads
   Triode loads of 0.42/6 and 0.42/8 lowered the estimate to 2.84 mV and 2.73 mV, but reset_delay at ss_cold rose by 1.2 ns and 3.3 ns. They stay at 0.42/4.

Smaller fourth-stage diodes
   Diodes of 0.8/0.5 gave 12.8 ns at ss_cold, but the output stage then idled near the inverter's threshold and the core drew 174 uA with ``out`` at 0.9 V. They stay at 1/0.5.

Offset of 3.36 mV over 30 samples
   The first cascoded cut, with a 6/0.75 pair, read 3.36 mV over the sign-off's 30 samples against an estimate of 2.98 mV. Its sample 28 read +9.2 mV. Its drawn thresholds times the sensitivities give 6.9 mV, 7.5 mV of it from three of the four pair fingers, which drew 5 mV to 6.5 mV the same way, so the pair's share (5.0 mV2 of 8.9 mV2) was too large for the 30-sample figure. The pair went to 6/1.

Track of o beside out
   In the same cut the cascode on ``o`` stood right of the NMOS pair, so the track of ``o`` ran 11 um beside the track of ``out`` and put 2.9 fF on ``out``, with 0.4 ns at ss_cold. The cascode now stands beside the diodes.

Wide cascodes
   Cascodes of 6/0.5 with the 6/1 pair read 2.40 mV over 30 samples, but reset_delay at ss_cold was 14.9 ns, because their drains loaded ``o`` and ``b``. They are 3/0.5.

The channel with the fifth cut
   With the fifth cut in the channel (the merge commit 4bdb46c, ``signoff sim`` of the channel at the five corners, and channel_mc at tt) code_sigma_20n improves to 1.21%, but the reset residue rises to +3.8% at tt, +3.1% at ss_cold, +3.6% at ff_hot and about +7.9% at the two crossing corners, the dead time solved from the codes to 74 ns to 103 ns, and fused_2n (+2.1% to +4.8%) and fused_20n (-3.07% to -5.16%) miss at every corner. The 28 fF of the pair's gate on ``out`` adds about 8 fC to each dump and lengthens the hand-over, so the reset leaves the balance between the dump and the fade that the residue relies on.

The fifth cut with the fourth cut's pair
   With the NMOS pair back at 3/1 behind the same cascodes (the same runs) the offset is 3.85 mV over 30 samples, ``out`` 41.2 fF and reset_delay 13.33 ns at ss_cold, and fused_20n is -2.82%, -2.78% and -2.82% at tt, ss_cold and ff_hot. The residue at ff_hot becomes +0.98%, so residue_ff, met at -0.21% with the fourth cut, would fail, and fused_20n at ff_hot_low_supply falls from -3.38% to -3.69%. Restoring residue_ff means tuning the fade again against the comparator, which is the cancellation that the equal-packet rows are meant to replace, for an offset row that stays open either way. The design keeps the fourth cut. The recorded attempts on comp_offset_sigma are now the first, third and fourth cuts and these two fifth cuts.

Comparator, sixth cut
---------------------

The sixth cut is the design. It keeps the fourth cut's first stage, fourth stage and output stage, copies every tail from a current that the bias block sends, and has no third stage. Figures come from the delay bench on the extracted core, at bc00b84 for the fourth cut and in the CI run of commit 1df5371 for the sixth, and from reruns of their run folders where an entry says so.

Delay of 17.8 ns with slow devices hot
   At ss_hot (ss, 1.71 V, 70 C, high R and C) reset_delay read 17.8 ns against 15 ns, 17.4 ns of it from out crossing vth to cmp (``comparator_ns``), and core_delay 17.0 ns. No bench had run slow devices hot, because the sign-off corners paired them with cold only. A small-signal run of the extracted comparator at its trip point gave the cause. The second, third and fourth stages had gains of only 1.7, 2.0 and 1.3, each with a time constant of 1.3 ns to 2.5 ns at ss_hot, and the output stage's time constant was 8 ns at ss_hot and ss_cold against 3.2 ns at tt. The tails copied a reference taken from the threshold input through a long NMOS, which carried 0.83 uA at ss_hot against 0.98 uA at ss_cold and 1.07 uA at tt, so the current was least where the mobility is lowest. The tails now copy 1 uA from a PMOS unit of the bias block, sent to the core as a current (``icomp``), and the third stage is gone, with the second stage's tail doubled, which keeps about the same gain ahead of the output stage with one time constant less. The reference branches go with it, and the channel draws 156.9 uA at tt against 159.0 uA.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Fourth cut
        - Sixth cut
      * - tt
        - 12.7 ns
        - 11.1 ns
      * - ss_cold
        - 14.7 ns
        - 12.7 ns
      * - ff_hot
        - 11.8 ns
        - 10.6 ns
      * - ss_cold_low_rc
        - 14.3 ns
        - 12.3 ns
      * - ff_hot_low_supply
        - 12.6 ns
        - 11.3 ns
      * - ss_hot
        - 17.8 ns
        - 13.8 ns
      * - ff_cold
        - 9.0 ns
        - 9.2 ns

The variants below were simulated from the netlists that they describe, without commits of their own, on the extracted core.

Tails on the shaper's bias line
   Tails mirrored straight from vbs gave 15.1 ns at ss_hot, but vbs then ran 3.2 fF from rst_b, and the reset edges moved it by a few mV, so t_p grew by 2.6 ns at tt. A unit on vbs feeding the old mirror gave 16.4 ns and 1.5 ns more t_p. The bias now arrives as a current, and vbs reaches the shaper alone, as before. t_p and the boost time are within 0.15 ns of the fourth cut's at every corner.

Wider output copies
   Output copies 1.5 times wider took 0.7 ns off at every corner for 2.3 uA more at tt, and were not kept.

Switch gates beside the summing node
   The rows of the sixth cut moved the tracks above the switch row, and rst ran 0.87 fF and rst_b 0.30 fF from ``in``, against 0.37 fF and 0.61 fF before. Their edges then put about 1 fC on the input at every reset, the residue at tt rose from 1.33% to 1.86% and fused_20n fell to -2.85%. With the two capacitances set back to their old values in the extracted netlist, the channel read a residue of 1.31% and fused_20n -2.60%, so the comparator itself moved neither. ``in`` now takes a track with a free neighbour, as ``out`` does, and lies 0.26 fF from rst and 0.38 fF from rst_b.

Mismatch figures on other draws
   The extracted core lists fewer devices, so every seed draws other mismatch in the OTA and the shaper too. reset_settle_sigma read 72.3 uV over 90 samples against 58.9 uV for the fourth cut, but the spread from the quartiles (interquartile range over 1.349) is 57.7 uV against 59.8 uV, and the nominal change of the input error with the boost current left at the opening is 2.2 uV per uA in both, so the larger figure comes from a few far samples. comp_offset_sigma reads 3.20 mV over 30 samples and 3.69 mV over 90, against 3.72 mV over 90 for the fourth cut.

OTA
---

Code sigma of 20.4% at 20 nA, first attempt
   In the first cut (the CI run of commit cbd0337) the 20 nA code spread over 25 samples with a sigma of 20.4% of its mean. Two samples rerun with boost disabled came within 1.7% of each other. Boost switched a second tail and sink pair in, whose mismatch changed the OTA's offset by a different step in every sample, and the step was still 37% unsettled when the switch opened. The OTA was redesigned for the second attempt below.

A sample that never converted
   One sample held its input 67 mV below vref and never reset, because each folding branch carried only the difference of a 61 uA sink and a 54 uA half-tail, about 7 uA, and mismatch took one branch to zero. The tail and sinks are now made of matched units, so each branch keeps at least 8 uA in every sample.

Code sigma of 7.0% at 20 nA, second attempt
   The second OTA (commit 148b6af, schematic) runs its sinks, its top mirror and its input pair at one inversion level, and boost raises the tail current 3.4 times by a second reference and a second diode unit. Its DC boost step (ota_step) came to 66.9 uV sigma over 30 samples, and channel_mc read 7.0%. A fit of channel_mc against ota_step on the same seeds (``make stepfit``, which first showed that the two benches draw the same OTA mismatch, the static offsets of reset_settle and ota_step agreeing with a correlation of 0.99999) gave r squared 0.03, so the DC step explains almost none of the spread. Reruns showed the cause: after boost the tail gate, the sink gate and the top mirror return at different rates over 20 ns to 100 ns, while the switch opens about 12 ns after boost ends. The input node at the opening then sits +293 uV to -480 uV from where it settles, which is 2 fC to 5 fC of a 30 fC packet. Its sensitivity is -110 uV per mV of sink mismatch and -72 uV per mV of mirror mismatch. The reset_settle bench prints this error and the bias-node excursions, and read 195 uV sigma at tt.

Code sigma at 20 nA, third attempt
   The third OTA (commit 8deeeb1, schematic, and the entries below up to the next attempt) keeps every bias gate still. 44 extra tail units sit on their own gate line (``gboost``, with its own 1 uA reference and a 0.8 pF capacitor) behind source switches, and only the copy into the sink diode is switched, in the same ratio, so every branch current scales by one factor (about 2.4 times gm). Both switches share a gate node that falls at once when boost starts and rises through about 20 kohm and an NMOS capacitor, so the extra current fades over several ns. code_sigma_20n then read 1.05% at tt on the schematic (met), and the input error at the opening (reset_settle) 30.3 uV sigma against its own 21 uV row. The failures met on the way follow.

Extra sink units on the static sink line
   Switched sink units on ``gsink`` gave a boost step of 1081 uV sigma, because the sinks' gm per side (1.24 mS) exceeds the pair's, so their mismatch dominates the offset and the extra units add a mismatch draw of their own. The sinks now keep their own devices at boost.

Extra tail units on the tail gate line
   Drain-switched units on ``gtail`` kicked it by +14 mV with their gate charge, which was still there at the opening, and reset_settle read 316 uV. The extra units now have their own gate line.

Hard switch edge at boost end
   The tail current stopped in under 1 ns while ``gsink`` decayed over 3 ns to 4 ns, the folding currents surged up to seven times, and the top mirror's mismatch turned that into up to 600 uV at the input (reset_settle 110 uV). The switch gate is now ramped, the switches sit in the sources, and both groups fade in one ratio. With the ramp on drain-side switches the turn-off was still too sharp (52 uV to 170 uV).

Supply over its row with a faster sink line
   Four sink diode units instead of two raised the channel's supply to 164.5 uA. The tail went from 24 to 22 units and the sinks from 15 to 14 a side, and the boost reference was cut to 1 uA, which leaves a static gm of 0.83 mS.

Short sinks starved a sample
   Sinks at w = 4 and l = 0.25 let fold_min_mc fall to 5.3 uA and the step rise to 83 uV, and were not kept. A 1 um tail reference diode at 2 uA cut static gm to 0.68 mS through the narrow-width shift and was not kept either, and a second RC to delay the tail ramp gave erratic results (70 uV to 293 uV).

Mean input error at the opening with a short ramp
   With a short ramp the input sat 150 uV to 250 uV above its static value at the opening in every sample, the residue was 6% to 10% and the 20 nA error -4% to -5%. The slower ramp (an NMOS capacitor of 8 by 10) brings the mean to +43 uV. The residue is still 1.67% at tt and -1.98% at ff_hot on the schematic against 0.5%.

What the third attempt leaves
   At the opening ``gsink`` is still 8 mV high and ``mirror`` 22 mV low, so the boosted state has not faded, and each sample's error follows the mirror (correlation 0.53) and the cascode gate line (0.51). The spread of the time from boost end to the opening (1.24 ns sigma) adds to it. The boost step reads 44.3 uV at tt and 49.8 uV at ff_hot, but 81.4 uV at ss_cold, which has not been analysed. reset_settle_sigma and boost_step_sigma stay open with these figures.

Residue of +4.9% at ss_cold and -3.7% at ff_hot
   With the third OTA and the extracted core (commit 6fb0475; the fourth attempt is commit fa120ad) the reset left +1.2% of the packet at tt, +4.9% at ss_cold and -3.7% at ff_hot, and fused_2n read +3.25% at ss_cold. The residue is the sum of two charges of opposite sign. At ss_cold the input had not returned to vref at the opening (166 uV above its final value 2 ns before it, against 11 uV after a forced reset), because the fade itself lifts the input just ahead of the opening. At ff_hot the fade was still running after the opening (the switch gate at 1.29 V of 1.89 V), and the bias recovery pushed about -2 fC onto Cf. A stronger boost widened the spread between the corners. The boost diode stack is now three units (about 2 uA in each extra unit, boosted gm 1.51 mS), the source switches are long and narrow (12.8/0.3 and 2.33/0.3) so the units fade along the ramp, and the ramp capacitor is a PMOS to vdda, which holds charge only while the switches conduct. The residue is then +1.0% at ss_cold and -0.3% at ff_hot. A fast fade (a ramp capacitor 2 um to 4 um wide) gave +7% to +8% at every corner, because the disturbance then landed when only static gm was left, and fewer sink-copy units starved the folding branches at boost.

Mismatch at the opening grew with the steeper fade
   With the fade steep at the opening, reset_settle rose from 42.5 uV to 52.1 uV and code_sigma_20n from 1.05% to 1.31%. Across the samples the error follows the boost current left at the opening (r = 0.76, about 5.9 uV per uA), which in turn follows the shaper's boost-end-to-opening time (1.4 ns sigma). Narrow short switches (6.4/0.15 and 1.16/0.15) raised the boost step at tt from 44 uV to 56 uV, because the switch drop sets part of the copy current, and were replaced by l = 0.3 at twice the width.

Late fade at ff_hot with the fourth comparator
   With the fourth comparator cut in the channel (the run of commit 4cc973e), the residue at ff_hot read -0.67% and code_sigma_20n 1.5002% against 1.5%. The comparator's offset (4.2 mV sigma on the 0.6 V swing) adds about 0.7% of code spread to the OTA's share. The ramp capacitor went from 14/10 to 12/10, so less of the fade runs past the opening: the residue at ff_hot is -0.21%, code_sigma_20n 1.30%, and reset_settle 65 uV (commit 240d108).

Supply current over its row
   A longer fade and the fourth comparator cut put the channel's supply at 20 nA at 160.6 uA and 161.8 uA at tt. The tail reference now has three units into a diode of w = 1.3, narrower than a tail unit, which sets about the same unit current (static gm 0.816 mS against 0.826 mS) with 1 uA less of reference and about 1.5 uA less in the tail, and the supply is 159.1 uA (commit 4cc973e). A stack of two unit diodes at 2 uA, tried first, raised the unit current by 8% through the upper device's body effect.

Equal packets
-------------

The first interval of a conversion follows a forced reset, which in the design as built ends without boost and leaves the input within about 10 uV of its final value, while a natural reset leaves it 91 uV to 223 uV away (reset_settle's ``dump_uv`` at the five corners, nominal devices, in the CI run of commit d10bfa9). The own rows dump_settle (at most 13 uV) and residue (within 0.5% of the packet) measure that difference. The attempts below changed the shaper so that boost starts with the reset chain (``go``), which gives a forced reset the same boost and opening as a natural one, and then sized the boost for the dump. Their figures come from reruns of the run folders of commit d923eba, with the OTA replaced and the shaper's delay capacitors resized in the extracted netlist, so the drawn wiring of the old capacitors is kept. The last attempt's mismatch run is ``signoff sim`` on a tree where it is drawn. None of them is in the design, and the reasons follow.

The chain-started boost with the OTA as built
   The forced reset then gets the same boost as a natural one, but the natural reset still leaves 231 uV, 142 uV, 243 uV, 252 uV and 369 uV more than the forced one (tt, ss_cold, ff_hot, ss_cold_low_rc, ff_hot_low_supply), and the channel at tt reads a residue of +7.9%, fused_2n +4.9% and fused_20n -5.0%. The boost is too weak to settle the dump, and what the old sequence hid behind the fade now shows. Waveforms of the reset at tt showed the cause: when the boost units' source switches close, their channel charge lifts the boost gate line ``gboost`` from 0.61 V to 0.79 V, so the units carry a fraction of their DC current and creep back over 100 ns. The dump then decays with a time constant of 7 ns to 10 ns instead of the 4.9 ns that the boosted loop's 32 MHz crossing gives.

A stiffer boost gate line
   A PMOS capacitor of 30 um by 20 um (about 5 pF) on ``gboost`` cuts the kick to 68 mV. With three times the boost units (132) and boost held to the opening, the difference falls to 29 uV, 4 uV, 35 uV, 31 uV and 92 uV. The channel at tt then reads a packet of 27.4 fC against 30.9 fC and fused_20n -3.52%, because the boost fades after the opening: the tail falls by about 55 mV, and the input pair's gate capacitance couples about 3 fC of it into the summing node, which the OTA moves onto Cf. Its supply is 165 uA.

Boost faded before the opening
   With the fade over before the opening the packet is kept (31.0 fC to 32.8 fC), but the static loop (13.5 ns) is left to finish the dump and the change of the input's offset from I/gm_boost to I/gm_static, and the dead time grows to 62.7 ns to 65.2 ns (fused_20n -3.29% and -3.32% at tt).

A two-unit sink diode
   Half the sink diode and its copy save 8 uA (153.7 uA at tt), but ``gsink`` then follows the fade more slowly, and the input sits 300 uV to 700 uV below its final value at the opening after every reset. The packet falls to 26.9 fC at tt and 20.4 fC at ff_hot_low_supply, where code_5n reads 2.41 against 2.3.

The boosted folding branch out of saturation
   With 260 boost units the boosted loop at ff_hot_low_supply crossed unity at 20 MHz, slower than with 200. At that corner the boosted branch current reached 115 uA, and the sinks (0.126 V across them against 0.137 V of saturation voltage) and the top mirror (0.13 V against 0.245 V) left saturation. With 200 units at tt, 24% of the boosted signal current is lost into the sinks' output conductance at the folding node and 18% into the input pair's own, so the loop's effective transconductance is about 2.3 mS against the pair's 3.75 mS. A smaller copy of the boost into the sink diode (34 of 260 units) keeps 45 MHz at tt and 38 MHz at ff_hot_low_supply, and the copy ratio then sets the sign and size of what the boost's end leaves at the opening (-900 uV to +1000 uV over the ratios tried).

Six times the boost, three diode units (best attempt)
   260 boost units, 32 boost copies into a three-unit sink diode, a fade of about 1.5 ns ending 9 ns before the opening, and delay capacitors of 1.8 um (t_p about 26 ns at tt). The difference reads 10.2 uV, 2.9 uV, 14.3 uV, 16.6 uV and 13.1 uV, the residue +0.01% at tt, +0.20% at ss_cold_low_rc and +0.73% at ff_hot_low_supply, the supply 157.4 uA, and fused_20n -3.10%, -3.58% and -3.95% there. Its boost step is 192.6 uV sigma over 30 samples against the own row's 50 uV, and code_sigma_20n reads 6.4% against 1.5%. A gate-by-gate sensitivity run of the step bench gives the cause: at six times the current the sinks, the top mirror and the folding cascodes are at another inversion level than the pair, so their share of the offset changes between boost and static by about 140 uV, 85 uV and 72 uV a device, and about half of that is still on the input at the opening.

Boost size against the boost step
   With the best attempt's fade, timing and diode, and the boost copy kept at 32 for 260 units, the largest difference over the five corners and the boost step sigma at tt (30 samples) read:

   .. list-table::
      :header-rows: 1

      * - Boost units
        - Largest difference
        - Boost step sigma
      * - 66
        - 159 uV (ff_hot_low_supply)
        - 157 uV
      * - 100
        - 90 uV
        - 186 uV
      * - 132
        - 51 uV
        - 177 uV
      * - 200
        - 37 uV
        - 140 uV
      * - 260
        - 17 uV
        - 193 uV

   The step stays at 140 uV or more at every size, because the copy into the sink diode no longer scales every branch by the pair's factor. Scaling the copy with the pair (36 for 260 units) sends the boosted branch to 106 uA, where the sinks and the top mirror approach triode, and the step rises to 682 uV. The design as built scales every current by 1.8 and has a step of 32 uV.

What the attempts show
   The dump is about 2 mV on 11.2 pF and needs five time constants of C_in/gm, about 2.7 mS of effective transconductance (about 3.5 mS of the pair's) for a 21 ns reset at ff_hot_low_supply, where the reset is shortest because the delay chain's swing follows the supply. An OTA of this kind reaches that only at about six times its static current, where the change of its offset between boost and static is four times what code_sigma_20n allows, and where the end of the boost leaves a charge that only static settling removes, at 13.5 ns a time constant. Settling both within the closed time costs about 25 ns of static settling and so of dead time, which the 20 nA row does not afford (-3.1% at tt before that cost), and more static current does not fit the 160 uA row. The rows dump_settle and residue therefore stay open, and the design keeps the reset as built. The fallback that the plan names, INT rising at the first natural reset, changes the specification's conversion and is not taken.

Core layout
-----------

Figures from runs on the layout branch up to commit afa197f, with the first cut's comparator.

Out node at 26 fF of wiring
   The first drawing put met4 over the whole MIM, which Magic extracted as 3.6 fF from ``in`` to ``out``, and long parallel tracks added the rest. Met4 now covers only the via3 cluster of the top plate, ``out`` takes the lowest track with the track above kept clear, and the columns beside its strap stay free.

Extracted delay of 44.7 ns
   A weakly driven comparator node carried 12 fF of wiring. Devices are now ordered by the nets they share, weighted by how weakly each net is driven, rows snake from one to the next and share gate contacts.

Matched pair drawn in the wrong row
   A pattern meant for the input pair also matched the output stage's devices. The matched groups are now named exactly.

Narrow fingers changed the mirror
   Splitting a 1 um load mirror into 0.5 um fingers raised the delay from 16.3 ns to 19.3 ns with no wiring, because the model treats narrow devices differently and the mirror's partners stayed single. Fingers of matched pairs are now at least 1 um wide.

MIM width and length swapped
   Magic reads a MIM's width along x, so a non-square capacitor came out with w and l exchanged. w is now drawn along x.

DRC findings while drawing
   KLayout flagged a 25 nm lvtn gap between abutting low-threshold devices, Magic flagged a dummy's gate bar without met1 enclosure and notches between close via landings on narrow tracks. lvtn now reaches the device edges, the bar spans both contacts and close landings are merged.

Tap ends flush with their implant
   The tap strip under each device ran to the block's edge with its implant, so at every end of a run of abutting blocks the tap had no implant around it: 52 places against nsd.5a and 62 against psd.5a, which the sign-off's decks do not hold. The tap now stops 0.125 um inside its implant at each end of a run, the licons follow it, and ``make implants`` checks both rules on every drawn core. The extracted capacitances moved by less than 1 aF on every signal net.

Model
-----

Figures from model bench runs at tt with the extracted core. The fixes are in commit f298011.

Model 1.8% below the transistors at every current
   The first model took the OTA's gain at DC from its output conductance with ``out`` at 0.6 V and gave codes 1.4% to 1.8% below the channel's at 2, 5, 10 and 20 nA. The packet that the transistors imply, 34.25 fC from the first 5 nA and 20 nA intervals of the residue bench, lay 0.6 fC under the model's 34.84 fC, and its finite-gain share (3.1 fC of Cin/A0) was the only term large enough. A sweep of the output conductance showed the cause: it is 0.20 uS at 0.6 V and 0.12 uS to 0.14 uS from 0.9 V to 1.19 V, so the gain is lowest at the bottom of the ramp. The input node moves by the integral of dv/A0, so the bench now takes the mean conductance from 0.6 V to 1.15 V, and every quantized code then agrees exactly, with the exact codes within 0.09%. At 1.2 V the conductance read 70 uS, because the comparator tripped and closed the switch between the two sources, so the sweep stops at 1.15 V.

The comparator noise integral without a band
   The first noise estimate took the output noise of the comparator's first stage over its gain of 4.6, which reads the kT/C noise of a small node as 466 uV at the input. The estimate now takes the output noise at ``cmp`` over the whole chain's gain at DC (about 1.4e5 at tt, from a second, finer sweep that puts the chain in its linear range), which weights the input noise by the chain's own band. It is about 300 uV rms, so a 20 nA crossing moves by about 0.8 ns and the 20 nA code by about 0.02%. It is an estimate, because ngspice has no periodic noise analysis.

Control logic
-------------

The pulse counter stayed unknown in the reset test
   The Gray counter in the pulse domain took ``rst_n`` as its asynchronous clear. In the Icarus reset test ``rst_n`` is low from time zero with no edge, and frc holds ``pulse`` high, so the counter saw neither edge and ``count_pulses`` stayed unknown through the first conversion (16000 unknown bits). The counter now takes the synchronised reset, which falls with ``rst_n`` and is also cleared at the first clock edge, and rises while frc still holds ``pulse`` high, so the function is unchanged (commit d2e2ffd).

A pulse high at the end of a conversion hid the next one in the testbench
   The first logic testbench kept a natural pulse of the previous conversion high when frc rose, so the next conversion lost its first pulse and four conversions failed. The testbench now ends a conversion's pulse train when frc rises.

Flow of the logic
-----------------

Figures from runs of ``flow/run.sh`` on commit 7126805.

Port buffers were delay cells
   The stock flow's port buffering chose ``clkdlybuf4s15_1`` on sky130_fd_sc_hd, which added 0.5 ns to 0.8 ns a port at the slow corner and took the run from about 2 to 3.3 minutes. ``BUFFER_PORTS_ARGS`` now names ``buf_2``.

The hot fast view was not the worst for hold
   Every hold path of the logic is set by the flip-flops' clock-to-output delay, which is shorter cold at 1.95 V. On one routed layout the cold fast view gave 0.188 ns of hold slack and the hot one 0.207 ns, so the flow signs hold with the cold view.

Misses of the first cut
-----------------------

Figures from the CI run of commit cbd0337. Both misses are closed in the channel's sign-off run named in the README, by the fourth comparator cut and its compact layout (reset_delay 14.7 ns at ss_cold, fused_20n -2.86% at worst).

Comparator delay of 16.5 ns
   On the 20 nA ramp the comparator takes 16.5 ns from the crossing to the switch closing at the typical corner, against 15 ns. Its two gain stages run at about 8 uA, which is too little gain-bandwidth for a 0.4 mV/ns ramp. The fix was more gain after a low-impedance first stage and a compact layout, in the third and fourth cuts.

Error at 20 nA beyond 3% with rounding at its worst
   At the typical corner the 20 nA code is -2.93% from the line as the logic rounds it, and -3.22% with both clock roundings at their worst. The comparator delay above adds about 11 ns of dead time to the 37 ns of the budget. The faster comparator closed it.
