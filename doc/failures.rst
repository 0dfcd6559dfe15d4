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

12. Steering pairs open at their edges
======================================

In the first whole-circuit run the gain was about 0.875 and the offset about
-80 ps at tt. The complementary drives of every steering pair crossed near
mid-rail (UP and DN at 0.2 to 1.07 V, DEN and SEN at 0.9 V), so each pair was
fully off for a moment at one or both edges. With TOP held at 0.8 V the pump
then had +3.4 fC of offset at tt and +8.3 fC at ss_cold, and the net DAC
charge at code 8 was about one quantum low. The detector now drives each pair
from a NAND latch (DN through buf_4, UP through inv_4), and the retiming bank
sets a NOR latch for each unit and a NAND latch for the sink from its two
flip-flops, so one switch of every pair is always on. The transfer bench then
gave slopes within 0.4% of each other and an offset under 0.05 fC at tt.

13. Charge sharing on the pump's steering nodes
===============================================

With the drives mended, the whole circuit still had a gain of about 0.85 at
tt, although the transfer bench with TOP held at 0.8 V gave the right slope.
The pump's cascodes were built of 46 PMOS and 368 NMOS fingers, which put
about 100 fF and 250 fF on the steering nodes. While a pump side is steered
into TOP its node follows the top plate, and the charge it takes returns to
DUMP when the pair switches back, so the pump lost about 15% of its charge in
the closed loop and none with TOP held. Each pump, replica and sink cascode is
now one device at the same current density, with small shared drains.

14. Gain still short after the steering nodes were shrunk
=========================================================

The three whole-circuit attempts on the schematic gave the figures below, all
from the convert bench with TRIM_IN at 16.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Attempt
     - Code error at tt (LSB)
     - Gain error at tt (%)
     - Gain error, worst corner (%)
   * - first cells
     - 0.84
     - 12.5
     - not measured
   * - make-before-break drives (section 12)
     - 1.02
     - 15.1
     - 15.9 (ff_hot)
   * - single-device pump cascodes (section 13)
     - 0.501
     - 7.5
     - 9.1 (ff_hot)

The gain is now near 0.925 against the 0.985 that the pump's current sets,
so the closed loop still loses about 6% of the pump's charge. The switches
and cascodes left on the two steering nodes hold about 30 fF, which accounts
for under 3%. The rest is not yet found. The gain error and the typical code
error stay open in ``signoff/pending``, and the mean-code error at every
corner (0.45 to 0.61 LSB against 0.75) is met.

15. Retiming bench frames shifted by one
========================================

The first run of the retime bench reported eight stray pulses and no sink
pulse in the code 0 frame. The frame codes were entered as
``compose codes values 15 8 0 -1 15 8``, which ngspice reads as an expression
list, so ``0 -1`` became a single value of -1 and every later frame took the
next frame's code. The SINK_EN-low entry is now written ``(-1)``.

16. Retime bench time step
==========================

With a 20 ps maximum step the retime bench took 396 s at tt against a budget
of about two minutes. With 1 ns steps and the default trtol of 7 it ran in
82 s, but the unit widths moved by up to 6 ps. The unit drives cross within
a few tens of millivolts of ground, where linear interpolation between
widely spaced points misplaces the crossing. The bench now runs with KLU,
reltol of 1e-4 and trtol of 1, which takes about 130 s at tt. On the first
version of the cell its widths agreed with a run at a 5 ps maximum step
within 0.2 ps.

17. Unit crossings on the rail
==============================

The first shared-edge cell cleared each unit through a third input of its
NOR latch. The three series PMOS made the rising drive so slow that the
drives crossed at 5 mV at ss_cold, where the crossing time follows
millivolt-level kicks from the set request and from DAC_EN. The unit widths
were 6.2 to 8.1 ps short at ss_cold and changed by 1.5 ps with the code and
2.5 ps with the DAC_EN timing. RESET now enters the close side's input gate,
and the latch is a pair of nor2 gates. The unit widths then came within
1.2 ps of 6.25 ns at tt, with no visible dependence on code or timing.

18. Window gates kicked by the close flip-flop
==============================================

Driving the two shared windows directly from nor2_8 gates, for steep edges,
made every pulse 3.5 to 5 ps short at tt and up to 8.6 ps short at ss_cold.
The open window's B input is the close flip-flop's Q, which the rising open
window kicks through the large B pins, while the close window's B input was
tied to VSS. The windows are now formed by nor2_2 gates, the close window's
B input is held by an inv_2 that copies the flip-flop's Q stage, and a buf_6
drives each window. The widths at ss_cold then came within 1.8 ps.

19. A smaller latch followed the select's timing
================================================

To cut the whole loop's simulation time, each unit's latch was tried as two
a21oi gates, the select gating the set half and RST_N reaching the latches
through the close window. The cell fell from 596 to about 350 transistors,
but at tt the widths moved from 6243.9 ps at code 15 to 6249.1 ps at code 8
and 6254.7 ps with DAC_EN cleared 1.2 ns after e1 instead of 0.4 ns, and
the sink's was 15 ps short. The select drives one of the set half's parallel
PMOS, so the pull-up that ends each pulse depends on whether DAC_EN has
already fallen when the close window rises. The 150 ns profile of the whole
loop ran only 11% faster. The two-stage latch of note 17 was kept.

20. A relaxed time-step tolerance moved the mean codes
======================================================

With ``set xtrtol=7`` the convert bench ran at tt in 14.8 minutes instead of
25.9 (both beside other jobs), but its mean codes moved from 2.035, 9.572 and
13.004 to 1.785, 9.857 and 13.282, up to 0.29 code against the 0.05 code
that a relaxed tolerance may cost. Both runs held the first pump. The convert
bench keeps the tolerance that XSPICE sets (trtol of 1).

21. Leak through the drain capacitance of the long sources
==========================================================

With every steering pair moved below its cascodes, the pump bench still gave
a leak of -36 fF for one UP and one DN pulse of 1 ns at tt (2.7% of C_T),
-26 fF of it on the sink. The steering node between a source and its switch
pair is the drain of the long mirror devices. The NMOS finger stacks sat at
0.33 V, at the edge of saturation, where their drain capacitance is about
3 pF for the pump sink. The node moves with TOP by the inverse of the
cascode's gain, but with that capacitance it settles over several
nanoseconds, so during a 1 ns pulse the pump shows the output conductance of
the bare cascode. VCN now holds the finger drains at 0.42 to 0.53 V, which
cuts the sink's share to -5 to -8 fF. The PMOS sources cannot be raised in
the same way, because the stack has only 0.72 V at ss_cold with TOP at
0.9 V, and the pump source alone still leaks -11 to -17 fF. The remaining
fix is a cascode between each long source and its switch pair, which needs
its own bias lines.

22. Extra charge from the switched-off cascode source
=====================================================

Each UP pulse carried up to 5.7 fC more than its DC current over its width,
and the excess fell with the width (5.7, 4.1 and 1.4 fC for 0.5, 1 and 2 ns
at tt). While a branch is off, the source of its TOP cascode keeps feeding
TOP and decays by about 0.35 V within a frame. At turn-on that charge is
taken from the steering node, which refills from the source current over
about 1 ns, and the part still missing at turn-off is refilled from the
current that would have gone to DUMP. The cascodes were shortened (16/0.5
for the pump source and 12/0.5 for the sink, from 24/0.5) to shrink that
node. The excess is still +4 to +5 fC on UP at tt and ff_hot and under
0.5 fC at ss_cold, so the offset and the pump's gain depend on the pulse
width. The fix of note 21 also isolates the steering node from this
charge.

23. Pump bench time step
========================

With a 1 ns step the meter's integral over a 6.25 ns sink pulse came out
0.8 fC lower than with a 50 ps step. The bench now runs with a 0.5 ns step,
which agrees with a 50 ps run within 0.03 fC on the unit and sink pulses at
tt and keeps the run near two minutes.

24. Branch cascodes in triode with diode-set bias lines
=======================================================

The first cut of the second cascode set VCN and VCN2 with long LVT diodes.
Against the LVT cascodes those lines moved by about 0.1 V from ss_cold to
ff_hot, so at tt and ff_hot the NMOS branch cascodes sat at 0.03 to 0.11 V
with TOP at 0.7 V, and the pump bench gave -28 fF on DN at tt. VCN is now
set by a short standard-threshold diode, which holds the finger drains at
0.36 to 0.40 V over the corners, and VCN2 sits a resistor step of about
0.2 V above it, so the source cascode keeps its room at every corner. VCP
and VCP2 are built the same way from VDD.

25. Pump switch drop at ss_cold
===============================

