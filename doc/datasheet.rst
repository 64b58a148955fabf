epiresidualcount readout channel
================================

The channel converts the photocurrent of one element of a 256-element InGaAs line sensor into a code, in SKY130 at 1.8 V. A capacitive transimpedance amplifier (CTIA) integrates the current on a 50 fF MIM capacitor, and a comparator and one-shot reset it for about 25 ns each time its output reaches 1.2 V. Each reset removes one packet of about 30 fC from the 0.6 V reset level. The control logic counts the resets N during a window of Tc = 10 us (200 cycles of a 20 MHz clock) and then counts the clock cycles n from the end of the window to the next reset, with the half-cycle bit h for the half of the last cycle in which it came. The fused code is the number of packets per window, as the logic's counts give it:

    N_out = Tc (N + 1) / T,    T = Tc - 1/f + (n + h/2 - D + 1/4) / f

T is the time from frc falling to reset N + 1. The half-cycle bit h is set when a second synchroniser on the falling clock edge shows that this reset came in the later half of its clock period, D = 2 cycles takes off the capture latency that n counts while the reset passes the synchroniser, and the quarter cycle centres the rounding of T, which then stays within a quarter cycle (12.5 ns). At 2 nA the first reset comes after about 15 us, so a plain pulse count reads zero while the fused code resolves half a clock cycle as 0.17%. Full scale is 20 nA, where the dead time of each reset sets the departure from the line. The dead time T_d is solved from the mean periods P of the 5 nA and 20 nA channels as P = Q0 / I + T_d, where Q0 is the packet.

A conversion starts on a rising edge of start, which is taken once frc has been high for four cycles. INT rises at a clock edge, frc falls one cycle later and releases the reset switch, and the logic counts for 200 cycles. It then counts cycles until the next reset, raises frc to hold the switch closed and asserts done. N, n and h stay valid until the next start.

Ports
-----

The analog channel is ``cells/channel.spice`` (bias, OTA and the drawn core). Its logic is ``rtl/conversion_control.sv``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Type
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.71 V to 1.89 V
   * - in
     - analog
     - summing node; the detector's cathode, with its anode at vref
   * - vref
     - analog
     - reset reference, 0.6 V
   * - vth
     - analog
     - comparator threshold, 1.2 V
   * - ibias
     - analog
     - bias current input, 5 uA into the channel
   * - frc
     - digital in
     - forced reset from the logic, high in idle and in reset
   * - pulse
     - digital out
     - reset pulse (about 25 ns), to the logic's pulse input

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 60

   * - Logic port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 20 MHz clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low; frc is high while it is low
   * - start
     - in
     - 1
     - a rising edge starts a conversion
   * - pulse
     - in
     - 1
     - reset pulse of the channel, asynchronous to clk
   * - int_window
     - out
     - 1
     - INT, high for the 200-cycle window
   * - frc
     - out
     - 1
     - forced reset to the channel
   * - done
     - out
     - 1
     - N, n and h are valid
   * - count_pulses
     - out
     - 16
     - N, saturating
   * - count_cycles
     - out
     - 16
     - n, saturating at 65535
   * - half_cycle
     - out
     - 1
     - h, set where the reset that ended n came after the falling clock edge, 0 where n saturates
   * - no_pulse
     - out
     - 1
     - n saturated without a reset (dark input)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 10

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply, analog and logic
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -20
     - 27
     - 70
     - C
   * - Photocurrent, fused code within its rows
     - 2
     -
     - 20
     - nA
   * - Detector capacitance and shunt resistance
     -
     - 10 pF, 4 Gohm
     -
     -
   * - vref and vth, each through 1 kohm with 1 nF
     -
     - 0.6 and 1.2
     -
     - V
   * - Bias current, through 20 Mohm with 2 pF
     -
     - 5
     -
     - uA
   * - Clock, through 50 ohm with 2 ns edges
     -
     - 20
     -
     - MHz

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.89 V, 70 C, resistors and capacitors low), ss_hot (ss, 1.71 V, 70 C, resistors and capacitors high), ff_cold (ff, 1.89 V, -20 C, resistors and capacitors low), and the two crossings ss_cold_low_rc (ss, 1.71 V, -20 C, resistors and capacitors low) and ff_hot_low_supply (ff, 1.71 V, 70 C, resistors and capacitors low). Two of the combinations that they leave out are in ``doc/crossings.rst``.

