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

3. Co-simulation with Icarus reports time reversal
==================================================

With Icarus behind d_cosim, the whole circuit printed ``time reversal ... in
Icarus Shim VPI`` errors. ngspice rejects an analog step after the controller
has already advanced to its end, and the Icarus shim refuses to go back. The
controller is now built by vlnggen (Verilator) for the co-simulation, which
only notes that XSPICE time is behind. Icarus still runs the controller's own
testbench.

4. Convert bench ran its transient twice
========================================

The convert bench held a ``.tran`` card and a ``run`` in its control block.
In batch mode ngspice runs both, so the bench took twice its time and hit the
time-out. The transient is now started only from the control block, and the
edges bench was mended the same way.

5. Long devices beyond the model range
======================================

The PMOS unit source was first drawn 8/32. The kit's models stop at
L = 20 µm, so the netlist failed. Every long device is now two devices in
series (two 8/16 for the unit source, two 0.5/20 for an NMOS mirror finger).
At ss the NMOS model for 0.42/20 has a negative channel-length modulation
parameter and stops the operating point, so the NMOS finger is 0.5 µm wide.

6. Steering switches with standard threshold
============================================

A standard-threshold PMOS switch with its source near 0.95 V could not turn
on, and a standard-threshold NMOS switch barely did at ss_cold with TOP at
0.7 V. Every steering switch and the PMOS cascodes are LVT devices.

7. Comparator hysteresis from the latch load
============================================

A NAND SR latch loaded the two StrongARM outputs differently depending on its
state, which gave 6.6 mV of hysteresis. Each output now drives one inverter
into a NOR latch. The floating tail node also crept with the strobe history
and moved TOP by about 10 mV before each decision, so the tail is now
precharged to VDD, and kickback dummies driven by their own gate cancel most
of the input's kickback.

8. Capacitor array too slow at ss_cold
======================================

Mid-rail transmission gates were nearly off at ss_cold and the array took
12 ns to settle. The REFP side now uses an LVT PMOS in a well tied to REFP,
the REFN side a wider LVT NMOS, and each group has buffered kit drivers, which
settle within 0.9 ns at ss_cold.

9. Pulse width of the retiming flip-flops
=========================================

Taking both sides of a steering pair from one flip-flop (Q and Q_N of a
dfxbp, or Q through an extra stage) cut the pulse by 31 to 46 ps at ss_cold
against a budget of 20 ps. Each side now has its own dfxtp and buffer, with
the inversion in the data path, which leaves 7 ps.

10. Detector mux charge sharing
===============================

With both data pins of the DN mux on START, the switching unselected pin
moved the DN edge by 7 ps at ss_cold. The unselected pin of each mux is now
held low by gating.

11. Whole-circuit simulation time
=================================

The plan allowed 60 s of one core for 1 µs of the whole circuit. The netlist
holds about 1,080 MOSFETs, 700 of them in kit cells, and about 5,850
equations, and a 160 MHz clock with 100 ps edges gives about 14 time points
per ns. Three attempts were recorded on a 150 ns window at tt:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - Analysis time
     - Per µs
   * - default sparse solver, 20 ps maximum step
     - 588 s for 120 ns
     - 4,900 s
   * - KLU, 1 ns maximum step
     - 72 s for 150 ns
     - 480 s
   * - KLU with device bypass
     - 59 s for 150 ns
     - 400 s

The whole convert bench (2.5 µs) took about 34 minutes per corner with three
corners running side by side. The budget is missed by a factor of about 7.
It stays open in ``signoff/pending`` until fewer kit cells or a shorter bench
bring it in.
