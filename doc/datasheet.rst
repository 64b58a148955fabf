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

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 70 C, resistors and capacitors low). The crossings of these ranges that the corners leave out are in ``doc/crossings.rst``, where three of them miss a row.

Results by corner
-----------------

The figures come from the CI run of commit 6e53ad4 (``bash .ci/run`` on a clean clone, which runs ``signoff run`` on both configurations). In the source column, extracted means the channel's transistors with the core as Magic extracts it from its layout (capacitance only) and bias and OTA on the schematic with estimated wire loads, and model means the model with the parameters that the model bench took from block runs at the same corner. Mismatch rows use 25 or 30 fixed seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 11 11 11 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Fused code at 5 nA
     - 1.1 to 2.3
     - 1.441
     - 1.260
     - 1.643
     - extracted
   * - Fused code at 2 nA, error from the 5 nA line
     - within 2%
     - +1.40%
     - +1.49%
     - +0.75%
     - extracted
   * - Pulse count alone at 2 nA, error from the line
     - within 2% (stretch)
     - -100%
     - -100%
     - -100%
     - extracted
   * - Fused code at 20 nA, error from the line
     - within 3%
     - -2.86%
     - -2.82%
     - -2.66%
     - extracted
   * - Fused code at 0.5 nA, error from the line
     - within 3% (stretch)
     - +1.28%
     - +1.43%
     - +0.66%
     - model
   * - Model against the transistors at 2, 5, 10 and 20 nA, largest
     - 1%
     - 0%
     - 0.25%
     - 0%
     - model and extracted
   * - Fused-code sigma at 20 nA, 25 samples
     - 1.5%
     - 1.30%
     -
     -
     - extracted
   * - Crossing to reset-switch closing at 20 nA
     - 15 ns
     - 12.7 ns
     - 14.7 ns
     - 11.8 ns
     - extracted
   * - CTIA phase margin, switch closed
     - 55 deg
     - 83.8 deg
     - 84.2 deg
     - 83.6 deg
     - extracted
   * - Analog supply current at 20 nA
     - 160 uA
     - 159.0 uA
     -
     -
     - extracted
   * - Comparator start-up after a 10 us supply ramp
     - 5 us
     - 0 us
     - 0.66 us
     - 0 us
     - extracted
   * - Reset residue, share of the packet
     -
     - +1.33%
     - +1.63%
     - -0.21%
     - extracted

The 2 nA and 20 nA errors are the worst of the logic's own code and of the codes with both clock roundings at either end of their half-cycle bound, so a chip whose resets fall at another clock phase stays within them. The errors of the logic's own code at 20 nA are -2.52% at tt and -2.49% at ss_cold and ff_hot.

These figures predate the half-cycle bit h. With h the clock rounding of T stays within a quarter cycle, which assumes a clock of 50% duty. A falling edge that is off the middle of the period by a share d of it widens the bound to (1/4 + d) of a cycle. At tt, ``make channel`` on commit f04288d gives a 20 nA error of -2.32% for the logic's own code and -2.66% to -2.26% with the clock roundings at their bound, against -2.86% at worst without h, and +1.24% at worst at 2 nA. The other corners have not been run with h.

The channel's post script prints the dead time with its three parts, each a mean over the natural resets of the 20 nA conversion. The dead time is 58.3 ns at tt, 65.8 ns at ss_cold and 46.4 ns at ff_hot in the CI run of commit 6e53ad4. Its parts were taken at tt alone, by ``make channel`` on a clean clone of commit 6d9234d with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 22 48 12

   * - Part
     - Measured as
     - tt
   * - Crossing to switch
     - out crossing vth to the switch gate rst rising through half supply
     - 12.7 ns
   * - Switch closed
     - rst rising to rst falling through half supply
     - 24.2 ns
   * - Recovery
     - the rest of T_d, the CTIA's recovery after the switch opens and the change of the residue with current
     - 21.3 ns

Transfer curves
---------------

.. image:: transfer.png

The left plot gives the fused code and the pulse count alone (N) from 0.5 nA to 20 nA at each corner, as the model predicts them (lines) and as the channel's transistors gave them at 2, 5, 10 and 20 nA (points, filled for the fused code, open for N). The pulse count reads zero up to about 3.5 nA and moves in steps of one packet, so alone it cannot resolve the low end. The right plot gives the fused code's error against the line through the origin and the 5 nA code. It falls towards full scale with the dead time, and it steps down by about the residue share near 3.5 nA, where N goes from 0 to 1. Below that step the measured time holds only the first interval after the forced reset, which carries no residue. The plot was drawn by ``make datasheet`` from the CI run of commit 6e53ad4.

.. list-table:: Model parameters at each corner (model bench of the CI run of commit 6e53ad4)
   :header-rows: 1
   :widths: 40 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Feedback capacitance Cf, with the switch and wiring
     - 54.0 fF
     - 62.3 fF
     - 46.4 fF
   * - Packet Q0, with Cin/A0
     - 34.2 fC
     - 39.1 fC
     - 30.3 fC
   * - OTA transconductance gm and mean gain A0 over the ramp
     - 676 uS, 4915
     - 722 uS, 5260
     - 627 uS, 4381
   * - Output node C_o
     - 33.6 fF
     - 34.0 fF
     - 33.2 fF
   * - Crossing delay t_d, reset pulse t_p, hand-over T_x
     - 13.0, 24.3, 9.5 ns
     - 15.1, 27.1, 7.8 ns
     - 12.1, 24.3, 11.8 ns
   * - Sum t_d + t_p + T_x
     - 46.7 ns
     - 50.0 ns
     - 48.2 ns
   * - Residue of a natural reset at 5 nA
     - +1.35%
     - +1.69%
     - -0.19%
   * - Switch step on the output at the opening
     - -10.6 mV
     - -8.2 mV
     - -20.6 mV

