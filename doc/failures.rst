Design failures
===============

Each failure met while the channel was brought up, with its cause and the fix
that was kept. Bench faults are listed too, because a bench that reads the
wrong thing can pass a broken circuit.

Circuits
--------

Steering overlapped out of INT
   The first steering driver delayed the dummy switch by two fast inverters,
   about 0.3 ns, while the level shifter's inverted output leads its true output
   by up to 1.1 ns. The dummy switch therefore closed before the integrator
   switch opened, which joins INT to DUM at the end of integration. The inverters
   now use long devices only on the edges that turn the dummy switch on, which
   gives a gap of about 4 ns out of INT and keeps an overlap of about 1.5 ns into
   it (steering bench).

Bias diodes too small to share
   The nbias and pbias diodes were first single devices of 8 um² and 16 um².
   Every sink and source in the channel copies them, so their mismatch (about
   2% for the NMOS diode) moves the zero-input residue by about 5 nA. Each diode
   is now four devices in series with 16 times the area. A series composite does
   not scale exactly as W/L, so the NMOS composite was narrowed to 3.6 um to give
   200 nA per unit again.

Electrode bias off centre
   D1 at w=0.8 um gave 207 mV at typical. It was widened to 0.85 um, which
   centres the bias at 201 mV.

Benches
-------

Operating point with the integrator floating
   d_cosim holds its outputs low until the first clock edge, so the operating
   point saw the reset switch open and INT floating. The operating point failed
   and ngspice silently started the transient from a point that was no DC
   solution, with the electrode's 100 nF discharged. The input stage then slewed
   at the mirror's 3.5 uA limit for milliseconds, and the first function run read
   OVR at 750 nA. The channel benches now start INT at its reset level with .ic.

Operating point that falls back to a transient one
   ngspice replaces a failed operating point by a transient one without an error.
   The front-end benches check that exactly Is flows through the electrode's
   2 kohm, which only a DC solution does, and print no figure otherwise.

Discharge start looked for after the integration end
   The sink switch and the steering switch change on the same clock edge, and the
   sink's level shifter can be the faster one. The edge timing now looks for the
   discharge start after the integration start.

Comparison inside .control
   ``let x = a > b`` is taken as a redirection to a file named b. Comparisons in
   control blocks use gt, lt, ge and le.

Parameters inside .control
   ``{vdd}`` is not expanded in a control block. Benches compare against a node
   held at the wanted level (``meas ... when v(a)=v(half)``) or read the supply
   node.

Vectors of an op plot
   Each op makes a new plot, so a vector set after one op is gone after the next.
   frontend_dc carries its values in control variables.

vlnggen and SystemVerilog names
   vlnggen names its library after the first source ending in .v and exits with
   status 0 when Verilator fails. The wrapper is linked in as a .v file, and the
   recipe tests that the library exists.

Bias change read as a missing unit prefix
   The bias change is about 0.1 mV against a 10 mV limit, which signoff takes for
   a figure without its prefix. The bench lists it in as_printed.
