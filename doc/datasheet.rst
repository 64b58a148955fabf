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

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.89 V, 70 C, resistors and capacitors low), and the two crossings ss_cold_low_rc (ss, 1.71 V, -20 C, resistors and capacitors low) and ff_hot_low_supply (ff, 1.71 V, 70 C, resistors and capacitors low). The two combinations that they leave out are in ``doc/crossings.rst``.

Results by corner
-----------------

The figures come from the CI run of commit d10bfa9 (``bash .ci/run`` on a clean clone with an empty HOME, which runs ``make channel`` and then ``signoff run`` on both configurations). In the source column, extracted means the channel's transistors with the core as Magic extracts it from its layout (capacitance only) and bias and OTA on the schematic with estimated wire loads, and model means the model with the parameters that the model bench took from block runs at the same corner. Mismatch rows use 25 or 30 fixed seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 11 11 9

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
     - Source
   * - Fused code at 5 nA
     - 1.1 to 2.3
     - 1.440
     - 1.261
     - 1.641
     - 1.634
     - 1.576
     - extracted
   * - Fused code at 2 nA, error from the 5 nA line
     - within 2%
     - +1.24%
     - +1.34%
     - +0.56%
     - +3.27% (missed)
     - +2.35% (missed)
     - extracted
   * - Pulse count alone at 2 nA, error from the line
     - within 2% (stretch)
     - -100%
     - -100%
     - -100%
     - -100%
     - -100%
     - extracted
   * - Fused code at 20 nA, error from the line
     - within 3%
     - -2.66%
     - -2.63%
     - -2.44%
     - -4.26% (missed)
     - -3.38% (missed)
     - extracted
   * - Fused code at 0.5 nA, error from the line
     - within 3% (stretch)
     - +1.17%
     - +1.32%
     - +0.53%
     - +3.24%
     - +2.37%
     - model
   * - Model against the transistors at 2, 5, 10 and 20 nA, largest
     - 1%
     - 0.23%
     - 0.13%
     - 0.23%
     - 0.17%
     - 0.59%
     - model and extracted
   * - Fused-code sigma at 20 nA, 25 samples
     - 1.5%
     - 1.25%
     -
     -
     -
     -
     - extracted
   * - Crossing to reset-switch closing at 20 nA
     - 15 ns
     - 12.7 ns
     - 14.7 ns
     - 11.8 ns
     - 14.3 ns
     - 12.6 ns
     - extracted
   * - CTIA phase margin, switch closed
     - 55 deg
     - 83.8 deg
     - 84.2 deg
     - 83.6 deg
     - 84.2 deg
     - 83.5 deg
     - extracted
   * - Analog supply current at 20 nA
     - 160 uA
     - 159.0 uA
     -
     -
     -
     -
     - extracted
   * - Comparator start-up after a 10 us supply ramp
     - 5 us
     - 0 us
     - 0.66 us
     - 0 us
     - 0.66 us
     - 0 us
     - extracted
   * - Reset residue, share of the packet
     - within 0.5% (own)
     - +1.33%
     - +1.64%
     - -0.21%
     - +5.13%
     - +3.41%
     - extracted
   * - Input error at the opening, natural less forced reset
     - 13 uV (own)
     - 111 uV
     - 91 uV
     - 112 uV
     - 176 uV
     - 223 uV
     - extracted

The 2 nA and 20 nA errors are the worst of the logic's own code and of the codes with both clock roundings at either end of their quarter-cycle bound, so a chip whose resets fall at another clock phase stays within them. The quarter-cycle bound assumes a clock of 50% duty; a falling edge that is off the middle of the period by a share d of it widens the bound to (1/4 + d) of a cycle. The errors of the logic's own code at 20 nA are -2.32% at tt, -2.44% at ss_cold, -2.28% at ff_hot, -4.07% at ss_cold_low_rc and -3.15% at ff_hot_low_supply.

At the two crossing corners the transfer rows miss because of the residue. The first interval of a conversion follows a forced reset, which leaves the input settled, while every later interval follows a natural reset, which leaves 5.1% and 3.4% of the packet on Cf there. The attempts to end both resets alike, and why none of them is in the design, are in ``doc/failures.rst`` under Equal packets.

The channel's post script prints the dead time with its three parts, each a mean over the natural resets of the 20 nA conversion (the CI run of commit d10bfa9).