The model keeps the change of the residue with current as a term of its own, so the dead time solved from its codes is t_d + t_p + T_x plus (r(20 nA) - r(5 nA)) / 15 nA, where r is the residue of a natural reset. Its t_d and t_p are within about 0.3 ns of the crossing-to-switch and switch-closed parts at tt, so the recovery stands for T_x and the residue term.

Every quantized code of the model equals the logic's code at every corner but one: at 2 nA and ss_cold the model's n is one cycle off (0.25%). The model's exact codes are within 0.18% of the transistors' exact codes, taken from the analog reset edges. With the half-cycle bit the steps are half as large, so a reset that the model places a few ns off lands in the next half cycle more often. The model bench at tt (``make model`` on commit fc12665) then gives the 5 nA and 10 nA codes exactly and the 2 nA and 20 nA codes half a cycle off (-0.15% and -0.23%, model_agree 0.23%), with the exact codes within 0.09%. The other corners have not been run with h. The input leakage that the bench finds (about -1.2 pA, pushed into the summing node) is close to the simulator's gmin on the node's junctions and moves the 2 nA code by 0.04%.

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
     - 32.1 uV
     - schematic OTA
   * - Input error at the switch opening, sigma, 30 samples
     - 21 uV
     - 65.1 uV (missed)
     - extracted
   * - Code sigma at 20 nA, 25 samples
     - 1.5%
     - 1.30%
     - extracted

The model bench draws the offsets and the boost step over 20 seeds of its own at every corner, for the model's sigma terms. These are estimates from 20 samples (a sigma from 20 samples is uncertain by about 16%).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure, 20 samples, model bench
     - tt
     - ss_cold
     - ff_hot
   * - Comparator offset sigma (extracted core)
     - 4.62 mV
     - 5.53 mV
     - 4.89 mV
   * - OTA offset sigma (schematic OTA)
     - 1.98 mV
     - 2.06 mV
     - 1.94 mV
   * - OTA boost step sigma (schematic OTA)
     - 22.6 uV
     - 65.5 uV
     - 35.3 uV
   * - Code sigma at 20 nA from these three, model
     - 0.82%
     - 1.05%
     - 0.92%

The offsets move the 0.6 V swing and so the packet, which the line fitted at 5 nA on each chip removes. They still spread the absolute code: at 20 nA and tt the comparator's offset gives 0.72%, the OTA's 0.31% and the boost step 0.23% in the model. The rest of the measured 1.30% is the boost current still fading when the switch opens, which follows the shaper's timing mismatch and which the model does not cover. The boost step is largest at ss_cold, where no row judges it.

The comparator's input noise is about 300 uV rms (268 uV at ff_hot), taken from .noise at its trip point as the output noise over the whole chain's gain. It moves a 20 nA crossing by about 0.8 ns and the 20 nA code by about 0.02% sigma. This is an estimate, because ngspice has no periodic noise analysis and its devices make no noise in a transient.

Supply current and area
-----------------------

The analog supply draws 159.0 uA at tt, 1.8 V and 20 nA, averaged over a conversion with the 5 uA bias input (extracted, the CI run of commit 6e53ad4). The same run gives 152.2 uA at ss_cold and 166.0 uA at ff_hot, where the specification sets no limit. The drawn core (comparator, shaper, reset switch and Cf) is 3092 um2 and passes DRC in KLayout and Magic and LVS in Netgen. Bias and OTA are not drawn. The control logic with the half-cycle bit, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (``make flow`` on commit f04288d), has 561 instances (79 flip-flops, 4348 um2 of cells) on a die of 9871 um2, with no routing violation, a setup slack of 23.81 ns at the slow corner (ss, -40 C, 1.60 V) and a hold slack of 0.105 ns at the fast corner (ff, -40 C, 1.95 V), each with a 5% derate. The setup slack is set by the half-cycle hop from the falling-edge synchroniser into the rising-edge flops.

.. image:: core_layout.png

Linearity from the model
------------------------

``make linearity`` takes the parameters of the CI run of commit 6e53ad4 and prints the model's fused-code error against the line from 0.1 nA to 20 nA, with both clock roundings at their worst. CI does not run it. The table below was printed before the half-cycle bit, with the rounding bounded by half a cycle, and has not been printed again.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 22 16 20

   * - Corner
     - Worst, 0.5 to 20 nA
     - At
     - Worst, 0.1 to 0.5 nA
     - At 0.1 nA
     - Noise at 20 nA, sigma
   * - tt
     - -2.89%
     - 20 nA
     - +1.28%
     - +0.34%
     - 0.018%
   * - ss_cold
     - -2.79%
     - 20 nA
     - +1.43%
     - +0.63%
     - 0.020%
   * - ff_hot
     - -2.78%
     - 20 nA
     - -0.67%
     - -0.67%
     - 0.015%

Below about 3.5 nA no reset falls in the window, and the code rests on the first interval alone, which carries no residue and lasts tens of microseconds at 0.5 nA, so the clock rounding is small. The error there sits near the residue share that the 5 nA fit carries. The summing node's leakage of about -1.2 pA lowers the code by about 1.2% at 0.1 nA. The model stays within the 3% of the stretch row down to 0.1 nA at every corner.

Open items
----------

The comparator offset sigma (4.23 mV against 3 mV), the output node capacitance (42.5 fF against the design's own 36 fF) and the input error at the switch opening (65.1 uV against its own 21 uV) are missed, each after the attempts recorded in ``doc/failures.rst``. Three crossings outside the sign-off corners miss a transfer row or the residue bound (``doc/crossings.rst``). These are listed in ``signoff/pending``.