With the source cascode in place the pump's steering node sits near 1.1 V at
ss_cold, and the standard-threshold 24/0.15 switch, with its body at VDD,
dropped 90 mV at 49 µA. The pump switches and their replica are now LVT
12/0.35 devices (36 mV), and the NMOS sink and mid-scale switches are LVT
too (20 mV).

26. Pump source pushed out of saturation by its own cascode
===========================================================

VCP is shared by the pump and the units, so each source cascode's gate-source
voltage sets its long source's drain. A pump source cascode at four times
the unit cascode's current density left the pump's long stack 0.28 to
0.33 V from VDD while the units had 0.4 V. Every PMOS source cascode now runs
at the same current density (1/1 per unit, 46/1 for the pump).

27. PMOS cascodes short of gain at ss_cold
==========================================

Between VDD = 1.62 V and TOP = 0.9 V at ss_cold the PMOS stack has 0.72 V
for the long source (0.33 V), the source cascode (0.15 V, 7 mV short of its
saturation voltage), the switch (0.04 V) and the branch cascode (0.21 V). The kit's LVT PMOS at these drops has a gm/gds
of only 4 to 7 at ss_cold and 3 to 11 at tt, against 10 to 40 for the LVT
NMOS cascodes, so the pump's
UP leak and its width dependence stay above the budget. A larger branch
cascode raises the gain but also the charge that its source takes back at
each turn-on. Sizes tried at tt on a UP-only deck:

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Source cascode, switch, branch cascode
     - UP leak (fF)
     - UP extra at 0.5, 1, 2 ns (fC)
   * - 92/1, 24/0.35, 32/0.5
     - -8.7
     - +0.6, -3.2, -4.3
   * - 92/1, 12/0.35, 16/0.5
     - -7.3
     - +0.4, -0.5, -1.0
   * - 46/1, 12/0.35, 16/0.5
     - -5.7
     - -0.2, -1.1, -1.3
   * - 24/1, 12/0.35, 16/1 (long source at 0.31 V)
     - -2.4
     - +4.8, +3.4, +2.9
   * - 46/1, 8/0.35, 8/0.5
     - -8.0
     - +1.3, +1.1, +0.9

The third row is used. With it the pump leak is -0.53 to -0.58% over the
three corners against 0.3%, the DAC leak -0.23 to -0.55%, and the extra
charge of a UP or DN pulse still moves by 0.6 to 1.9 fC between 0.5 and 2 ns.
The offset from the extra charges is under 1 ps at tt and ss_cold and 7.5 ps
at ff_hot.

28. Whole loop with both cascodes, gain and offset
==================================================

The convert bench at tt on the schematic, with the cells of notes 21 to 27
and a 46-unit pump (``signoff sim`` run of 2026-12-21 02:50), gave mean codes of 1.699, 9.405 and 13.044 at -0.8, +0.3 and +0.8 ns, a code
error of 0.456 LSB and a gain of 0.945 (gain error 5.5%). The codes at
-0.8 ns now alternate between 1 and 2, where the first circuit held 2 in
every frame. Two causes were found on the block benches.

Every unit pulse delivers about 1.9% more charge than its current over its
width at tt (-1.9% at ss_cold and +3.4% at ff_hot on the pump bench), so the
DAC's quantum is larger than the pump's scale. This alone costs about 1.9% of
gain at tt, and its spread over the corners is about 5%.

The trim bench, with the detector and the retiming driving the pump and DAC,
moved the offset by 0.6 to 1.2 ps per millivolt of TOP (about 46 fF of charge
slope), where the pump bench gives about 10 fF for the pump and half the DAC
together. Between pulses the meter reads a standing current of 9 to 11 nA at
VCM, -7 nA at VCM + 15.6 mV and +23 nA at VCM - 15.6 mV, while the same
cell at DC takes 43 pA. The switched-off TOP-side branch cascodes keep
draining their sources into TOP for tens of nanoseconds, down to a level set
by TOP rather than by VCP2 or VCN2. The trim bench at tt with the sources of
the TOP-side branch cascodes saved (run outside signoff from its own deck,
with 58 mid-scale fingers) shows it:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Node, at e0 + 48 ns (end of frame)
     - TOP 0.7844 V
     - TOP 0.8 V
     - TOP 0.8156 V
   * - pump, TOP-side branch cascode source (on: 1.21 V)
     - 0.824
     - 0.829
     - 0.834
   * - pump sink, TOP-side branch cascode source (on: 0.56 V)
     - 0.784
     - 0.796
     - 0.804
   * - mid-scale sink, TOP-side branch cascode source (on: 0.71 V)
     - 0.783
     - 0.794
     - 0.801
   * - unit 0, TOP-side branch cascode source (on: 1.17 V)
     - 0.879
     - 0.881
     - 0.883

The NMOS nodes return to TOP itself and the pump's to within 20 to 40 mV of
it, so the charge that each node hands to TOP after its pulse follows TOP.
The steering nodes stay flat within 20 mV through every pulse, so the source
cascodes do their part. The two benches' figures have not been reconciled,
and the pump bench's leak rows understate the loop's leak.

The pump was raised to 47 units for the gain, and the mid-scale sink to 58
fingers, which put the offset at -10 ps at VCM and left 4.6 spare trim steps
at the worst TOP level at tt. A cascode that stops conducting when its branch
is switched off, for example by switching its gate with the steering pair,
would remove the drain, but it moves charge on VCP2 at every edge and has not
been tried.

29. Trim bench runs without a value at ff_hot
=============================================

In the signoff run of 2026-12-21 04:12, two of the eight ff_hot samples of
the trim bench gave a first pair in which the code 8 frame took less charge
than the code 7 frame (-4.6 fC), so the measurement stopped. That sample's
deck was run again outside signoff with more nodes saved (and without
signoff's init file, so its charges differ from the signoff run's). In
calibration routing the UP drive was above mid-supply for 0.14 ns and DN for
0.30 ns. At ff_hot the detector's reset overlap is so short that, with
mismatch between the two detector paths, one pump side barely switches, and
the pump's extra charge changes fastest below 0.5 ns (section 27). A longer
reset delay would keep both pulses above 0.5 ns, but it must still let UP
and DN fall before e2 after a STOP at e1 + 4 ns at ss_cold. Not yet done.

30. Top plate above 0.9 V during the trials
===========================================

The architecture keeps the top plate within 0.70 to 0.90 V at rest, during
the search and while the pump acts. In the convert records of the CI signoff
run (schematic, no mismatch) the top plate at rest after the DAC stays within
0.786 to 0.817 V, while the pump acts within 0.763 to 0.850 V, and at each
strobe within 0.813 to 0.887 V. Within the first nanosecond of a trial it
peaks at 0.945 V at tt, 0.936 V at ss_cold and 0.961 V at ff_hot, as the
bottom plates switch. No current is steered into TOP then, so no stack loses
headroom, but the drain of note 28 follows that level for that moment. The
cause of the overshoot in the array's drivers has not been looked into.

31. Pump leak from the dynamic output conductance
=================================================

The pump leak was traced further at tt on small decks run outside signoff
(schematic, no mismatch): olite_bias and olite_pump_dac with TOP held by a
source, DUMP at 0.8 V through 10 Ω, and pulses through the pump bench's drive
chains every 50 ns. The charge per frame settles after the first frame and
stays within 0.005 fC over 30 frames, so the slope is a steady-state
property and not a start-up effect of the bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pulses every frame
     - TOP 0.75 V (fC)
     - TOP 0.85 V (fC)
     - Slope (fF)
   * - UP and DN, 0.9 ns
     - 1.414
     - 0.702
     - -7.1
   * - UP, 0.9 ns
     - 51.848
     - 51.256
     - -5.9
   * - DN, 0.9 ns
     - -50.430
     - -50.550
     - -1.2
   * - UP, 2 ns
     - 107.060
     - 106.031
     - -10.3
   * - UP, 4 ns
     - 207.509
     - 205.835
     - -16.7

The UP slope grows with the width by about 3.5 fF per ns, which is an output
conductance of about 3.5 µS while the pulse lasts, and about 2.8 fF comes at
the edges. Zero-volt meters in the cell showed the missing charge going to
DUMP, while the long source's drain moved by less than 0.5 mV. That drain's
capacitance holds it still over a frame, so during a pulse the stack's
output resistance is only the source cascode's drain resistance times the
branch cascode's gain. An AC run with UP held on gave 5.9 µS at 101 MHz and
0.17 µS at 1 MHz. With VCP2 0.08 V lower it gave 4.6 µS, and with VCP2
lower and in addition the source cascode at 94/2 or the branch cascode at
32/1 it gave 3.8 and 4.1 µS, so none of these comes near the factor of four
that the 0.3% row needs. A branch
cascode whose gate is switched to VDD when its branch is off was tried on UP
alone. Its slope stayed at -6.4 fF, and the gate charge of about 90 fC per
pulse pulled VCP2, which is fed by 2 µA, away from its level.