Results by corner
-----------------

The figures come from the CI run of commit 6806129 (``bash .ci/run`` on a clean clone with an empty HOME, which runs ``make channel`` and then ``signoff run`` on both configurations). In the source column, extracted means the channel's transistors with the core as Magic extracts it from its layout (capacitance only) and bias and OTA on the schematic with estimated wire loads, and model means the model with the parameters that the model bench took from block runs at the same corner. Mismatch rows use 25 or 30 fixed seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 8 9 9 8 8 9

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ss_hot
     - ff_cold
     - Source
   * - Fused code at 5 nA
     - 1.1 to 2.3
     - 1.448
     - 1.267
     - 1.651
     - 1.644
     - 1.586
     - 1.245
     - 1.668
     - extracted
   * - Fused code at 2 nA, error from the 5 nA line
     - within 2%
     - +1.24%
     - +1.35%
     - +0.58%
     - +3.28% (missed)
     - +2.37% (missed)
     - +0.84%
     - +1.61%
     - extracted
   * - Pulse count alone at 2 nA, error from the line
     - within 2% (stretch)
     - -100%
     - -100%
     - -100%
     - -100%
     - -100%
     - -100%
     - -100%
     - extracted
   * - Fused code at 20 nA, error from the line
     - within 3%
     - -2.60%
     - -2.57%
     - -2.39%
     - -4.17% (missed)
     - -3.33% (missed)
     - -2.13%
     - -3.09% (missed)
     - extracted
   * - Fused code at 0.5 nA, error from the line
     - within 3% (stretch)
     - +1.17%
     - +1.32%
     - +0.54%
     - +3.30%
     - +2.39%
     - +0.84%
     - +1.52%
     - model
   * - Model against the transistors at 2, 5, 10 and 20 nA, largest
     - 1%
     - 0.15%
     - 0.21%
     - 0.20%
     - 0%
     - 0.65%
     - 0.63%
     - 0.21%
     - model and extracted
   * - Fused-code sigma at 20 nA, 25 samples
     - 1.5%
     - 1.38%
     -
     -
     -
     -
     -
     -
     - extracted
   * - Crossing to reset-switch closing at 20 nA
     - 15 ns
     - 11.1 ns
     - 12.7 ns
     - 10.6 ns
     - 12.3 ns
     - 11.3 ns
     - 13.8 ns
     - 9.2 ns
     - extracted
   * - CTIA phase margin, switch closed
     - 55 deg
     - 83.8 deg
     - 84.2 deg
     - 83.6 deg
     - 84.2 deg
     - 83.5 deg
     - 82.7 deg
     - 85.0 deg
     - extracted
   * - Analog supply current at 20 nA
     - 160 uA
     - 156.9 uA
     -
     -
     -
     -
     -
     -
     - extracted
   * - Comparator start-up after a 10 us supply ramp
     - 5 us
     - 0 us
     - 0.67 us
     - 0 us
     - 0.67 us
     - 0 us
     - 0 us
     - 0 us
     - extracted
   * - Reset residue, share of the packet
     - within 0.5% (own)
     - +1.36%
     - +1.67%
     - -0.15%
     - +5.18%
     - +3.46%
     - +0.67%
     - +1.94%
     - extracted
   * - Input error at the opening, natural less forced reset
     - 13 uV (own)
     - 109.6 uV
     - 92.2 uV
     - 112.5 uV
     - 175.5 uV
     - 224.6 uV
     - 134.5 uV
     - 90.4 uV
     - extracted

The 2 nA and 20 nA errors are the worst of the logic's own code and of the codes with both clock roundings at either end of their quarter-cycle bound, so a chip whose resets fall at another clock phase stays within them. The quarter-cycle bound assumes a clock of 50% duty; a falling edge that is off the middle of the period by a share d of it widens the bound to (1/4 + d) of a cycle. The errors of the logic's own code at 20 nA are -2.39% at tt, -2.43% at ss_cold, -2.21% at ff_hot, -4.02% at ss_cold_low_rc, -3.09% at ff_hot_low_supply, -1.94% at ss_hot and -2.77% at ff_cold.

