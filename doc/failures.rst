.. ----------------------------------------------------------------------------
.. failures.rst   Design failures, causes and fixes
.. ----------------------------------------------------------------------------

=============
Failure notes
=============

Each note gives what failed, its cause and the fix.

1. Controller co-simulation hangs
=================================

The convert bench hung at time zero with the controller in d_cosim, at full
CPU load. The ivlng bridge hangs once an output port of the co-simulated
module is wider than 32 bits (31 and 32 bits ran, 33 hung). The adapter
``olite_ctrl_cosim`` now splits the 39 outputs into a control port of 20 bits
and a status port of 19 bits.

2. Controller outputs lost after the first edge
===============================================

With a Verilog delay on the adapter's outputs (``assign #0.4``), or with a
non-zero ``delay`` on the d_cosim model, every output after the first
transition was lost. Events that the Verilog side schedules for a later time
are not returned to ngspice. The clock-to-output delay of 0.4 ns is now given
to the input bridges, so the RTL samples its inputs at the CLK edge and its
outputs follow 0.4 ns later, and d_cosim runs with a 1 ps delay.