The operating point with UP on and TOP at 0.8 V at tt shows the cause. The
pump's source cascode has 0.174 V across it against a saturation voltage of
0.198 V, so it sits in triode with a gm/gds of 3.7, while the branch cascode
has 16 and the NMOS source cascode 19. With the source cascode at 94/2, the
branch cascode at 48/0.5 and VCP2 0.12 V lower, so that the source cascode
keeps 0.35 V at tt, the UP slope fell to -3.7 fF at 0.9 ns and -5.4 fF at
4 ns, so the part that grows with the width fell from 3.5 to 0.5 fF per ns.
That variant was run at tt only. The same bias with a 24/0.5 branch cascode
left the branch cascode 0.04 V short of saturation at ss_cold with TOP at
0.9 V. Between 1.62 V and 0.9 V at ss_cold the long
source needs about 0.31 V, and the two LVT cascodes then have 0.37 V
between them. Sized to share it (188/1 and 48/0.5), each keeps only 0.04 to
0.07 V beyond its saturation voltage, their gm/gds stay at 5 to 14, and the
AC conductance stays at 5.5 µS at tt and 16 µS at ss_cold. A
standard-threshold PMOS reached a gm/gds of up to 60 as the source cascode
and about 100 as the branch cascode, but it needs its gate within 0.05 to
0.2 V of VSS at ss_cold, which the bias lines cannot give. What is left at the edges, about -3 fF for UP, comes from the
TOP-side cascode's source node, which drains toward TOP between pulses and
refills from the steering node at every turn-on.

The pump source holds 47 units, so its own matching needs far less gate
overdrive than a unit's. A pump source of lower overdrive with its own
cascode bias lines would free about 0.1 V at ss_cold for the cascodes. That
has not been tried, and the leak rows stay open.

32. Whole-loop speed, measured again
====================================

The convert bench's deck at tt, as signoff writes it (schematic, KLU and
device bypass, one thread), was cut to a 400 ns transient and timed with
``/usr/bin/time``. Run with one other simulation and a DC bench on the 8
cores, it took 256 s of CPU, or 640 s per simulated µs. Three copies run
side by side, with two whole-loop runs at other corners and a DC bench
beside them, took 268 to 270 s of CPU and 311 to 316 s of wall time each,
or 670 s of CPU and about 790 s of wall time per µs. The first circuit took
400 s alone and about 740 s side by side. The retiming latches and the
second cascodes of every steering pair made the netlist larger since then.
The tolerances stay as they are (note 20), so the plan's 60 s per µs is
missed by a factor of about eleven. The CI run of the previous revision, on
a clean clone with an empty HOME, took 1764 s on 8 cores. With the dac_unit
bench and its planted fault added, a CI run of this revision on a clean
clone took 2325 s, within the 40 minutes that CI may take but well above
the 30 that it aims at. The three convert runs set that time: each took
about 34 minutes beside the 24 trim runs, against about 27 minutes alone.
The next CI run on a clean clone, three commits later, which added printed
mean codes and gain to the convert bench's post script and changed
documents, took 1653 s, its convert runs about 24 minutes each, with the
same figures. The wall time therefore varies by about ten minutes between runs
on this machine, and the slower case leaves little margin.

33. Mean codes move with the simulator's step control
=====================================================

To bring CI further below its 40 minutes, the convert bench's deck as
signoff wrote it in the CI run was run again outside signoff with ngspice's
tolerance for XSPICE circuits relaxed (``set xtrtol``) and, as a check of
the reference, with a maximum step of 0.25 ns in place of the 1 ns that its
``tran 1n`` line implies. The mean codes at -0.8, +0.3 and +0.8 ns were:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Setting (CPU time of the run)
     - tt
     - ff_hot
   * - as in signoff: trtol 1, maximum step 1 ns (CI run)
     - 1.620, 9.540, 13.207
     - 1.860, 9.284, 12.794
   * - ``xtrtol=2`` (1496 s at tt, 1522 s at ff_hot)
     - 1.763, 9.573, 13.156
     - 1.733, 9.132, 12.840
   * - ``xtrtol=4`` (1277 s, 1253 s)
     - 1.541, 9.705, 13.195
     - 1.536, 9.349, 12.877
   * - maximum step 0.25 ns, trtol 1 (1753 s, 1713 s)
     - 1.736, 9.536, 13.319
     - 1.678, 9.257, 12.823

Neither relaxed tolerance keeps the mean codes within the 0.05 code that
it may cost, so the bench keeps its setting. The tighter step moved the
codes by up to 0.18 code as well, so the bench's own figures are not
settled to better than about 0.2 code (about 1.5% of gain error), and the
differences have no common sign. ngspice's default charge tolerance of
1e-14 C is larger than one quantum (6.67 fC), and device bypass is on. Runs
at tt and ff_hot with a charge tolerance of 1e-16 C had not finished after
45 minutes of one core, against about 27 for the bench as it stands, and
were stopped, so whether that tolerance settles the codes is not known.
34. Pump charge bends below 0.7 ns
==================================

The convert bench gave a gain of 0.911 at ff_hot against 0.966 at tt. The
pump's charge was measured again on a small deck outside signoff (olite_bias
and olite_pump_dac with TOP held at 0.8 V, DUMP at 0.8 V through 10 ohm,
the pump bench's drive chains, a 20 ps maximum step), with UP or DN pulses
of 0.3 to 2 ns, four frames of each width, the last frame read. The
charge per frame repeated within 0.02 fC from the third frame on. The
slope of charge against width, as a share of the DC current, was:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Widths (ns), side
     - ss_cold
     - tt
     - ff_hot
   * - 0.35 to 1.07, UP
     - 0.981
     - 0.932
     - 0.902
   * - 0.31 to 1.01, DN
     - 0.974
     - 0.964
     - 0.957
   * - 1.07 to 2.07, UP
     - 1.002
     - 0.996
     - 0.991
   * - 1.01 to 2.01, DN
     - 0.998
     - 0.994
     - 0.992

The charge of a pulse of width w exceeds its current times w by the
charge that the steering node has not yet taken back at turn-off. At
turn-on the node shares its charge with the TOP-side cascode's source,
which drained toward TOP while the branch was off, and it recovers over a
few hundred picoseconds. The detector's reset overlap, the shortest pump
pulse, was 0.22 ns at ff_hot, 0.31 ns at tt and 0.50 ns at ss_cold (edges
bench), so at ff_hot the loop worked where the bend is steepest. A gate
delay cannot lengthen the overlap there, because it grows by about 2.3 times
at ss_cold, where UP and DN must fall before e2 after a STOP at e1 + 4 ns.

The buffer in the reset path was replaced by a steered current that
discharges the sense gate's input. Trials on the edges bench:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Reset delay (overlap in ns)
     - ss_cold
     - tt
     - ff_hot
   * - kit buffer (before)
     - 0.50
     - 0.31
     - 0.22
   * - 24 uA from VBN and a 2 x 2 um MIM capacitor
     - 2.10
     - 1.36
     - 1.35
   * - 40 uA from VBN, no capacitor
     - 1.29
     - 0.75
     - 0.78
   * - 10 uA from VBN, no capacitor (not run at tt)
     - 2.01
     - not run
     - 1.44
   * - 40 uA from VBN through an LVT cascode, no capacitor
     - 1.06
     - 0.71
     - 0.63

Without the cascode, the source's drain capacitance likely joined the ramp
once the ramp fell below the source's drain, which lies lower at ss_cold.
The last row is used.

The convert bench on the schematic with that detector (``signoff sim`` runs
of 2026-12-21 at 11:50, no mismatch) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - mean codes at -0.8, +0.3, +0.8 ns
     - 1.767, 9.737, 13.382
     - 1.531, 9.778, 13.318
     - 1.634, 9.329, 12.928
   * - gain (before: 0.967, 0.966, 0.911)
     - 0.968
     - 0.982
     - 0.941
   * - code error (LSB)
     - 0.267
     - 0.182
     - 0.571
   * - power (uW)
     - 338
     - 401
     - 469