.. list-table::
   :header-rows: 1
   :widths: 16 34 10 10 10 10 10

   * - Part
     - Measured as
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
   * - Crossing to switch
     - out crossing vth to the switch gate rst rising through half supply
     - 12.7 ns
     - 14.7 ns
     - 11.8 ns
     - 14.3 ns
     - 12.6 ns
   * - Switch closed
     - rst rising to rst falling through half supply
     - 24.2 ns
     - 27.1 ns
     - 24.3 ns
     - 21.1 ns
     - 21.1 ns
   * - Recovery
     - the rest of T_d, the CTIA's recovery after the switch opens and the change of the residue with current
     - 21.3 ns
     - 24.0 ns
     - 10.3 ns
     - 50.9 ns
     - 35.6 ns
   * - Dead time T_d
     - solved from the 5 nA and 20 nA codes
     - 58.3 ns
     - 65.8 ns
     - 46.4 ns
     - 86.3 ns
     - 69.4 ns

Transfer curves
---------------

.. image:: transfer.png

The left plot gives the fused code and the pulse count alone (N) from 0.5 nA to 20 nA at each corner, as the model predicts them (lines) and as the channel's transistors gave them at 2, 5, 10 and 20 nA (points, filled for the fused code, open for N). The pulse count reads zero up to about 3.5 nA and moves in steps of one packet, so alone it cannot resolve the low end. The right plot gives the fused code's error against the line through the origin and the 5 nA code. It falls towards full scale with the dead time, and it steps down by about the residue share near 3.5 nA, where N goes from 0 to 1. Below that step the measured time holds only the first interval after the forced reset, which carries no residue. The plot was drawn by ``make datasheet`` from the CI run of commit d10bfa9.

.. list-table:: Model parameters at each corner (model bench of the CI run of commit d10bfa9)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
   * - Feedback capacitance Cf, with the switch and wiring
     - 54.0 fF
     - 62.3 fF
     - 46.4 fF
     - 46.4 fF
     - 46.4 fF
   * - Packet Q0, with Cin/A0
     - 34.2 fC
     - 39.1 fC
     - 30.3 fC
     - 29.6 fC
     - 30.8 fC
   * - OTA transconductance gm and mean gain A0 over the ramp
     - 676 uS, 4915
     - 722 uS, 5260
     - 627 uS, 4381
     - 722 uS, 5260
     - 612 uS, 3695
   * - Output node C_o
     - 33.6 fF
     - 34.0 fF
     - 33.2 fF
     - 34.0 fF
     - 33.1 fF
   * - Crossing delay t_d, reset pulse t_p, hand-over T_x
     - 13.0, 24.3, 9.5 ns
     - 15.1, 27.1, 7.8 ns
     - 12.1, 24.4, 11.8 ns
     - 14.6, 21.0, 10.5 ns
     - 13.1, 21.2, 12.0 ns
   * - Reset time t_r = t_d + t_p + T_x
     - 46.7 ns
     - 50.0 ns
     - 48.3 ns
     - 46.2 ns
     - 46.3 ns
   * - Residue of a natural reset at 5 nA
     - +1.34%
     - +1.67%
     - -0.19%
     - +5.20%
     - +3.44%
   * - Switch step on the output at the opening
     - -10.6 mV
     - -8.2 mV
     - -20.6 mV
     - -11.6 mV
     - -25.0 mV

The model keeps the change of the residue with current as a term of its own, so the dead time solved from its codes is the reset time t_r plus (r(20 nA) - r(5 nA)) / 15 nA, where r is the residue of a natural reset. Its t_d and t_p are within about 0.3 ns of the crossing-to-switch and switch-closed parts at tt, so the recovery stands for T_x and the residue term. At the two crossing corners the residue term is the larger part of the recovery.

With the half-cycle bit the logic's steps are half a cycle, so a reset that the model places a few ns off can land in the next half cycle. In the CI run of commit d10bfa9 the model agrees with the transistors within 0.59% at every corner (model_agree), the largest at ff_hot_low_supply. The input leakage that the bench finds (about -0.8 pA to -1.2 pA, pushed into the summing node) is close to the simulator's gmin on the node's junctions and moves the 2 nA code by about 0.04%.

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
     - 4.23 mV (missed)
     - extracted
   * - OTA boost step sigma, 30 samples
     - 50 uV
     - 29.4 uV
     - schematic OTA
   * - Input error at the switch opening, sigma, 30 samples
     - 21 uV
     - 55.6 uV (missed)
     - extracted
   * - Code sigma at 20 nA, 25 samples
     - 1.5%
     - 1.25%
     - extracted

