Design failures
===============

1. Overlapping phases at the default code
-----------------------------------------

The first whole-circuit run at tt gave 17.0 dB of rejection at code 8,
because adjacent gates overlapped by 18 to 62 ps. The pulse_shaper bench
showed the cause: the trailing-edge ramp was slower than the leading one,
so codes 0 to 12 all overlapped. The trailing-edge source was widened from
8 to 10 units, which gives -39, +31 and +112 ps at codes 0, 8 and 15 at tt,
and the whole circuit then gave 27.1 dB at code 8.

2. Shaper bench window too short at ss_cold
-------------------------------------------

The starved delay from divider edge to gate is about 1.8 ns at ss_cold, so
the gate edges of the measured handover fell after the end of the 10.6 ns
transient and the run failed. The transient now runs to 12 ns.

3. Operating point falling back to a transient one
--------------------------------------------------

ngspice reported "Transient op started" on the whole circuit and left the
counter latches undefined. A shunt of 1e11 ohm on every node (rshunt) lets
the operating point converge.

4. Measurement window starting late
-----------------------------------

The first sample saved after tstart lands just after it, so a window that
began exactly at tstart missed its first point. The decks save from one
nanosecond before the window.