The gain at ff_hot rose by 3%, but it still misses the 4% gain error at
ff_hot, and the spread of 4.1% does not fit the 0.965 to 0.985 of the plan.
From the block decks the loop should reach about 0.97 at ff_hot, 0.99 at tt
and 1.00 at ss_cold (the pump's slope over the overlap and 0.8 ns beyond it,
against 7.5 times the unit charge of note 35). The loop gives 1 to 3% less
at every corner. That is the size of the loop leak of note 28 (about 46 fF,
3.4% of C_T): after the pump has moved TOP by up to 7.5 q, the drained
TOP-side cascode sources of the switched-off branches hand back a charge that
follows TOP until the DAC returns it. The mean codes also carry the
simulator's spread of about 0.2 code (note 33). Stopping that drain needs
about 0.3 V between a cascode source's on level and TOP at 0.9 V, which the
PMOS stack does not have at ss_cold (note 27). The power rose by 48 uW at tt
with the ramp's current.

35. Unit charge in the pump bench includes other branches' tails
================================================================

The pump bench reads a DAC unit's charge as the meter's integral over the
pulse's second frame, less the DC idle current, and gave 1.9% (tt), 3.4%
(ff_hot) and -1.9% (ss_cold) more charge than the DC current over the
drive's width. A single unit with olite_bias and the same drive chain, pulsed
every 50 ns with a 10 ps maximum step, settled to within 0.01 fC per frame
and gave +0.22%, +0.63% and -0.38%. In the pump bench, the 15 units and the
sink pulsed two and three frames earlier, and their TOP-side cascode sources
still drain into TOP during the measured frame (6.7 nA at ff_hot, 0.33 fC
over a frame). The pump bench's unit, sink and width-bend figures carry that
tail, and the pump pulses' widths in the loop differ from the bench's 0.5 to
2 ns. The bench has not been changed yet.

36. Trim bench's first pair with one more mid-scale finger
==========================================================

With the detector of note 34, the trim bench without mismatch (``signoff
sim`` runs of 2026-12-21 at 12:27) gave offsets at VCM of +5.7 ps (tt),
-29.8 ps (ff_hot) and -35.9 ps (ss_cold), and 12.0, -5.1 and -2.4 spare
steps. One more mid-scale finger (59) should move every offset by about
+17 ps. At tt it moved by +16.9 ps, but at ff_hot and ss_cold the first
pair of frames (trim code 16 at VCM) gave a quantum of 10.5 and 9.1 fC where
the other pairs gave 6.0 to 6.9 fC, and offsets of +15.1 and +6.1 ps. The
code 7 frame of that pair took 3.6 and 2.7 fC less than the neighbouring
pairs suggest. The quanta of the later pairs also alternate between about
6.0 fC (trim code 31, and VCM - 15.6 mV) and 6.8 fC (trim code 0, and
VCM + 15.6 mV), where one unit's charge should not change. The cause has
not been found here. The cell keeps 58 fingers. The first pair's outlier
came from the integration rule of note 40. With the bench's charges taken
from the trapezoidal integral, the first pair no longer stands out, but the
quanta still move with the setting: 6.62, 6.64, 6.28, 6.77 and 6.01 fC for
the five pairs at tt, and 6.43, 6.45, 6.24, 6.65 and 6.05 fC at ss_cold.
The 0.76 fC between VCM + 15.6 mV and VCM - 15.6 mV is a charge slope of
about 24 fF for unit 7 alone, which pulses in every other frame, so its
drained cascode source returns part of its charge in the next frame. Why
the pair at trim code 31 differs from the one at code 0 has not been found.

37. Layout rules in the long-device arrays
==========================================

The first DRC run of the two arrays failed in two places. Where two rail
contacts stood side by side in a contact row, each had its own m1 jumper to
the tap row, and the jumpers, the contact bar and the tap row's m1 enclosed
holes of about 0.1 µm², below the 0.14 µm² that m1 allows (m1.7, found by
the KLayout deck only). A run of rail contacts now gets one jumper as wide as
the run. The tap rows' contacts also started 0.06 µm from the li of the tap
columns at both ends (li.3), and the rows' li now runs into the columns.

38. Layout rules in the row of small devices
============================================

The row of cascodes and switches under the arrays failed DRC four ways. Each
device carried its own implant and LVT mark, which left gaps of 0.25 µm
between neighbours where 0.38 µm is the minimum (psdm.1, lvtn.2). Each head
now has one implant, and each run of LVT devices one LVT mark. The channel
under the row had been sized for the four shared tracks, while the heads use
seven, so the lowest local tracks ran into the tap row (603 m1 spacing marks
in Magic). The channel is now sized for every track of the heads. The kit's inverters, placed
1.62 µm apart, kept their own wells 1.24 µm apart (nwell.2a) without taps
(nwell.4, LU.3), and the TRIM input's m1 ran 0.1 µm from the inverter
output's (m1.2). The inverters now share one well with an n-tap and a p-tap
row and common rails, and the output is taken from its li 0.8 µm higher.
Last, the VSS vias of the DUMP capacitors' bottom plate sat under the
capacitor (capm.8), and they now stand on a ledge of the plate beside it.

39. TOP wiring of the first layout
==================================

The first extraction of the drawn block put 95 fF of wiring on TOP, against
25 fF that the core's netlist estimates for all of TOP, and 41 fF of it was
to DUMP. TOP and DUMP ran on neighbouring tracks under the whole row of
small devices, from a pin at the left edge past the empty part of the row
to the sinks, with the pump head at the far end from them. The PMOS heads
now sit at the right end of their side, with the pump next to the gap
towards the sinks, the pins sit at the tracks' own ends, and a free track
lies between TOP and DUMP. The extraction then gave 65 fF on TOP and 15 fF
of it to DUMP.

40. Trim bench charges taken by Simpson's rule
==============================================

At the crossing corners the trim bench gave a charge step between its
code 7 and code 8 frames at VCM of 10.51 fC at tt_res_high_cap_low and
8.38 fC at sf_hot, where one unit delivers about 6.6 fC. At sf_hot, fs_cold
and tt_res_high_cap_low, and at ff_hot when run again, its offset at VCM lay
outside the offsets at VCM + 15.6 mV and VCM − 15.6 mV. The decks that
signoff wrote were run again outside signoff with i(vtop) written out and
each frame's charge also taken from differences of ``integ(i(vtop))``. The
bench's own charges were reproduced exactly at all nine crossing corners.

The meter vtop holds TOP against the capacitance of the cells, and after
every edge the trapezoidal rule leaves a point-to-point oscillation in its
current, up to ±60 µA between successive 0.1 ns steps at fs_hot (120.0 to
120.7 ns). ngspice's ``meas ... integ`` applies Simpson's 1/3 and 3/8
rules wherever successive steps are equal, as they are at the 0.1 ns
maximum step, and those weights do not cancel the oscillation. A
trapezoidal sum of the same points cancels it, as the simulator's own
charge does. Over the bench's window of 27 ns the two differ by +4.8 to
+5.5 fC per frame at fs_hot and by −2.5 to −3.0 fC at ss_hot, or 50 to
110 ps of offset. With the trapezoidal sum the charge step at VCM lies
between 6.40 and 6.90 fC at every corner, and the offset at VCM lies
between those at the other two levels.

The table below gives the bench's figures as printed and as recomputed with
the trapezoidal sum. The decks for tt, ss_cold and ff_hot are crossing decks
with the corner lines of their header changed, and the tt deck reproduces
the −10.2 ps of the datasheet's block table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Offset at VCM, as printed (ps)
     - Offset at VCM, trapezoidal (ps)
     - Spare steps, as printed
     - Spare steps, trapezoidal
   * - tt
     - −10.2
     - −12.9
     - 4.6
     - 3.4
   * - ss_cold
     - −31.4
     - −39.3
     - 0.0
     - −3.2
   * - ff_hot
     - 10.5
     - 2.3
     - −18.3
     - 9.5
   * - ss_hot
     - 5.7
     - −48.8
     - 9.1
     - −9.5
   * - ff_hot_low_vdd
     - −40.3
     - −13.9
     - −21.1
     - −4.3
   * - sf_cold
     - 27.6
     - 25.3
     - 6.6
     - 7.3
   * - sf_hot
     - −23.0
     - −48.5
     - −17.5
     - −9.2
   * - fs_cold
     - 20.5
     - 23.3
     - 5.5
     - 7.6
   * - fs_hot
     - −149.8
     - −50.1
     - −56.0
     - −11.1
   * - ff_hot_passive_high
     - −56.1
     - −23.0
     - −10.9
     - 3.1
   * - ss_cold_passive_low
     - −22.7
     - −51.6
     - 4.7
     - −6.5
   * - tt_res_high_cap_low
     - 12.4
     - −22.0
     - −10.0
     - −0.1

The trim figures of the datasheet's block table and of the trim_cover row
in the pending list were taken by the bench in the same way. The pump bench
is not affected, because it takes its charges from ``integ`` and
``linearize``. The fix is to take each frame's charge in the trim bench from
differences of ``integ(i(vtop))`` at the window's ends, as in the re-runs.
It is not applied here, because it moves the trim_cover figures at every
corner, which then need their mismatch run again.

