Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and the fix that is now in the design.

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

Open misses of the first cut
----------------------------

Comparator delay of 16.5 ns
   On the 20 nA ramp the comparator takes 16.5 ns from the crossing to the switch closing at the typical corner, against 15 ns. Its two gain stages run at about 8 uA, which is too little gain-bandwidth for a 0.4 mV/ns ramp. The fix is more gain in the first stage at the same input load, and is listed as open.

Error at 20 nA beyond 3% with rounding at its worst
   At the typical corner the 20 nA code is -2.93% from the line as the logic rounds it, and -3.22% with both clock roundings at their worst. The comparator delay above adds about 11 ns of dead time to the 37 ns of the budget. The row is listed as open until the comparator is faster.