The model bench draws the offsets and the boost step over 20 seeds of its own at every corner, for the model's sigma terms. These are estimates from 20 samples (a sigma from 20 samples is uncertain by about 16%), from the CI run of commit d10bfa9.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure, 20 samples, model bench
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
     - ff_hot_low_supply
   * - Comparator offset sigma (extracted core)
     - 4.62 mV
     - 5.53 mV
     - 4.89 mV
     - 5.53 mV
     - 4.90 mV
   * - OTA offset sigma (schematic OTA)
     - 1.49 mV
     - 1.54 mV
     - 1.46 mV
     - 1.54 mV
     - 1.47 mV
   * - OTA boost step sigma (schematic OTA)
     - 33.7 uV
     - 49.3 uV
     - 49.1 uV
     - 49.3 uV
     - 50.3 uV
   * - Code sigma at 20 nA from these three, model
     - 0.83%
     - 0.97%
     - 0.99%
     - 1.10%
     - 0.96%

The offsets move the 0.6 V swing and so the packet, which the line fitted at 5 nA on each chip removes. They still spread the absolute code: at 20 nA and tt the comparator's offset gives 0.72%, the OTA's 0.24% and the boost step 0.34% in the model. The rest of the measured 1.25% is the boost current still fading when the switch opens, which follows the shaper's timing mismatch and which the model does not cover.

The comparator's input noise is about 300 uV rms (268 uV at ff_hot), taken from .noise at its trip point as the output noise over the whole chain's gain. It moves a 20 nA crossing by about 0.8 ns and the 20 nA code by about 0.02% sigma. This is an estimate, because ngspice has no periodic noise analysis and its devices make no noise in a transient.

Supply current and area
-----------------------

The analog supply draws 159.0 uA at tt, 1.8 V and 20 nA, averaged over a conversion with the 5 uA bias input (extracted, the CI run of commit d10bfa9). The same run gives 152.2 uA at ss_cold, 166.0 uA at ff_hot, 152.4 uA at ss_cold_low_rc and 159.1 uA at ff_hot_low_supply, where the specification sets no limit. The drawn core (comparator, shaper, reset switch and Cf) is 3092 um2 and passes DRC in KLayout and Magic and LVS in Netgen. Bias and OTA are not drawn. The control logic with the half-cycle bit, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow, has no routing violation, a setup slack of 23.81 ns at the slow corner (ss, -40 C, 1.60 V) and a hold slack of 0.105 ns at the fast corner (ff, -40 C, 1.95 V), each with a 5% derate (the flow bench of the CI run of commit d10bfa9). ``make flow`` on commit f04288d, whose logic differs only in comments, gives 561 instances (79 flip-flops, 4348 um2 of cells) on a die of 9871 um2. The setup slack is set by the half-cycle hop from the falling-edge synchroniser into the rising-edge flops.

.. image:: core_layout.png

Linearity from the model
------------------------

``make linearity`` takes the parameters of the CI run of commit d10bfa9 and prints the model's fused-code error against the line from 0.1 nA to 20 nA, with both clock roundings at their worst (a quarter cycle). CI does not run it. The table below is its output for that run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 10 20 14 16

   * - Corner
     - Worst, 0.5 to 20 nA
     - At
     - Worst, 0.1 to 0.5 nA
     - At 0.1 nA
     - Noise at 20 nA, sigma
   * - tt
     - -2.69%
     - 20 nA
     - +1.17%
     - +0.24%
     - 0.018%
   * - ss_cold
     - -2.60%
     - 20 nA
     - +1.32%
     - +0.53%
     - 0.020%
   * - ff_hot
     - -2.57%
     - 20 nA
     - -0.56%
     - -0.56%
     - 0.015%
   * - ss_cold_low_rc
     - -4.25%
     - 20 nA
     - +3.24%
     - +2.45%
     - 0.016%
   * - ff_hot_low_supply
     - -3.59%
     - 20 nA
     - +2.37%
     - +1.76%
     - 0.016%

Below about 3.5 nA no reset falls in the window, and the code rests on the first interval alone, which carries no residue and lasts tens of microseconds at 0.5 nA, so the clock rounding is small. The error there sits near the residue share that the 5 nA fit carries. The summing node's leakage of about -1.2 pA lowers the code by about 1.2% at 0.1 nA. The model stays within the 3% of the stretch row down to 0.1 nA at tt, ss_cold and ff_hot, and reads +3.24% at 0.5 nA at ss_cold_low_rc, where the residue share that the 5 nA fit carries is largest.

Open items
----------

The comparator offset sigma (4.23 mV against 3 mV), the output node capacitance (42.5 fF against the design's own 36 fF), the input error at the switch opening under mismatch (55.6 uV against its own 21 uV), the difference between a natural and a forced reset at the opening (91 uV to 223 uV against its own 13 uV) and the reset residue (up to +5.1% against its own 0.5%) are missed, each after the attempts recorded in ``doc/failures.rst``. The fused code at 2 nA and at 20 nA misses at the two crossing corners, ss_cold_low_rc and ff_hot_low_supply. These are listed in ``signoff/pending``.