The bench now reads ``integ(i(vtop))`` at each window's ends. With the
detector of note 34 and 58 mid-scale fingers (``signoff sim`` runs of
2026-12-21 13:35 to 13:43, no mismatch), it gave offsets at VCM of +2.7 ps
(tt), +3.7 ps (ff_hot) and −46.0 ps (ss_cold), and 10.6, 9.9 and −6.4 spare
steps.

41. PMOS cascodes out of saturation at 1.62 V and 85 C
======================================================

The pump leak reached −1.50% of C_T at ss_hot and −2.42% at ff_hot_low_vdd,
and the DAC leak −1.20% and −2.08%, against −0.55 to −0.60% and −0.23 to
−0.55% at the sign-off corners. The pump bench's deck at those four corners
(for ss_cold and ff_hot a crossing deck with the corner lines of its header
changed) was run outside signoff for operating points with UP on, and with
one DAC unit on, TOP at 0.85 V. The TOP-side cascodes are compared in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 12 24 12

   * - Corner
     - Pump branch cascode, Vds and Vdsat (V)
     - gm/gds
     - Unit branch cascode, Vds and Vdsat (V)
     - gm/gds
   * - ss_cold
     - 0.254, 0.170
     - 9.2
     - 0.208, 0.113
     - 13.2
   * - ff_hot
     - 0.522, 0.261
     - 17.3
     - 0.457, 0.166
     - 43.7
   * - ss_hot
     - 0.241, 0.259
     - 4.0
     - 0.169, 0.169
     - 4.1
   * - ff_hot_low_vdd
     - 0.206, 0.297
     - 2.1
     - 0.132, 0.191
     - 1.9

VCP is a diode drop below VDD and VCP2 a fixed resistor step below VCP, so
the branch cascode's source follows VDD down, while its saturation voltage
grows with temperature from 0.17 V at ss_cold to 0.26 to 0.30 V at 85 C.
At 1.62 V the pump's stack has 0.77 V between VDD and TOP at 0.85 V. At
ff_hot_low_vdd the long sources take 0.385 V of it, the source cascode
0.144 V (in triode, as at every corner, failure note 31) and the switch
0.034 V, which leaves 0.207 V for a cascode that needs 0.297 V. The stack's
gain falls, and with it the shielding of the steering node against TOP. The
NMOS cascodes stay saturated at both corners, with 9 to 28 mV to spare.

Proposed fix, not tried: set VCP2 from a replica of the TOP-side stack with
its drain at 0.9 V, so that the step below VCP follows the cascodes'
saturation voltage with temperature, and take back part of the long
sources' drain drop, which grows from 0.33 V at ss_cold to 0.39 V at
ff_hot_low_vdd, for example with the lower-overdrive pump source of failure
note 31. Either must leave the source cascode its room at ss_cold.

42. Pump sink replica out of saturation at ss_hot
=================================================

At ss_hot the pump sink carried 0.24% less than the pump source
(pump_slope_match, −0.238%), against at most 0.03% at every other crossing
corner. The replica of the pump source feeds the NMOS diode, so its drain
sits at the mirror's gate, 0.905 V at ss_hot, while the pump source drives
TOP at 0.80 V for this figure. In the operating point of failure note 41
the replica's branch cascode has a Vds of 0.199 V against a Vdsat of
0.270 V (gm/gds 2.3), and its source cascode is 0.071 V short of
saturation. At ss_cold, with the mirror's gate at 0.899 V, the branch
cascode keeps 0.036 V to spare. The replica then carries 49.10 µA and the
pump source 49.22 µA.

Proposed fix, not tried: give the replica the room that the pump source has
at TOP = 0.80 V. The headroom of failure note 41 does this too. Otherwise
the replica's drain can be brought down toward 0.8 V by lowering the
mirror's gate voltage with more or wider NMOS fingers at a lower current
density, at the cost of area.

43. Untrimmed offset beyond the trim range at crossing corners
==============================================================

With the trapezoidal sum of failure note 40, the trim bench's nominal
offset at trim code 16 leaves fewer than two spare steps at ss_hot (−9.5),
ff_hot_low_vdd (−4.3), sf_hot (−9.2), fs_hot (−11.1), ss_cold_passive_low
(−6.5) and tt_res_high_cap_low (−0.1), and at the sign-off corner ss_cold
(−3.2), before any mismatch. Two effects add. The offset at VCM spans
−51.6 ps (ss_cold_passive_low) to +25.3 ps (sf_cold) and moves by about
73 ps between −40 C and 85 C at sf and at fs, against the 29 ps that the
offset budget allows at ss_cold with mismatch. The steering leak then makes
the offset at VCM − 15.6 mV up to 42 ps more negative than at VCM + 15.6 mV
(ff_hot_low_vdd, failure note 41). Even centred, the trim's 97 ps would not
cover both.

In calibration routing both pump sides see the same drive windows (the
edges bench's calibration skew is 4.6 ps at fs_hot and at
tt_res_high_cap_low). Zero-volt meters at the TOP-side cascode drains, in a
diagnostic copy of the cell run outside signoff with a trapezoidal sum,
gave 20.7 fC from UP and 17.6 fC into DN per frame at fs_hot, against 19.6
and 18.2 fC at tt_res_high_cap_low. The pump's net charge of +3.1 fC
against +1.4 fC alone moves the offset by −35 ps, more than the −28 ps
between the two corners. The pump bench shows the same in its short pulses:
UP and DN pulses of 0.5 ns carry +1.51 and −0.16 fC beyond their currents
at fs_hot, against −0.47 and +0.88 fC at tt_res_high_cap_low.

Proposed fix, not tried: the spread must shrink before the trim can cover
these corners. The largest parts found are the pump's charge beyond its
current in short pulses, which is the open pump_width_bend row (failure
notes 22 and 27), and the leak at 1.62 V and 85 C, for which failure note
35 proposes the headroom.

44. Trim bench's first frame unsettled with cap low
===================================================

In the trim runs of ``make range`` (schematic, no mismatch), the pair at
trim code 16 with TOP at VCM gave a quantum of 11.75 fC at ff_hot and
10.51 fC with typical transistors, res high and cap low, against 5.9 to
6.9 fC for every other pair of those runs and of the tt and ss_cold runs.
The code 8 frame of that pair agrees within 0.1 fC with the charge that the
pairs at codes 0 and 31 imply, but the code 7 frame before it, the first
measured frame of the bench, is 5.3 fC low at ff_hot and 4.1 fC low at the
other corner. The pair's offset (+10.5 and +12.4 ps) then lies outside the
offsets of the same code with TOP 15.6 mV above and below VCM (−22.9 and
−48.6 ps, −10.3 and −37.9 ps), and the offset no longer moves steadily with
the trim code. Both corners have cap low. The cause has not been traced. A
bench with more frames before the first pair would show whether the bias
or the DUMP decoupling is still settling, and has not been run. The
signoff run's trim_cover figures at ff_hot use the same first pair.

The range run therefore takes the offset at code 16 from the pairs at codes
0 and 31 wherever the pair at code 16 departs from the other pairs' median
quantum by more than 20%. At ff_hot that gave −35.9 ps and code 29, and the
loop at zero input then gave a mean code of 7.468 (−4.3 ps). The pair at
code 16 would have called for code 12, about 45 ps away.

45. Full scale overloads at ss_cold with the trim bench's code
==============================================================

The range run at ss_cold held TRIM_IN at 27, the code that nulls the trim
bench's offset (−31.4 ps at code 16, step 2.94 ps). The loop at zero input
then gave a mean code of 7.917, so +55.7 ps was left. At +1.0 ns the range
check failed in the last two of the 12 frames at the early window end, and
the corrected mean code was 15.130 there and 15.135 at the late end, so the
top plate gained about 0.13 q per frame at both ends. Every other case at
ss_cold passed, both window ends raised no EDGE_FAULT with the controller's
1.66 ns path, and −1.0 ns gave 0.306 and 0.401.

Taken with the trim bench's step, the loop's own offset at code 16 is
about +23 ps at ss_cold, close to the +19 to +21 ps that the convert bench's
mean codes at code 16 give. The trim bench's offset at code 16 then lies
54 ps below the loop's at ss_cold, 11 ps at tt, 3 ps at ff_hot and 38 ps
with res high and cap low, so the two corners with res high differ most. A
copy of the range deck with CAL held high and 20 frames at zero input
(``signoff sim`` at tt and ss_cold, with TRIM_IN at 19 and 27) gave mean
codes of 7.490 and 7.958 over frames 5 to 18, against 7.575 and 7.917 in
normal routing. The difference therefore lies between the trim bench and
the loop, not between the detector's two routings, and the controller's own
search, which runs in the loop, would land well below code 27. The trim
bench holds TOP with a meter, while in the loop the array's trials move TOP
by tens of millivolts in slots 2 to 6, and the drain of note 28 follows TOP.
Whether that causes the difference has not been checked.