The transfer rows miss because of the residue. The first interval of a conversion follows a forced reset, which leaves the input settled, while every later interval follows a natural reset, which leaves 5.2% and 3.5% of the packet on Cf at the two crossing corners and 1.9% at ff_cold. Both rows miss at ss_cold_low_rc and ff_hot_low_supply, and the 20 nA row also misses at ff_cold, where the 2 nA row holds. The attempts to end both resets alike, and why none of them is in the design, are in ``doc/failures.rst`` under Equal packets.

The channel's post script prints the dead time with its three parts, each a mean over the natural resets of the 20 nA conversion (the CI run of commit 6806129).

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 8 8 9 9 8 8

   * - Part
     - Measured as
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ss_hot
     - ff_cold
   * - Crossing to switch
     - out crossing vth to the switch gate rst rising through half supply
     - 11.1 ns
     - 12.7 ns
     - 10.6 ns
     - 12.3 ns
     - 11.3 ns
     - 13.8 ns
     - 9.2 ns
   * - Switch closed
     - rst rising to rst falling through half supply
     - 24.3 ns
     - 27.1 ns
     - 24.3 ns
     - 21.1 ns
     - 21.2 ns
     - 25.2 ns
     - 23.6 ns
   * - Recovery
     - the rest of T_d, the CTIA's recovery after the switch opens and the change of the residue with current
     - 21.0 ns
     - 24.1 ns
     - 10.1 ns
     - 50.4 ns
     - 35.4 ns
     - 13.9 ns
     - 26.3 ns
   * - Dead time T_d
     - solved from the 5 nA and 20 nA codes
     - 56.5 ns
     - 63.9 ns
     - 45.0 ns
     - 83.8 ns
     - 67.9 ns
     - 52.9 ns
     - 59.1 ns

Transfer curves
---------------

.. image:: transfer.png

The left plot gives the fused code and the pulse count alone (N) from 0.5 nA to 20 nA at each corner, as the model predicts them (lines) and as the channel's transistors gave them at 2, 5, 10 and 20 nA (points, filled for the fused code, open for N). The pulse count reads zero up to about 3.5 nA and moves in steps of one packet, so alone it cannot resolve the low end. The right plot gives the fused code's error against the line through the origin and the 5 nA code. It falls towards full scale with the dead time, and it steps down by about the residue share near 3.5 nA, where N goes from 0 to 1. Below that step the measured time holds only the first interval after the forced reset, which carries no residue. The plot was drawn by ``make datasheet`` from the CI run of commit 6806129.

.. list-table:: Model parameters at each corner (model bench of the CI run of commit 6806129)
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ss_hot
     - ff_cold
   * - Feedback capacitance Cf, with the switch and wiring
     - 54.3 fF
     - 62.6 fF
     - 46.7 fF
     - 46.7 fF
     - 46.7 fF
     - 62.6 fF
     - 46.7 fF
   * - Packet Q0, with Cin/A0
     - 34.0 fC
     - 38.9 fC
     - 30.1 fC
     - 29.4 fC
     - 30.6 fC
     - 39.5 fC
     - 29.4 fC
   * - OTA transconductance gm and mean gain A0 over the ramp
     - 676 uS, 4915
     - 722 uS, 5260
     - 627 uS, 4381
     - 722 uS, 5260
     - 613 uS, 3695
     - 656 uS, 3510
     - 700 uS, 4902
   * - Output node C_o
     - 33.3 fF
     - 33.7 fF
     - 32.9 fF
     - 33.7 fF
     - 32.8 fF
     - 36.5 fF
     - 32.1 fF
   * - Crossing delay t_d, reset pulse t_p, hand-over T_x
     - 11.4, 24.3, 9.4 ns
     - 13.3, 27.1, 7.7 ns
     - 10.8, 24.4, 11.6 ns
     - 12.7, 21.2, 10.4 ns
     - 11.7, 21.2, 11.9 ns
     - 14.1, 25.2, 9.2 ns
     - 9.5, 23.6, 10.1 ns
   * - Reset time t_r = t_d + t_p + T_x
     - 45.1 ns
     - 48.1 ns
     - 46.7 ns
     - 44.2 ns
     - 44.8 ns
     - 48.4 ns
     - 43.2 ns
   * - Residue of a natural reset at 5 nA
     - +1.38%
     - +1.70%
     - -0.14%
     - +5.37%
     - +3.51%
     - +0.69%
     - +1.97%
   * - Switch step on the output at the opening
     - -3.8 mV
     - -2.5 mV
     - -12.5 mV
     - -3.8 mV
     - -17.7 mV
     - -3.0 mV
     - -2.7 mV

