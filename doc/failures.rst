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