A second run at ss_cold held TRIM_IN at 6 (``make range-ss_cold
TRIM_IN=6``), where the loop's offset in calibration routing at code 27
and the trim bench's step put the loop's null. It gave 7.323 at zero input (−23.5 ps), so the loop's
offset moved by 3.77 ps per code between the two runs, against the trim
bench's 2.94 ps, and its null lies near code 12. Every case passed but
−1.0 ns at the early end, whose corrected mean code was −0.061 with OVERLOAD
low in every frame. That is within the 0.2 code to which these means are
settled (note 33). A third run with TRIM_IN at 12 ended on a SIGTERM from
outside the run after 3.78 of its 4.85 µs and was not repeated. Between −1.0 and +1.0 ns the loop spans 14.82 to 14.86 codes at
the early end and 14.73 to 14.75 at the late end at ss_cold, so the offset
after calibration must stay within about ±9 ps for both ends to fit the
DAC's 0 to 15. The span is 13.86 to 14.07 codes at ff_hot, so the loop's
full-scale gain runs from about 0.92 at ff_hot to 0.99 at ss_cold, against
0.965 to 0.985 in the architecture's gain budget. Two fixes are proposed,
and neither has been made. The trim bench must reproduce the loop's offset
at every corner before its code can stand in for the search, or the range
run must take its code from a loop run in calibration routing. The pump's
gain must spread less over the corners, so that ss_cold keeps range at
+1.0 ns with the calibrated residue while ff_hot meets the gain row.
46. Range run on the present circuit
====================================

``make range`` on the circuit with the ramp reset delay and the trapezoidal
trim bench (started 2026-12-21 13:43, schematic, no mismatch) failed eight
cases (datasheet, section Range). Two causes stand out. The loop's offset
at zero input is not the trim bench's: with the bench's codes it was
−2.0 ps at tt, −23.3 ps at ff_hot and +63.6 ps at ss_cold, where the bench
asked for more than code 31 gives. And the gain at tt grows by about 4%
between the early and the late window end (14.42 against 15.03 codes from
−1.0 to +1.0 ns), so the late end at −1.0 ns overloads even with the offset
trimmed. Neither has been traced yet. The range run on the circuit before
the ramp delay had failed only at ss_cold (note 45). The first runs at this
stop came with the trim bench's Simpson-rule codes and were stopped and
started again after note 40's fix.

47. Ramp source of the reset delay near triode
==============================================

An operating point of olite_bias and olite_pfd alone, outside signoff, idle
(both low), put the drains of the ramp's 40 source fingers at 46 mV
(ss_cold), 53 mV (tt) and 60 mV (ff_hot), with VBN at 0.678, 0.621 and
0.572 V. The LVT cascode's gate sits on VBN, so it takes almost all of
VBN as its own gate-source voltage, and the 4/4 sources run near triode,
below the 40 uA that their fingers would carry. The overlap figures of note
34 were measured with the circuit as it is, but the ramp's current then
depends on the cascode's threshold as well. A cascode gate above VBN (for
example from a diode stack fed by VBN's own current) is the fix, and the
edges and convert benches must be run again after it. Not done yet.


48. Detector skew mismatch filled the trim range
================================================

The edges bench with 8 mismatch samples (schematic) gave the skew between the
detector's two paths a sigma of 16.5 ps at tt and 35.2 ps at ss_cold, against
a budget of 7 ps at ss_cold. Conversion passed an and2b gate, a mux and a
dfrtp_1 flip-flop on each side, and calibration a shared and2 gate and the
muxes' other inputs. The kit's flip-flops keep small inner devices at every
drive strength (dfrtp_1 alone is 19.9 ps sigma at ss_cold), so no sizing of
that path could meet the budget.

The detector was rebuilt without flip-flops. Each side is set by two nand3_4
gates in parallel, armed by ARM and held off by a done latch once the pulses
have ended, so an input that stays high cannot set it again. The split
inverter, the NAND latch and the drivers were raised to inv_8, nand2_8,
buf_16 and inv_8. With 8 samples at ss_cold the sigma fell to 8.7 ps with
the first sizes, and a run that measured each stage's edges in every sample
showed the end of the pulses spreading most: done_b came from a nor2_1 that
drove the eight NAND inputs with a slow edge, which turned each NAND's
threshold mismatch into skew. A buf_16 on done_b brought the sigma to 4.8 ps
at ss_cold and 2.5 ps at tt (edges bench, 8 samples, ``signoff sim`` runs of
2026-12-21 19:20).

The first sample-by-sample rerun of the decks outside signoff gave other
skews than signoff's, because signoff sets ``ngbehavior=hsa``, which changes
how the kit's mismatch parameters are drawn. The diagnostic runs were
repeated with the same setting, and then agreed to the digit.

49. Calibration blind to the gates in front of its routing point
================================================================

Conversion and calibration reached the flip-flops through different gates,
so the difference of their skews (9.1 ps sigma at tt, 19.8 ps at ss_cold)
stayed after any trim search. Calibration is now routed at the detector's
inputs by three LVT transmission gates of equal size: START's switch is
always on, STOP's opens in calibration and the third joins START to STOP's
node.

In the first cut, START's switch had its gates tied to the rails and the
other two shared one inv_1 on each gate line. An input edge kicked the shared
gate lines by up to 0.2 V through the switches' channel charge, so the two
nodes rose 12 ps apart at ss_cold. Every switch gate now has its own inv_2,
START's from the rails, and the nodes rise 2.4 ps apart with a sigma of
0.2 ps. The conversion skew less the calibration skew is −0.27 ps mean and
0.29 ps sigma at ss_cold over 8 samples (3 sigma band −1.16 to +0.63 ps),
within the 2 ps row.

50. Edge check asked for STOP in calibration
============================================

The controller's edge check at e2 asked for START and STOP high in every
frame. With STOP's switch open in calibration, a STOP pin held low (as the
trim bench holds it) would raise EDGE_FAULT in every frame and restart the
search forever. The check now takes START alone while CAL is high, and the
controller's testbench holds STOP low through its whole calibration, which
the previous controller failed.

51. Edges bench step too coarse for the skew rows
=================================================

At 100 ps steps the edges bench scattered the skews by about 1 ps from run
to run of slightly different decks, as much as the 2 ps row on the skew
difference allows. At 10 ps steps the skews agree with 5 ps steps within
0.1 ps at ss_cold, so the bench now steps at 10 ps.

52. Reset ramp cascode on VCN
=============================

The ramp's LVT cascode (note 47) now takes its gate from VCN at the pump
sink cascode's density (38/1, eight fingers, for 40 µA), so the source
fingers' drains sit at 355, 388 and 405 mV at ss_cold, tt and ff_hot (edges
bench, ramp_drain_mv), where the 4/4 fingers are saturated. The full 40 µA
now flows. With the larger gates of note 48 it raised the edges bench's
supply current from 54.6 to 79.5 µA at tt, and the reset overlap is 1358, 775 and 683 ps at ss_cold, tt and ff_hot, within
the reset_overlap row of 500 to 1600 ps. At ss_cold the done latch and its
buffer add about 0.4 ns to the overlap, so UP still falls about 0.6 ns before
e2 after a STOP at the window's late end.

53. Quantizer offset search out of range under mismatch
=======================================================

With 2 mismatch samples at ss_cold the quantizer bench failed in both: the
floating top plate's trip point was −6.5 and −3.8 mV, outside the 6 mV ramp
of its offset search. The comparator's ramp now spans ±15 mV over 600 ns,
followed by a fine ramp of ±0.7 mV about the coarse point, and the floating
ramp starts about 15 mV below REFP. A trial counts as wrong only when its
input lies outside the bracket of the ramp's last 0 and first 1.

54. Reset ramp kicked the pump sink's cascode bias
==================================================

With the ramp's cascode gate on VCN (note 52), the untrimmed offset moved
to −19.5, −54.4 and −59.3 ps at tt, ss_cold and ff_hot on the trim bench
(no mismatch, ``signoff sim`` runs of 2026-12-21 19:38), against +2.7,
−46.0 and +3.7 ps before, and the convert bench at ss_cold missed the
function row with 0.83 LSB. The ramp's tail falls from about 0.64 V to
ground at every reset, so the cascode's channel charge changes while the
pulses overlap, and the edges bench showed VCN, the pump sink's cascode
bias, pulled down by 13.6 mV at ff_hot. The cascode's gate now takes VCN
through about 100 kΩ of high-resistance poly and holds 0.8 pF of MIM
capacitance of its own, which left a kick of 0.06 mV on VCN and the overlap
unchanged.