The model keeps the change of the residue with current as a term of its own, so the dead time solved from its codes is the reset time t_r plus (r(20 nA) - r(5 nA)) / 15 nA, where r is the residue of a natural reset. Its t_d and t_p are within about 0.3 ns of the crossing-to-switch and switch-closed parts at tt, so the recovery stands for T_x and the residue term. At the two crossing corners the residue term is the larger part of the recovery.

With the half-cycle bit the logic's steps are half a cycle, so a reset that the model places a few ns off can land in the next half cycle. In the CI run of commit 6806129 the model agrees with the transistors within 0.65% at every corner (model_agree), the largest at ff_hot_low_supply. The input leakage that the bench finds (about -0.8 pA to -1.4 pA, pushed into the summing node) is close to the simulator's gmin on the node's junctions and moves the 2 nA code by about 0.04%.

Offsets and mismatch
--------------------

The locked rows are judged at tt with the sign-off's 25 or 30 fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 50 12 16 22

   * - Figure at tt
     - Limit
     - Value
     - Source
   * - Comparator offset sigma, 30 samples, untrimmed
     - 3 mV
     - 3.20 mV (missed)
     - extracted
   * - OTA boost step sigma, 30 samples
     - 50 uV
     - 36.3 uV
     - schematic OTA
   * - Input error at the switch opening, sigma, 30 samples
     - 21 uV
     - 71.0 uV (missed)
     - extracted
   * - Code sigma at 20 nA, 25 samples
     - 1.5%
     - 1.38%
     - extracted

The model bench draws the offsets and the boost step over 20 seeds of its own at every corner, for the model's sigma terms. These are estimates from 20 samples (a sigma from 20 samples is uncertain by about 16%), from the CI run of commit 6806129.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9

   * - Figure, 20 samples, model bench
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
     - ss_hot
     - ff_cold
   * - Comparator offset sigma (extracted core)
     - 3.17 mV
     - 4.09 mV
     - 3.05 mV
     - 4.09 mV
     - 3.12 mV
     - 3.65 mV
     - 2.91 mV
   * - OTA offset sigma (schematic OTA)
     - 1.49 mV
     - 1.55 mV
     - 1.47 mV
     - 1.55 mV
     - 1.47 mV
     - 1.44 mV
     - 1.57 mV
   * - OTA boost step sigma (schematic OTA)
     - 33.4 uV
     - 39.6 uV
     - 56.8 uV
     - 39.6 uV
     - 57.4 uV
     - 29.8 uV
     - 35.3 uV
   * - Code sigma at 20 nA from these three, model
     - 0.65%
     - 0.76%
     - 0.87%
     - 0.86%
     - 0.93%
     - 0.68%
     - 0.67%

The offsets move the 0.6 V swing and so the packet, which the line fitted at 5 nA on each chip removes. They still spread the absolute code: at 20 nA and tt the comparator's offset gives 0.50%, the OTA's 0.24% and the boost step 0.34% in the model. The rest of the measured 1.38% is the boost current still fading when the switch opens, which follows the shaper's timing mismatch and which the model does not cover.

The comparator's input noise is about 320 uV rms at tt (220 uV at ff_cold to 590 uV at ss_hot), taken from .noise at its trip point as the output noise over the whole chain's gain. At tt it moves a 20 nA crossing by about 0.8 ns and the 20 nA code by about 0.02% sigma. This is an estimate, because ngspice has no periodic noise analysis and its devices make no noise in a transient. It covers the comparator alone. The CTIA's own noise, which each switch opening freezes on the 10 pF input and the loop then moves onto Cf, is not included here, in the model or in the linearity table, and is open in ``signoff/pending`` (model_ctia_noise), so these noise figures are a lower bound of the code's noise.

