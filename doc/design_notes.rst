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

5. Trim and mixing benches without a circuit
--------------------------------------------

The first CI run gave no value for any trim or mixing row. Their command
benches named only core in their cell key, so the netlist that signoff
hands to a command held no clock_buffer and ngspice stopped on an unknown
subcircuit. The pool also ran one simulation at a time, because signoff
limits its runs to one thread and nproc then prints 1. Both benches now
name every leaf cell, and the pool takes its size from nproc --all shared
among the runs that signoff starts side by side.

6. Divider states read at a fixed time
--------------------------------------

The divider bench read 20 wrong states at 2 GHz at ss_cold, and at
2.5 GHz at tt, while the whole circuit ran its phases in order at ss_cold.
The bench read each state at 85 % of the master period after the source
clock edge, which the buffered clock and the flip-flop's clock-to-output
delay overrun at ss_cold, so every state was read one edge late. The
bench now reads each state 10 ps before the next rising edge of the
buffered clock, where the flip-flops take it in, and reads no wrong state
at ss_cold at either frequency.

7. Starved ramp too slow at ss_cold
-----------------------------------

At ss_cold the pulse_shaper bench lost phase 1 at code 15: the leading-edge
ramp, fed by the smallest trim current at the slow corner, did not reach
its threshold before the phase ended, and the gap between codes 13 and 14
already grew by 93 ps. This is the 1/I spread of finding R9. The phase path
must be reworked to the matching budget of finding R13, and until then the
bench prints the figures that rest on a lost code as failed.

8. A void run read as a broken bench
------------------------------------

The notch and linearity scripts exited non-zero when the circuit voided its
run (phases out of order, or switches that never close). signoff takes a
non-zero exit as a bench that could not run, not as a missed row, so the
planted gate_driver fault that holds every switch open would not have
counted as caught. A run that the circuit voids now prints its figures as
failed and gives the reason in its log, while a missing, garbled or
erroneous simulation still exits non-zero. The trim and mixing benches do
the same when a part fails trim.