55. Trim bench against the loop in calibration routing
======================================================

``make calloop`` ran the whole loop with CAL held high at the core's pin,
STOP held low and the trim held at code 16, at the three corners without
mismatch (schematic, runs of 2026-12-21 19:50, about 1450 s of CPU each),
and took the mean code of 24 frames after 4 settling frames, corrected by the
top plate's residue. The trim bench at the same code and circuit (runs of
19:50) gave the offsets below, in ps of input.

=========  ============  ==========  ===========  ==================
Corner     Trim bench    Loop        Difference   Loop's TOP at rest
=========  ============  ==========  ===========  ==================
tt         −4.3          −9.3        −5.0         −1.0 mV
ss_cold    +58.2         +10.2       −48.0        −0.6 mV
ff_hot     −46.7         −38.1       +8.6         −0.1 mV
=========  ============  ==========  ===========  ==================

The difference is 1.7, 15.9 and 3.2 trim steps, so only tt agrees within
about one step. The loop's top plate rests within 1 mV of VCM, where the
bench measures, so the rest level does not explain it. Between the pulses
the loop's top plate rises by up to 52 mV during the SAR trials, which the
bench's fixed levels never do. The trim bench at ss_cold with its top plate
replaying the loop's own waveform of a code 7 and a code 8 frame gave
+80.0 ps, further from the loop, so the swing is not the cause either. The
loop's mean codes are settled to about 0.2 code (27 ps, failure note 33),
which covers tt and ff_hot but not ss_cold. The cause at ss_cold is not found
yet. A tight reference run of the calibration loop, and the bench driven
with the loop's controller timing (ARM 1.66 ns after the edge through
9.8 kΩ at ss_cold, against 0.4 ns through 50 Ω in the bench), are the next
steps.

56. Untrimmed offset moved with the detector's drivers
======================================================

The rebuilt detector moved the trim bench's untrimmed offset from −46.0 to
+58.2 ps at ss_cold and from +3.7 to −46.7 ps at ff_hot, and trim_cover
fell to −4.8 and −11.9 spare steps there. With the old drivers (buf_4 and
inv_4 in place of buf_16 and inv_8) and every other part of the new
detector, the offsets were +28.4 ps at ss_cold and −21.0 ps at ff_hot (trim
bench, runs of 2026-12-21 20:10), so the drivers' edge rate into the pump's
steering switches accounts for about 30 ps of the shift. The small drivers
cannot stay, because the detector's skew sigma rose to 10.1 ps at ss_cold
with them (edges bench, 8 samples). The pump's UP and DN turn-on and
turn-off charges must be balanced against the drive edges by design, which
belongs to the pump.

57. dac_unit bench over its CPU share on the extraction
=======================================================

Each extracted dac_unit sample took about 2.4 CPU-minutes, 16 operating
points of 2,928 MOSFETs each sent straight to gmin stepping by ``noopiter``.
Under signoff's ``ngbehavior=hsa`` a DC sweep also restarts every point from
gmin stepping, so it carries nothing from one point to the next. The bench
now solves one operating point with every pair in DUMP and then one
transient of 500 s steps with backward Euler, in which unit k alone is
steered into TOP for its own 1 ks period. Every timepoint is then the DC
solution that Newton reaches from the one before, the drives switch through
their kit inverters on exponential edges, which set no breakpoints, and the
bench prints the largest change over each period's last step as
unit_settle_ppm and withholds its figures at 1 ppm or more. unit_error_pct
agreed with the old bench to 1e-6 relative on 4 extracted samples at tt and
2 at each other corner. A sample now takes 19 to 26 s on the extraction and
about 2 s on the schematic, against a target of 10 s: loading the extracted
netlist alone takes 9 to 16 s, which a merged extraction would cut.

58. Controller drive added to the whole-loop decks
==================================================

The convert and range decks drove the core's control pins straight from
XSPICE bridges with 0 Ω. Every such line is a register output in
``olite_ctrl``, so each now passes the output resistance of a buf_1, the
stock flow's port buffer, measured on the kit cell at each corner as the
mean of its rising and falling switching resistance (6.14, 9.80 and
4.96 kΩ at tt, ss_cold and ff_hot), and a 15 fF route. At tt the convert
bench's gain moved from 0.982 to 0.995 with the resistor and route and to
0.976 with the resistor alone, on the old detector. The three runs part
during the first frame's pump pulse, while every control line is static,
which points to the deck's settling of about 0.2 code (note 33) rather than
to the drive. The tight reference run that would settle this has not been
run.

59. Trim bench's own tolerance
==============================

A revision of the trim bench, tried while this tree's figures were taken
and not yet part of it, showed that the committed bench's frame charges are
settled only to about 0.5 fC, about 10 ps of offset: it runs at ngspice's
default reltol of 1e-3, and at reltol=1e-4 every frame's charge stayed within
0.02 fC of a run at chgtol=1e-17. Integrating the saved meter current after
the run also disagreed with the simulator's own integration by up to
0.05 fC a frame, because the first step after each breakpoint is a backward
Euler step, which a capacitor on a current-controlled source follows exactly.
With both changes, fewer frames and code 31 measured last (its long finger
chains settle over four frames), the revision gave untrimmed offsets of
+2.6, +23.1 and −25.4 ps and 12.9, 7.3 and 4.1 spare steps at tt, ss_cold
and ff_hot without mismatch, within 0.8 ps and 0.13 step of runs of the
same frame plan at chgtol=1e-17, in about 2.3 to 2.6 CPU-minutes a run.
With the rebuilt detector the committed bench's offset at code 16 is off by
6.5, 36 and 20 ps at tt, ss_cold and ff_hot against those runs. Against
those figures the calibration loop of note 55 sits 12 to 13 ps below the
bench at all three corners. The revision is not committed, because it
changes the charge file that ``make range`` reads for its trim code and
breaks that reader's tests, and it still takes more than the 1 CPU-minute a
run that architecture section 5 gives the trim bench. It was committed later
with the range run's reader changed to its frame plan, and it still takes
about 2.5 CPU-minutes a run.

60. Device bypass moved the convert bench's mean codes
======================================================

The convert deck at ``bypass=1`` and a 1 ns maximum step gave mean codes of
1.637, 9.679 and 13.339 at tt (schematic, windows of two settling frames
from reset, runs of 2026-12-21 22:52), against 1.711, 9.755 and 13.394 from
the tight reference setting (no bypass, chgtol=1e-15, 0.25 ns step): all
three were 0.06 to 0.08 code low, beyond the 0.05 code that architecture
section 5 allows. With bypass off and the 1 ns step the codes came to
1.707, 9.766 and 13.402, within 0.011 code of the reference, while bypass
with chgtol=1e-15 still left 0.049 code. Device bypass skips the
re-evaluation of devices whose terminals moved less than a tolerance, and on
the integrating top plate those small moves are the signal. The convert deck
now runs without bypass, which costs about a quarter more CPU time.

61. Side-by-side windows lost the extraction
============================================

The convert bench was first split into three decks, one for each input
window from reset, run side by side by a command bench whose netlist came
from signoff with the core's wiring listed as a cell. A listed parent
hides its children's layouts, so the decks simulated the schematic of
olite_pump_dac with its old wire loads and no extraction, which showed
only in the netlist's capacitor count. The bench is a plain deck again, with
three windows of two settling frames each in one run, in which signoff
supplies every leaf cell and its extraction.

62. Transistor retiming latches gained nothing without bypass
=============================================================

The kit gates of olite_retime (596 MOSFETs) were written out as transistors
(558), and the retime rows stayed met at the three corners. With device
bypass on, the short whole-loop window ran about a fifth faster, because
kit gates were almost never bypassed, but with bypass off (failure note 60)
every device costs about the same per time point, and the whole loop ran at
the same 261 s of one core per simulated µs. Only a smaller device count
helps there, and the detector's kit gates held 481 of the loop's 1,461
MOSFETs.

63. Junction areas on the detector's gates widened its skew
===========================================================