Supply current and area
-----------------------

The analog supply draws 156.9 uA at tt, 1.8 V and 20 nA, averaged over a conversion with the 5 uA bias input (extracted, the CI run of commit 6806129). The same run gives 150.9 uA at ss_cold, 163.1 uA at ff_hot, 151.2 uA at ss_cold_low_rc, 156.2 uA at ff_hot_low_supply, 154.9 uA at ss_hot and 160.3 uA at ff_cold, where the specification sets no limit. The drawn core (comparator, shaper, reset switch and Cf) is 2976 um2 and passes the sign-off's DRC in KLayout and Magic, the kit's implant enclosure rules nsd.5a and psd.5a (0.125 um around diffusion and tap), which those decks do not hold, in the project's own check ``make implants``, and LVS in Netgen. Bias and OTA are not drawn. The control logic with the half-cycle bit, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow, has no routing violation, a setup slack of 23.81 ns at the slow corner (ss, -40 C, 1.60 V) and a hold slack of 0.105 ns at the fast corner (ff, -40 C, 1.95 V), each with a 5% derate (the flow bench of the CI run of commit 6806129). ``make flow`` on commit f04288d, whose logic differs only in comments, gives 561 instances (79 flip-flops, 4348 um2 of cells) on a die of 9871 um2. The setup slack is set by the half-cycle hop from the falling-edge synchroniser into the rising-edge flops.

.. image:: core_layout.png

Linearity from the model
------------------------

``make linearity`` takes the parameters of the CI run of commit 6806129 and prints the model's fused-code error against the line from 0.1 nA to 20 nA, with both clock roundings at their worst (a quarter cycle), and the comparator's noise at 20 nA. CI does not run it. The table below is its output for that run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 10 20 14 16

   * - Corner
     - Worst, 0.5 to 20 nA
     - At
     - Worst, 0.1 to 0.5 nA
     - At 0.1 nA
     - Comparator noise at 20 nA, sigma
   * - tt
     - -2.64%
     - 20 nA
     - +1.17%
     - +0.24%
     - 0.020%
   * - ss_cold
     - -2.56%
     - 20 nA
     - +1.32%
     - +0.53%
     - 0.023%
   * - ff_hot
     - -2.53%
     - 20 nA
     - -0.56%
     - -0.56%
     - 0.015%
   * - ss_cold_low_rc
     - -4.11%
     - 20 nA
     - +3.30%
     - +2.51%
     - 0.019%
   * - ff_hot_low_supply
     - -3.54%
     - 20 nA
     - +2.39%
     - +1.78%
     - 0.015%
   * - ss_hot
     - -2.26%
     - 20 nA
     - +0.84%
     - +0.24%
     - 0.041%
   * - ff_cold
     - -3.08%
     - 20 nA
     - +1.52%
     - +0.43%
     - 0.013%

Below about 3.5 nA no reset falls in the window, and the code rests on the first interval alone, which carries no residue and lasts tens of microseconds at 0.5 nA, so the clock rounding is small. The error there sits near the residue share that the 5 nA fit carries. The summing node's leakage of about -1.2 pA lowers the code by about 1.2% at 0.1 nA. The model stays within the 3% of the stretch row down to 0.1 nA at tt, ss_cold, ff_hot, ss_hot and ff_cold, and reads +3.30% at 0.5 nA at ss_cold_low_rc, where the residue share that the 5 nA fit carries is largest.

Open items
----------

The comparator offset sigma (3.20 mV against 3 mV), the output node capacitance (41.9 fF at tt and 50.9 fF at ss_hot against the design's own 36 fF), the input error at the switch opening under mismatch (71.0 uV against its own 21 uV), the difference between a natural and a forced reset at the opening (90 uV to 225 uV against its own 13 uV) and the reset residue (up to +5.2% against its own 0.5%) are missed, each after the attempts recorded in ``doc/failures.rst``. The fused code at 2 nA misses at the two crossing corners, ss_cold_low_rc and ff_hot_low_supply, and the fused code at 20 nA misses there and at ff_cold. These are listed in ``signoff/pending``.