The detector's kit gates were written out as transistors with the fingers
of each kit transistor merged into one device of m = mult = N, which cut
olite_pfd from 481 to 109 MOSFETs and a 300 ns whole-loop window from 87 to
59 s of CPU. Without junction areas the copies matched the kit cells to
0.0002 ps at every corner. The kit's SPICE gives its cells no junction
areas, so the committed detector had been simulated without them. With
0.29 µm of unshared diffusion on each side of every finger, every edge
slowed and the detector's skew sigma at ss_cold rose from 6.87 to 8.26 ps
over 24 samples, every sample's skew 1.20 times larger. The kit's layout
shares the diffusion between neighbouring fingers, which halves those
areas, and with that estimate the sigma is 7.41 ps, against 7.05 ps for the
kit cells and the limit of 7 ps (edges bench, 24 samples at ss_cold,
schematic of the detector, bias extracted). A buffer for done_b of twice
the size gave 7.40 ps, so the edge at the NANDs' B pins is not what sets
the skew.

64. The extraction of the unit heads lowered the loop's gain
============================================================

With olite_pump_dac and olite_bias simulated from their extractions, the
convert bench at tt gave mean codes of 1.555, 9.252 and 12.736 and a gain
of 0.932, against 1.707, 9.703 and 13.334 and 0.969 on the schematics with
the old wire loads (runs of 2026-12-22 00:27 and 00:09, the detector of kit
cells), so gain_error rose to 6.8% and the code error to 0.76 LSB. The top
plate's step over the DAC slot, sampled 1 ns after e1, fell from 4.15 to
3.47 mV a code. In the first transient of the pump bench the idle current
into TOP rose from 4.5 to 16 nA, the first frame at code 15 after idle
carried 44.9 fC against 48.1 fC, and the second 50.7 fC against 49.8 fC, so
each unit's charge depends on its own history. Removing the capacitors on
the 30 nodes between the steering switches and the branch cascodes brought
the idle current back to 4.3 nA, and removing every capacitor on the unit
heads' nodes brought the frame charges back to the schematic's; the
capacitors on the long sources' drains and on the bias lines changed
nothing. These nodes carry about 3 fF of wiring each in the extraction,
because every source and drain of the head row reaches its own m2 track,
against a fraction of a fF of junction in the schematic, and the drift of
the switched-off branch cascode's source (failure note 22) then costs that
much more charge at every turn-on. The heads were redrawn (note 65).

65. Unit heads redrawn with their branch nodes in shared diffusion
=================================================================

Each DAC unit's switches and branch cascodes are now one diffusion in
series: TOP, the branch cascode, a bare node, the switch, one steer contact
shared by both switches, the other switch, a bare node, the other branch
cascode and DUMP. The bare nodes carry no contact, so the extraction gives
top_side and dump_side 0.07 fF of wiring (from about 3 fF) and steer 2.0 fF.
The source drains gained 3 to 9 fF, because the narrower row lengthened the
m4 jogs from their trunks, and the coupling between each unit's DEN and DENB
rose from 0.70 to 1.52 fF. At tt the pump bench's unit charge went from 7.28
to 6.70 fC (6.85 fC on the schematic), and the convert bench's gain from
0.932 to 0.967, with mean codes of 1.667, 9.652 and 13.268 (runs of
2026-12-22 at tt, no mismatch). The bare node is smaller than the junction
the schematic assumes, so less charge drifts from the switched-off branch
than on the schematic. The pump and replica heads keep their separate
diffusions, because their two parallel fingers would need a wire between
their bare nodes again.

66. The controller's clocking took the supply past 1 mW
======================================================

The power row counts the analog core's VDD alone (461.5 µW at tt), and no
bench counted the controller, which ran as RTL in d_cosim. The controller
bench, with olite_ctrl synthesized to kit cells with a clock tree and port
buffers on transistors, gave 664.9 µW in conversion and 673.4 µW in the
search, so the supply came to 1134.9 µW against 1000 µW (runs of 2026-12-22
at tt). Every one of the 77 flip-flops was clocked at 160 MHz, although
most change once or twice a frame. A dfrtp_1 clocked with its D held took
17 fJ a cycle in a one-off run of that cell alone, and its clock pin and
2 fF of wire about 12 fJ more, and both edges of the clock draw current.

Four clock gates now clock the 16 DAC selects in slots 1 and 7, the code
and VALID in slots 6 and 7, the 15 frame-status registers in slots 0, 2
and 7 and on CAL_REQ, and the 26 search registers only while a search or
a restart can write them. The slot counter, the SAR trials, the bottom
plates, ARM and FRAME stay on the free clock. The controller then took
429.3 µW in conversion and 448.3 µW in the search, and the supply 909.8 µW.
The gated and ungated RTL gave equal outputs in every cycle over 400,000
cycles of random inputs, CAL_REQ and TRIM_LOAD, at four seeds in Icarus and
two in Verilator, and the convert bench at tt wrote the same record to the
byte with either.

Most of what remains is logic. A zero-delay gate-level run counted about
600 logic toggles a frame, because every group's next-state logic follows
the slot counter whether or not its clock runs. Holding the search adder's
input at zero outside slot 6 of a search cut those toggles by 4% and was
left out.

67. ARM reached the detector late at ss_cold and the range run passed it
========================================================================

The range run of 2026-12-22 01:35 read 13.443 and 1.454 at +1.0 and −1.0 ns
at the early end of the window at ss_cold, a span of 11.99 codes against
14.63 at tt, and still passed, because its condition only asks that a mean
code lies within 0 to 15. The deck's 1.66 ns output path, followed by
buf_1's output resistance and the route, brings ARM to the core's pin
2.03 ns after e1, where the earlier edge begins at e1 + 2.0 ns, so the
detector is armed only after the first edge has begun.

The ARM timing bench moves ARM alone, with every other output 1.0 ns after
its CLK edge, and measures the gain at ±0.8 ns with the earlier edge at
e1 + 2.0 ns (``make arm``, ss_cold, TRIM_IN 9, runs of 2026-12-22). The gain
error stayed within 4% for ARM at 1.52 to 1.77 ns, was 8.74% at 1.87 ns and
18.8% at 2.03 ns, and at 2.67 ns the codes stopped following the input. The
datasheet now bounds ARM's arrival at 1.77 ns after e1 at ss_cold, as a
constraint for the controller's flow, and the range section gives the
early end as failed. With ARM at 1.36 ns the gain error rose again to
4.05%, so the early end at ss_cold also depends on how long ARM leads the
edge, and that cause has not been found.

68. The controller's kit cells had no junction areas or internal wiring
=======================================================================

The controller bench ran the kit's plain cell netlists, whose transistors
carry no source or drain areas and whose cells have no internal wiring, and
gave 429.3 µW in conversion and 448.3 µW in the search. With every kit cell
extracted from the kit's own Magic view (synth/kit_cells.py, every
capacitor kept), the reset net of 78 pins on one buf_1 rose so slowly that
the flip-flops left reset one clock apart, and the frames fell a clock late
against the bench's stimulus. The flow's repair of max_capacitance would
split such a net (buf_1 is rated for 130 fF), so synth/gates_spice.py now
splits every data net of more than 12 pins into buf_2 leaves. The bench
then gave 664.4 µW in conversion and 703.3 µW in the search (run of
2026-12-23 01:33 at tt), and the supply 1164.8 µW against 1000 µW.

The controller's power was then traced per cell with OpenSTA, from the
tt_025C_1v80 Liberty and a zero-delay Icarus run of the synthesized
netlist over 20 frames of each mode, without the clock tree, port buffers
and loads. Of its 347 µW in conversion, the 15 flip-flops on the free clock
took 134 µW, about 8.9 µW each, the 62 gated ones 80 µW, the four clock
gates 34 µW and the logic 99 µW. Each change below was tried on that
estimate, and kept where it lowered the larger mode.

* The SAR register repeated the bottom-plate register in the slots where it
  is read, so it went (4 free flip-flops).
* A 4-bit Johnson count replaced the 3-bit slot counter, so every slot is a
  2-input decode and one bit changes in each clock. FRAME became such a
  decode.
* The 15 DAC-select flip-flops became the code's thermometer gated by
  SINK_EN, which is glitch-free because CODE changes only in slot 6 while
  SINK_EN is low.
* The frame status is clocked in slots 2 and 7 only when a check writes it,
  the search's step count and sum got a clock gate apart from the trim's,
  and the sum's adder sees the code in slot 5 alone.

The estimate fell to 229 µW in conversion and 272 µW in the search. The
new RTL and the old gave equal outputs in every cycle over 400,000 cycles
of random inputs at four seeds in Icarus. On the controller bench the
controller took 489.2 µW in conversion and 481.4 µW in the search (run of
2026-12-23 01:22), and the supply 950.7 µW. With the new RTL in the whole
loop, the convert bench at tt moved one mean code by 0.0001 and the gain
from 0.966726 to 0.966729 (CI run of 2026-12-23 01:50), a change whose
cause was not traced.
