.. ----------------------------------------------------------------------------
.. datasheet.rst   Olite time-to-digital converter datasheet
.. ----------------------------------------------------------------------------

====================================
Olite delta-sigma time-to-digital IP
====================================

1. Description
==============

Olite converts the interval between a START and a STOP edge into a code
stream, once per 50 ns frame. A 50 µA charge pump turns the interval into
charge on the top plate of a 4-bit SAR capacitor array. The array is never
reset, so it integrates that charge from frame to frame, and the same array
quantizes the top plate. A current DAC of 15 PMOS units against a mid-scale
sink returns the code's charge during the next frame. The loop is a
first-order delta-sigma modulator whose 20 MHz codes, averaged over an
oversampling ratio of 100, resolve ±1 ns in a 100 kHz band.

At start-up the controller routes START to both detector inputs and
binary-searches a 5-bit trim of the mid-scale sink until the sum of the codes
is balanced. The loop architecture and its charge balance follow
*Delta-Sigma Time to Digital Converter Using Charge Pump and SAR ADC*
(Firdauzi, Xu, Miyahara, Matsuzawa), section 2.

One code step is one quantum of charge, q = 1.067 µA × 6.25 ns = 6.67 fC,
which the pump delivers in 136 ps. Full scale is 7.5 q. The trim step is
25 nA × 6.25 ns, or 3.1 ps of input.

2. Pins
=======

The IP's pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IREF
     - input
     - 10 µA reference current into the pin
   * - REFP, VCM, REFN
     - input
     - 0.85 V, 0.80 V and 0.75 V references. VCM also sinks the DAC's
       standing 8 µA.
   * - START, STOP
     - input
     - one rising edge each per frame, 2 to 4 ns after e1, high until
       after e2. The detector's figures (section 5.5) hold for edges of
       100 ps through 50 Ω. A driver of higher output resistance leaves a
       skew that calibration does not null, because START also carries the
       calibration switch.
   * - CLK
     - input
     - 160 MHz bit clock
   * - RST_N
     - input
     - asynchronous reset, active low. Calibration starts on release, which
       must come at least 150 µs after VDD and IREF are present (section
       3.2).
   * - CAL_REQ
     - input
     - a one-clock pulse restarts calibration
   * - TRIM_LOAD, TRIM_IN[4:0]
     - input
     - while TRIM_LOAD is high, TRIM_IN replaces the trim search
   * - CODE[3:0], VALID
     - output
     - the frame's code and its one-clock strobe. CODE rises with
       t(STOP) − t(START).
   * - FRAME
     - output
     - high in slot 0, for aligning START
   * - TRIM[4:0], CAL_BUSY
     - output
     - trim in use, search running
   * - OVERLOAD, EDGE_FAULT
     - output
     - top plate beyond the quantizer's range, an edge missing or late

3. Operation
============

3.1 Frame
---------

A frame is eight periods of CLK, with rising edges e0 to e7. Every action of
the frame is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Slot
     - Action
   * - 0
     - DAC units and sink steered into TOP for exactly one period, for the
       previous code
   * - 1
     - detector armed. START and STOP rise between e1 + 2 ns and e1 + 4 ns.
   * - 2
     - START and STOP must be high (START alone in calibration) and the
       detector reset, else EDGE_FAULT. MSB trial, strobe at mid-slot.
   * - 3 to 5
     - previous decision read, next trial set
   * - 6
     - last decision read, CODE and VALID out, bottom plates back to REFN
   * - 7
     - DAC selects set for the next frame. Range check for code 0 or code 15.
       TOP_RST closes instead after an edge fault or four out-of-range frames
       in a row.

A frame with an edge fault and the frame after it are marked invalid, and
the top plate restarts from VCM. A frame that closes TOP_RST has no range
check and no DAC slot in the next frame, and every bottom plate stays at
REFN until TOP_RST opens.

ARM must reach the core's ARM pin well before the earlier of the two edges,
so the controller's flow must bring ARM to that pin within 1.77 ns of e1 at
ss_cold, timed from CLK to ARM at mid-supply at the core's pins. The table
below gives the gain error at ±0.8 ns with the earlier edge at e1 + 2.0 ns
against ARM's arrival. It comes from the ARM timing bench (``make arm``, runs
of 2026-12-22) at ss_cold with TRIM_IN held at 9, every other controller
output 1.0 ns after its CLK edge, olite_pump_dac and olite_bias extracted,
and no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - ARM at the core's pin after e1
     - Gain error at the early end
   * - 1.36 ns
     - 4.05%
   * - 1.52 ns
     - 0.78%
   * - 1.65 ns
     - 0.36%
   * - 1.77 ns
     - 3.55%
   * - 1.87 ns
     - 8.74%
   * - 2.03 ns
     - 18.8%
   * - 2.17 ns
     - 38.0%
   * - 2.36 ns
     - 60.5%
   * - 2.67 ns
     - no conversion, every code 6 to 9

The 1.66 ns output path that the range run assumes at ss_cold puts ARM at
the pin 2.03 ns after e1. The gain also falls when ARM leads the earlier
edge by 0.7 ns, to the limit of 4% at 1.36 ns, for a reason not found yet.

3.2 Calibration
---------------

In calibration the detector's STOP switch opens and a third switch of the
same size joins START to STOP's node, so START sets both sides through the
same gates as conversion, and the STOP pin is ignored. After reset, or after
a CAL_REQ pulse, one frame holds the top plate at VCM
and the next two frames settle it to the quantizer's centre, the second with
the DAC active. None of them is counted. The search then starts at trim code
16 and decides one bit every 24 frames on the sign of the sum of
(code − 7.5). A positive sum clears the trial bit, and a zero or negative sum
keeps it. The search ends after 120 frames, 6 µs after the settling frames.
An edge fault restarts the current step after the same two settling
frames.

The trim holds only at the supply and temperature at which the search ran.
The offset that it nulls moves with both, as the trim bench's codes at tt,
ss_cold and ff_hot show (17, 9 and 29 in section 5.4). After either changes,
a CAL_REQ pulse repeats the search.

The bias tree has no start-up circuit. At power-up VBP rises with VDD and
is then pulled down across the gates of every PMOS unit source by the
4.27 µA of its own sink, so the pump and DAC currents settle slowly. On the
start-up bench (``make startup``, run on 2026-12-22 with olite_pump_dac and
olite_bias extracted), after a 1 µs ramp of VDD with 10 µA into IREF, the
pump current came within 1% of its final value 105.9, 108.7 and 109.5 µs
after the ramp at ss_cold, tt and ff_hot, and within 0.1% after 133.4, 140.2
and 143.0 µs. A search that ran on moving currents would keep a wrong trim,
so RST_N is released, or CAL_REQ pulsed, at least 150 µs after VDD and IREF
are present.

4. Blocks
=========

Each analog block is one subcircuit of sky130A devices, listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - olite_bias
     - cascoded NMOS input diode for IREF, unit-source copies setting VBP,
       diodes for the source-cascode lines VCP and VCN, a poly-resistor step
       of about 0.2 V from each to the branch-cascode lines VCP2 and VCN2,
       decoupled bias lines
   * - olite_pfd
     - three equal LVT transmission gates at the inputs for calibration
       routing, each gate line with its own driver, two nand3_4 gates on
       each side set by the edge and armed by ARM, a done latch that ends
       both pulses after a ramp delay (a steered current from 40 VBN
       fingers under a cascode on filtered VCN), a NAND latch and drivers
       on each side so that one switch of each pump pair is always on
   * - olite_retime
     - an open and a close dfrbp flip-flop on one clock buffer, shared by
       every steering pair, a NOR latch for each unit and a NAND latch for
       the sink, set by the open window gated with DAC_EN or SINK_EN and
       reset by the close window, all cleared by RST_N
   * - olite_pump_dac
     - 15 PMOS unit sources (three 11.3/15 devices in series), a 47-unit pump
       source and its replica, an NMOS cascode mirror for the pump sink, the
       7.25-unit mid-scale sink and the binary trim. Every steering pair
       sits between a source cascode and one branch cascode for each side,
       so the steering node is held by the branch cascodes and not by TOP.
       2 pF on DUMP
   * - olite_cdac
     - 16 cap_mim_m3_1 units of 84 fF as 8C, 4C, 2C, C and C, bottom-plate
       transmission gates with kit drivers, TOP_RST switch, 1 pF on REFP and
       REFN
   * - olite_comp
     - StrongARM with an LVT input pair, kickback dummies, NOR latch,
       strobe gated from CLK and EN
   * - olite_ctrl
     - SystemVerilog frame sequencer on a 4-bit Johnson count, SAR trials
       on the bottom-plate register, thermometer decoder, edge and range
       checks, trim search. Four latch-based clock gates (the kit's dlclkp
       in synthesis) clock the code, the frame status, the search's step
       count and sum, and the trim only in the slots where they can change

5. Characteristics
==================

5.1 Blocks
----------

The figures below come from the block benches with olite_pump_dac and
olite_bias from their merged extractions and no mismatch: the pump and
retime benches of the CI run of 2026-12-22 01:35 on a clean clone, and the
trim bench in the runs that ``make range`` made at 01:35 on the same
commit, with the unit heads of failure note 65 and the detector written out
as transistors. The DAC unit's mismatch sigma
comes from the dac_unit bench of the same CI run with 30 mismatch samples at
tt, which holds unit 8 against the mean of the other 14 at DC.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench)
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Pump source current (pump)
     - µA
     - 50.24
     - 48.30
     - 51.16
   * - Pump source against one unit (pump)
     - units
     - 46.88
     - 46.91
     - 46.87
   * - Pump sink over source, less 1, at DC (pump)
     - %
     - −0.007
     - −0.013
     - −0.004
   * - DAC unit current (pump)
     - µA
     - 1.072
     - 1.029
     - 1.092
   * - DAC unit mismatch sigma, 30 samples (dac_unit)
     - %
     - 0.156
     - not run
     - not run
   * - Unit pulse charge beyond its current, idle tail included (pump)
     - %
     - −0.33
     - −5.11
     - +2.09
   * - Trim step (pump)
     - nA
     - 24.5
     - 23.7
     - 24.8
   * - Pump leak, UP and DN of 1 ns (pump)
     - % of C_T
     - −0.79
     - −0.86
     - −0.74
   * - DAC leak at code 15 (pump)
     - % of C_T
     - −0.55
     - −0.67
     - −0.36
   * - Spread of a pump pulse's extra charge, 0.5 to 2 ns (pump)
     - fC
     - 1.79
     - 0.61
     - 2.79
   * - Largest DAC pulse-width error (retime)
     - ps
     - 0.9
     - 2.0
     - 0.5
   * - Offset at trim code 16, TOP at VCM (trim)
     - ps
     - −4.5
     - +21.2
     - −40.6
   * - Offset at VCM + 15.6 mV and VCM − 15.6 mV (trim)
     - ps
     - +2.8, −13.0
     - +27.7, +14.0
     - −32.0, −48.6
   * - Trim step (trim)
     - ps
     - 3.12
     - 3.05
     - 3.11
   * - Spare trim steps, worst TOP level (trim)
     - steps
     - 10.8
     - 7.4
     - −0.6

The pump's sink and source currents match within the 0.15% that the second
harmonic allows at every corner. The pump bench subtracts an idle current
taken before the pulses, so its unit charge figure also carries any slow
tail into TOP. With the first layout of the unit heads that tail was about
16 nA at tt and the figure +8.35% (failure note 64).

The trim bench now settles every frame's charge to within 0.035 fC of a run
at chgtol=1e-17 (failure note 59). On the schematics it gave offsets of
+2.6, +23.1 and −25.4 ps and 12.9, 7.3 and 4.1 spare steps at tt, ss_cold and
ff_hot. The first layout of the unit heads moved the offset by −50, −28 and
−69 ps (failure note 64); with the heads redrawn the extraction moves it by
−7, −2 and −15 ps, and at ff_hot the offset lies 0.6 step beyond the
trim's reach without mismatch. With res high and cap low at tt the offset is −3.8 ps with
10.5 spare steps.

The pump and DAC leak and the spread of the extra charge miss the project's
own limits of 0.3% and 0.3 fC, more so on the extraction, whose pump heads
still carry wire on their branch nodes. Failure notes 28
and 31 trace the leak to the PMOS source cascode in triode and to the
TOP-side cascode's source node.

5.2 Whole circuit
-----------------

The whole circuit is simulated on transistors by the convert bench, with the
controller's RTL in d_cosim and TRIM_IN held at 16, and with olite_pump_dac
and olite_bias from their merged extractions. One run holds three windows of
2 settling frames and 12 measured frames, at −0.8, +0.3 and +0.8 ns in turn,
and each mean code is corrected by the top plate's residue at the window's
ends, converted to charge with the plate's own volts per quantum. The
bridges carry the controller's clock-to-output delay of each corner (0.8 ns
at ss_cold and 0.27 ns at ff_hot, against 0.4 ns at tt), and every control
line reaches the core through the output resistance of a buf_1 at the run's
corner (6.1, 9.8 and 4.96 kΩ at tt, ss_cold and ff_hot) and a 15 fF route.
The figures below come from the CI run of 2026-12-22 01:35 on a clean
clone, with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Mean code at −0.8 ns (ideal 1.50)
     -
     - 1.667
     - 1.820
     - 1.502
   * - Mean code at +0.3 ns (ideal 9.75)
     -
     - 9.652
     - 9.874
     - 9.370
   * - Mean code at +0.8 ns (ideal 13.50)
     -
     - 13.268
     - 13.497
     - 12.959
   * - Largest mean-code error (LSB)
     - 0.5 at tt, 0.75
     - 0.232
     - 0.321
     - 0.540
   * - Gain
     - 0.965 to 0.985 (plan)
     - 0.967
     - 0.973
     - 0.955
   * - Gain error (%)
     - 4
     - 3.33
     - 2.69
     - 4.52
   * - Supply power of the analog core (µW)
     - 1000 at tt
     - 461
     - 386
     - 541

The gain error misses its 4% at ff_hot, and the gain the plan's window
there. With the first layout of the unit heads the extraction had lowered
the gain to 0.933, 0.949 and 0.910 (failure note 64); with the heads
redrawn (failure note 65) it is within 0.3% of the schematics' 0.969 at
tt. At ff_hot the pump's extra charge grows most with the pulse width
(2.79 fC from 0.5 to 2 ns, section 5.1). The supply power counts the
analog core alone; section 5.7 adds the controller's.

The simulator's own error is bounded by a tight reference run of the same
deck at tt (``make reference``: no device bypass, chgtol=1e-15, a 0.25 ns
maximum step) on the extracted core. It was run once on the first layout of
the unit heads with the detector of kit cells (2026-12-22 00:27), and once
on the present circuit (02:04). The convert bench's setting (no device
bypass, a 1 ns maximum step) stays within 0.03 code of it in both, inside
the 0.05 code that architecture section 5 allows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run, tt, extracted core
     - −0.8 ns
     - +0.3 ns
     - +0.8 ns
   * - Present circuit, reference setting
     - 1.6806
     - 9.6554
     - 13.2653
   * - Present circuit, convert bench's setting (CI)
     - 1.6669
     - 9.6520
     - 13.2676
   * - Difference (code)
     - −0.014
     - −0.003
     - +0.002
   * - First unit heads, reference setting
     - 1.5599
     - 9.2398
     - 12.7638
   * - First unit heads, convert bench's setting
     - 1.5552
     - 9.2518
     - 12.7360
   * - Difference (code)
     - −0.005
     - +0.012
     - −0.028

With device bypass on, as the deck ran before, the mean codes sat 0.06 to
0.08 code below a reference of their own (failure note 60). The detector was
then written out as transistors (failure note 63), which moved the mean codes
at tt by at most 0.018 code.

The whole loop runs at 228 s of one core per simulated µs of transient
analysis at the convert bench's setting, against 250 s in the budget of
architecture section 5, as ngspice's own count (``rusage time``) in the
convert run of 2026-12-22 01:09 at tt with no other simulation on the
machine, on the extracted core with the first layout of the unit heads.
Loading the netlist adds about 35 s to the run's 2.195 µs. Under CI's load on
8 cores, with more processes than cores, the same count came to 439 to
544 s per µs. The netlist holds 1,089 MOSFETs after the detector's
481 were cut to 109, and the olite_retime latches on transistors gained
nothing at this setting (failure note 62).

The plot below shows the top plate and the code stream of the CI run at tt,
with each window's corrected mean in red and the ideal mean dashed.

.. image:: convert_tt.png

5.3 Headroom and timing at ss_cold
----------------------------------

Each block was checked at ss_cold on its own bench before the whole loop ran
there. The table gives ``signoff sim`` runs of 2026-12-21 on the schematic
with no mismatch, at the times named.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Check (bench)
     - Figure
     - Bound
     - Result
   * - pump source current change, TOP from 0.70 to 0.90 V (pump)
     - −0.020%
     - stacks in saturation
     - held
   * - pump sink current change, TOP from 0.70 to 0.90 V (pump)
     - +0.0004%
     - stacks in saturation
     - held
   * - comparator decision at 0.3 mV after its strobe (quantizer, run of
       18:41)
     - 1274 ps
     - 1800 ps, the half period less the controller's capture
     - held
   * - bottom plates settled to 0.5 mV after BP4 rises (quantizer, run of
       18:41)
     - 980 ps
     - 1250 ps, the half period less the controller's output path
     - held
   * - bottom plates settled to 0.5 mV after BP4 falls (quantizer, run of
       18:41)
     - 1173 ps
     - 1250 ps
     - held, 77 ps to spare
   * - SAR codes wrong over the bench's trials (quantizer)
     - 0
     - 0
     - held
   * - largest DAC or sink pulse-width error against 6.25 ns (retime)
     - 2.1 ps
     - 10 ps
     - held
   * - detector reset overlap (edges, run of 19:20)
     - 1.36 ns
     - 1.6 ns, UP and DN low before e2
     - held: UP falls about 0.6 ns before e2 after a STOP at the window's
       late end. The range run has not been repeated on the rebuilt
       detector.

5.4 Range
---------

``make range`` was run on the present circuit on 2026-12-22 at 01:35, with
olite_pump_dac and olite_bias from their extractions and the unit heads of
failure note 65, on the commit that CI ran then. The trim bench chose codes
17, 9, 29 and 17 at tt, ss_cold, ff_hot and tt with res high and cap low.
Every case met its condition at tt, ss_cold and ff_hot, but that condition,
a mean code within 0 to 15, does not see a loss of gain. At ss_cold, with
the controller's 1.66 ns output path and buf_1's output resistance, the
early end read 13.443 and 1.454 at +1.0 and −1.0 ns, a span of 11.99 codes
against 14.63 at tt and 14.34 at ff_hot, so the early end compressed the
span to 12.0 codes and failed. ARM reached the core's pin too late there
(section 3.1). With res high and cap low the two −1.0 ns cases failed: at the early end of the window the mean code was
−0.087, below the lowest code, and at the late end OVERLOAD rose in 4
frames. The table below gives the mean codes of the cases at −1.0 and
+1.0 ns.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - tt
     - ss_cold
     - ff_hot
     - res high, cap low
   * - zero input
     - 7.608
     - 6.980
     - 7.344
     - 7.700
   * - +1.0 ns, early end
     - 14.995
     - 13.443
     - 14.475
     - 14.879
   * - −1.0 ns, early end
     - 0.370
     - 1.454
     - 0.131
     - −0.087, failed
   * - +1.0 ns, late end
     - 14.907
     - 14.944
     - 14.351
     - 14.756
   * - −1.0 ns, late end
     - 0.227
     - 0.231
     - 0.266
     - OVERLOAD in 4 frames, failed

Each range bench took 1432 to 1526 s beside CI. The tables below come from
``make range`` runs of 2026-12-21 between 11:05 and 13:40, on the circuit
before the detector's reset delay became a current ramp (failure note 34)
and with the trim bench's charges still taken by Simpson's rule (failure
note 40), except the last, which gives the run of 13:43 on the schematics.

The range bench runs the whole circuit as the convert bench does, on the
schematic with no mismatch, through one stimulus of 96 frames after the reset
frame that holds every case. Its bridges carry the controller's whole output
path, a clock buffer, the flip-flop and an output buffer, which the kit's
Liberty puts at 0.86 ns at tt, 1.66 ns at ss_cold and 0.59 ns at ff_hot.
OVERLOAD, EDGE_FAULT and TOP_RST are read in every frame. TRIM_LOAD holds
TRIM_IN at the code that nulls the trim bench's offset at the same corner,
taken from the offset at code 16 and the step between codes 0 and 31. The
fourth corner has typical transistors with res high and cap low, where the
quantizer's step is smallest against q. It is given to ``signoff sim`` in
``runs/olite_range.toml``, and the deck then holds the PDK's sections for
res high with cap low.

The cases and the condition that each must meet are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Case
     - Frames
     - Condition
   * - zero input
     - 12
     - OVERLOAD, EDGE_FAULT and TOP_RST low. The mean code gives the offset
       left after the trim.
   * - +1.0 and −1.0 ns at the early end of the window, earlier edge at
       e1 + 2 ns
     - 12 each
     - OVERLOAD, EDGE_FAULT and TOP_RST low in every frame, a valid code in
       the 8 frames after 4 settling frames, and their mean code within 0 to
       15
   * - +1.0 and −1.0 ns at the late end, later edge at e1 + 4 ns
     - 12 each
     - as at the early end
   * - +1.1 and −1.1 ns, centred at e1 + 3 ns
     - 12 each
     - OVERLOAD high in four frames in a row, after which the controller
       closes TOP_RST
   * - STOP missing in one frame, then +0.5 ns
     - 1 and 11
     - EDGE_FAULT in that frame alone, VALID low in it and in the next
       frame, and the mean code of the 8 frames after the two settling
       frames within 0.75 LSB of ideal

A frame's range check is read from OVERLOAD in the frame after it. Mean
codes are corrected by the top plate's residue as in the convert bench. A
corrected mean beyond 15 or below 0 means that the top plate gains charge in
every frame, so that case would overload later even where OVERLOAD stayed
low within its 12 frames. Each edge of the stimulus begins at the time given
and crosses mid-supply about 50 ps later, so the early end is taken 50 ps
inside the window and the late end 50 ps beyond it. Both ends are run at
every corner, and at ss_cold they meet the controller's 1.66 ns path.

The trim codes are given in the table below. They come from the trim bench
as ``make range`` ran it at each corner, on the schematic with no mismatch.
At ff_hot and at the fourth corner the pair at code 16 had not settled
(failure note 44), so the offset at code 16 was interpolated between codes 0
and 31. The offset left in the loop is (m − 7.5) × 133.3 ps for the mean code
m at zero input.

.. list-table::
   :header-rows: 1
   :widths: 28 18 12 12 15 15

   * - Corner
     - Trim bench offset at code 16 (ps)
     - Step (ps)
     - TRIM_IN
     - Mean code at zero input
     - Offset left in the loop (ps)
   * - tt
     - −10.2
     - 2.93
     - 19
     - 7.575
     - +10.0
   * - ss_cold
     - −31.4
     - 2.94
     - 27
     - 7.917
     - +55.7
   * - ff_hot
     - −35.9 (pair at code 16: +10.5)
     - 2.66
     - 29
     - 7.468
     - −4.3
   * - tt, res high, cap low
     - −22.3 (pair at code 16: +12.4)
     - 2.91
     - 24
     - 7.790
     - +38.7

The results are given in the table below. Every figure comes from the range
bench in ``make range`` of 2026-12-21, on the schematic with no mismatch, at
the corner of its column. A mean code is given with its ideal in the first
column, and a case that missed its condition is marked.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - tt
     - ss_cold
     - ff_hot
     - tt, res high, cap low
   * - +1.0 ns, early end (ideal 15)
     - 14.796
     - 15.130, range check failed in 2 frames, missed
     - 14.365
     - 14.735
   * - −1.0 ns, early end (ideal 0)
     - 0.333
     - 0.306
     - 0.506
     - 0.382
   * - +1.0 ns, late end (ideal 15)
     - 14.759
     - 15.135, missed
     - 14.478
     - 14.845
   * - −1.0 ns, late end (ideal 0)
     - 0.125
     - 0.401
     - 0.411
     - 0.257
   * - +1.1 ns, frames with OVERLOAD high and TOP_RST closures
     - 5 and 1
     - 7 and 1
     - 7 and 1
     - 8 and 2
   * - −1.1 ns, frames with OVERLOAD high and TOP_RST closures
     - 5 and 1
     - 4 and 0 (closed in the next frame)
     - 4 and 1
     - 4 and 1
   * - STOP missing, mean code after it (ideal 11.25)
     - 11.035
     - 11.630
     - 11.042
     - 11.109

Every case met its condition except +1.0 ns at ss_cold. EDGE_FAULT stayed low
in every frame but the one with STOP missing, at both window ends and at
every corner, including ss_cold with the 1.66 ns path. The frame with STOP
missing and the frame after it had no VALID strobe, and every later frame
whose strobe fell within the run was valid. At −1.1 ns at ss_cold the fourth
failed check fell on the last frame of the case, so TOP_RST closed in the
frame with STOP missing.

At ss_cold the trim bench's code left +55.7 ps in the loop, so +1.0 ns
overfilled the DAC at both window ends (failure note 45). A second run at
ss_cold held TRIM_IN at 6 (``make range-ss_cold TRIM_IN=6``). It gave 7.323
at zero input (−23.5 ps), 14.798 and 14.799 at +1.0 ns, −0.061 and 0.047 at
−1.0 ns (early and late end), and OVERLOAD stayed low in every frame of
those cases. The ±1.1 ns cases and the missing STOP passed as in the first
run. The −1.0 ns early end is then below 0 by less than the 0.2 code to
which these mean codes are settled (failure note 33). Between −1.0 and
+1.0 ns the loop spans 14.82 and 14.86 codes at the early end at ss_cold and
14.73 and 14.75 at the late end (first and second run), so both ends fit the
DAC's range only while the offset after calibration stays within about ±9 ps
at the early end and ±17 ps at the late end. The span is 14.46 and 14.63 codes at tt, 13.86 and 14.07 at
ff_hot, and 14.35 and 14.59 with res high and cap low (early and late end).

Each whole run took 3445 to 3486 s of wall time at tt, ss_cold and ff_hot
side by side, 3107 s at the fourth corner and 3200 s for the second ss_cold
run, or 640 to 720 s per simulated µs, and each trim bench took 228 to
281 s. The post script was corrected after the first three runs had
finished (the last frame, cut short by the end of the run, had been counted
invalid, and the bound on the mean code was added) and was run again on
their records. The simulations were not repeated.

The table below gives ``make range`` on the present circuit, started at
2026-12-21 13:43 with the trim codes of the trapezoidal trim bench, on the
schematic with no mismatch. The post script of the present revision was run
again on its records, as printed by ``olite.range --summary``.

::

   corner               case                     overload frames  overload run  range resets  top resets  edge fault frames  invalid frames  mean code  result
   tt                   zero_ns                  0                0                           0           0                  0               7.485      pass
   tt                   plus_1p0_ns_centre_2p5   0                0                           0           0                  0               14.813     pass
   tt                   minus_1p0_ns_centre_2p5  0                0                           0           0                  0               0.398      pass
   tt                   plus_1p0_ns_centre_3p5   0                0                           0           0                  0               14.970     pass
   tt                   minus_1p0_ns_centre_3p5  3                3                           0           0                  0               -0.059     FAIL
   tt                   plus_1p1_ns              5                4             1             1           0                  1                          pass
   tt                   minus_1p1_ns             7                4             1             1           0                  1                          pass
   tt                   stop_missing             0                0                           1           1                  2               11.064     pass
   ss_cold              zero_ns                  0                0                           0           0                  0               7.977      pass
   ss_cold              plus_1p0_ns_centre_2p5   0                0                           0           0                  0               15.038     FAIL
   ss_cold              minus_1p0_ns_centre_2p5  0                0                           0           0                  0               0.490      pass
   ss_cold              plus_1p0_ns_centre_3p5   4                4                           0           0                  0               15.305     FAIL
   ss_cold              minus_1p0_ns_centre_3p5  0                0                           1           0                  0               0.800      FAIL
   ss_cold              plus_1p1_ns              7                4             1             1           0                  1                          pass
   ss_cold              minus_1p1_ns             0                0             0             0           0                  0                          FAIL
   ss_cold              stop_missing             0                0                           1           1                  2               11.775     pass
   ff_hot               zero_ns                  0                0                           0           0                  0               7.325      pass
   ff_hot               plus_1p0_ns_centre_2p5   0                0                           0           0                  0               14.463     pass
   ff_hot               minus_1p0_ns_centre_2p5  4                4                           1           0                  1                          FAIL
   ff_hot               plus_1p0_ns_centre_3p5   0                0                           0           0                  0               14.221     pass
   ff_hot               minus_1p0_ns_centre_3p5  2                2                           0           0                  0               0.134      FAIL
   ff_hot               plus_1p1_ns              8                4             2             2           0                  1                          pass
   ff_hot               minus_1p1_ns             8                4             2             2           0                  2                          pass
   ff_hot               stop_missing             0                0                           1           1                  2               10.807     pass
   tt_res_high_cap_low  zero_ns                  0                0                           0           0                  0               7.402      pass
   tt_res_high_cap_low  plus_1p0_ns_centre_2p5   0                0                           0           0                  0               14.840     pass
   tt_res_high_cap_low  minus_1p0_ns_centre_2p5  0                0                           0           0                  0               -0.024     FAIL
   tt_res_high_cap_low  plus_1p0_ns_centre_3p5   0                0                           0           0                  0               14.754     pass
   tt_res_high_cap_low  minus_1p0_ns_centre_3p5  0                0                           0           0                  0               0.061      pass
   tt_res_high_cap_low  plus_1p1_ns              9                4             2             2           0                  2                          pass
   tt_res_high_cap_low  minus_1p1_ns             8                4             2             2           0                  1                          pass
   tt_res_high_cap_low  stop_missing             0                0                           1           1                  2               11.080     pass

   tt: trim code 15, bridge delay 0.86 ns
   ss_cold: trim code 31, bridge delay 1.66 ns
   ff_hot: trim code 15, bridge delay 0.59 ns
   tt_res_high_cap_low: trim code 17, bridge delay 0.86 ns

   8 case(s) failed

Eight cases failed. EDGE_FAULT stayed low at both window ends at every
corner, with the 1.66 ns output path at ss_cold, and every missing STOP
passed. The loop's offset at zero input differs from the trim bench's:
with TRIM_IN 15 it is −2.0 ps at tt but −23.3 ps at ff_hot, and at ss_cold
the bench's offset of −46 ps asks for more than code 31 gives, and the
loop is left at +63.6 ps. Full scale then overfills the DAC on the side of
the offset. At tt the span between −1.0 and +1.0 ns is 14.42 codes at the
early window end and 15.03 at the late end, so the gain grows by about 4%
across the window, and −1.0 ns at the late end overloads. At ss_cold −1.1 ns
raised no OVERLOAD, since the offset of +63.6 ps keeps it within range
(failure note 46).

5.5 Detector
------------

The detector's gates are copies of kit cells written out as transistors, the
fingers of each kit transistor merged into one device of m = mult = N, with
junction areas of diffusion shared between neighbouring fingers as the kit's
layout draws it. The kit's own SPICE gives its cells no junction areas, and
with them every edge is slower (failure note 63). The rows are judged on the
edges bench with 8 mismatch samples at tt and ss_cold in the CI run of
2026-12-22 on a clean clone, with olite_pump_dac and olite_bias extracted,
and START and STOP driven through 50 Ω with 100 ps edges. The skew is the DN window less the UP window at coincident edges in
conversion, and the skew difference is that skew less the same figure in
calibration routing, which no trim search sees.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (edges)
     - Limit
     - tt
     - ss_cold
   * - Skew sigma, 8 samples
     - 7 ps
     - 3.3 ps
     - 7.9 ps
   * - Skew difference, mean ± 3 sigma, 8 samples
     - ±2 ps
     - −0.62 to +0.52 ps
     - −1.49 to +1.53 ps
   * - Skew without mismatch
     -
     - +3.9 ps
     - +7.0 ps
   * - Reset overlap without mismatch
     - 500 to 1600 ps
     - 815 ps
     - 1443 ps
   * - Ramp source drain, idle
     -
     - 389 mV
     - 357 mV

At ff_hot the overlap is 708 ps, the skew +2.5 ps and the ramp source's
drain 405 mV. With START and STOP driven through 50 Ω, the skew without
mismatch is common to both modes, so the search nulls it. In conversion the
open calibration switch loads START and not STOP, so a driver of higher
output resistance delays START alone, and that skew is not seen by the
search. The skew sigma at ss_cold misses its 7 ps: over 24 samples
it is 7.41 ps, against 7.05 ps for the kit cells without junction areas and
6.87 ps for the copies without them, and a done_b buffer of twice the size
gave 7.40 ps. Sampled with 8 draws, a sigma is known to about ±25%. The old
detector, with an and2b gate, a mux and a dfrtp_1 flip-flop on each side,
had a skew sigma of 16.5 ps at tt and 35.2 ps at ss_cold.

5.6 Calibration loop
--------------------

``make calloop`` runs the whole loop with CAL held high at the core's pin,
STOP held low and the trim held at code 16, and takes the mean code of 24
frames after 4 settling frames, corrected by the top plate's residue. The
table below sets it against the trim bench at the same code, both on the
schematic without mismatch, in runs of 2026-12-21 19:50. Offsets are given
in ps of input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Loop in calibration routing (calloop)
     - −9.3
     - +10.2
     - −38.1
   * - Trim bench, TOP at VCM (trim)
     - −4.3
     - +58.2
     - −46.7
   * - Difference in trim steps
     - −1.7
     - −15.9
     - +3.2
   * - Loop's top plate at rest against VCM
     - −1.0 mV
     - −0.6 mV
     - −0.1 mV

Only tt agrees within about one step. These loop runs used device bypass,
which moved the convert deck's mean codes by 0.06 to 0.08 code (8 to 11 ps,
failure note 60). Against the trim bench as it now settles its frames
(+2.6, +23.1 and −25.4 ps on the same schematics, failure note 59), the loop
sits 12 to 13 ps below the bench at all three corners, a cause not found
yet. Neither has been run again on the extracted core and the detector
written out as transistors.

5.7 Supply power
----------------

The supply power at tt is the analog core's VDD from the convert bench
(section 5.2, IREF included, with olite_pump_dac and olite_bias from their
extractions and the other blocks from their schematics) plus the
controller's from the controller bench, on transistors in both. The
controller bench runs olite_ctrl as synthesized by Yosys to sky130_fd_sc_hd
cells against the kit's tt_025C_1v80 Liberty (``make gates``): 58
flip-flops, four clock gates and 310 gates. Every kit cell is simulated as
extracted by Magic from the kit's own layout, with junction areas and the
cells' internal wiring, every capacitor kept (synth/kit_cells.py).
synth/gates_spice.py adds what placement, clock-tree synthesis and the
repair of max_capacitance would add, which is estimated because the flow is
not built. A clkbuf_8 drives clkbuf_4 leaves of at most 12 clock pins, each
clock gate is sized by its flip-flops (dlclkp_1 to dlclkp_4), a data net of
more than 12 pins is split into buf_2 leaves of at most 12, a buf_1 sits on
every data port, and every net carries 2 fF of wire for each pin it
reaches. Every output drives 20 fF (a 15 fF route and a gate at the far
end), and the inputs come from sources through 50 Ω with 100 ps edges. The
controller's VDD is measured over one frame of conversion at code 8, the
loop's mean code near mid-scale, and over the first frame that the trim
search counts, and the larger of the two is its figure. The table below
gives the runs at tt, without mismatch. The CI runs of 2026-12-23 01:50
and 03:04 on clean clones gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Part
     - Conversion (µW)
     - Trim search (µW)
     - Run
   * - Analog core, VDD with IREF
     - 461.5
     - 461.5
     - convert, CI of 2026-12-22 20:24
   * - olite_ctrl with its clock tree, leaf and port buffers
     - 489.2
     - 481.4
     - controller, 2026-12-23 01:22
   * - Total, against 1000 µW
     - 950.7
     - 942.9
     -

The goal power_total_uw of the sign-off configuration adds the power row
and the controller_power row, which holds the controller to 500 µW. The
search lasts 6 µs after start-up or CAL_REQ, so the conversion figure is
the standing one. The core's figure comes from conversion in both columns,
because no bench measures its power in calibration routing.

Four changes to the RTL brought the controller there from 664.4 µW in
conversion and 703.3 µW in the search on the same bench (failure note 68).
A 4-bit Johnson count replaces the 3-bit slot counter, so one bit changes
in each clock and every slot is a 2-input decode, and FRAME is such a
decode. The SAR trials are read back from the bottom-plate register, which
holds them already. The DAC selects are the code's thermometer gated by
SINK_EN, because CODE changes only in slot 6 while SINK_EN is low. The
frame status is clocked in slots 2 and 7 only when a check can write it,
the search's step count and sum have a clock gate apart from the trim's,
and the sum's adder sees the code in slot 5 alone.

6. Layout
=========

olite_pump_dac and olite_bias are drawn by ``layout/olite_pump_dac.py`` and
``layout/olite_bias.py``, gdstk scripts that place and route every device
themselves, with the device sizes in one table at the top of each. ``make
layout`` writes ``build/gds/olite_pump_dac.gds`` and
``build/gds/olite_bias.gds`` and redraws the pictures in this section.
``make extract`` has Magic extract both layouts with parallel devices merged
(``ext2spice merge conservative``, no capacitance threshold) and writes
``build/extracted/merged/CELL.spice`` with the schematic's port order. A
merged device of m = N also carries mult = N, so that it draws the mismatch
of N parallel fingers. Every bench of ``signoff/olite.toml`` and
``signoff/olite_pump_dac.toml`` simulates these two netlists, which signoff
matches against the schematics. The core's netlist keeps only the wire loads
between blocks, 13 fF on the top plate's route to the array and the
comparator and the lines from the detector and the retiming.

6.1 Floor plan
--------------

The PMOS sources of the DAC units, the pump and its replica form one array,
and the NMOS fingers of the diode, the pump sink, the mid-scale sink and the
trim form another beside it. Both are built of bands one device high, in
which vertical diffusion strips cross a continuous gate sheet. A tap row lies
between every two bands, so every source and drain is within a micron of a
tap. The sheet is contacted at the ends of the band, inside a dummy strip
with its own poly, and a dummy band lies above and below each array. Every
dummy has all its terminals on its rail, so LVS drops it.

The PMOS array holds 13 bands of 9 slots, and each slot is a stack of three
11.3/15 devices side by side. The pump takes the centre slot and 23
point-symmetric pairs, the replica 22 pairs and a balanced triplet beside
the centre, and the units six pairs and the reflected triplet. Units 2k and
2k+1 sit at mirrored slots, so every even code up to 12 is centred, and so
is full scale. The eight slots left over, at the ends of four bands on each
side, hold shorted dummy stacks.

The NMOS array holds 7 bands of 258 strips of 0.5/20 devices. A finger is an
upper and a lower device in neighbouring strips that share the stack
contact. The diode and the pump sink take pairs of fingers on a
checkerboard, and the mid-scale sink takes 29 pairs spread evenly over the
array. The partner of each finger lies at the point-symmetric place with its
two strips in the opposite order. The trim fills the middle 186 strips of
the middle band, three parallel chains to a bit, and every bit is split into
mirrored halves on either side of the centre. With both plans, the centroid
of every set of devices lies at the centre of its array, which the script
asserts.

The cascodes, the steering switches and the trim switches stand in one row
below the arrays, with the kit's inverters for the trim under the trim
switches. Their sources and drains meet on m2 tracks under the row and their
bias gates on m2 lanes above it. In each DAC unit's head the two switches
and the two branch cascodes are one diffusion in series (TOP, branch
cascode, switch, shared steer contact, switch, branch cascode, DUMP), so
the nodes between switch and branch cascode carry no wire: their charge is
refilled from the unit's current at every turn-on (failure notes 22, 64 and
65). The array nets reach the row through m3
trunks beside the arrays and m4 jogs. The two DUMP capacitors of 1 pF stand
between the arrays.

The pins are labelled on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Pins
     - Metal
     - Place
   * - DEN[14:0], DENB[14:0], UP, UPB, DN, DNB, SEN, SENB, TRIM[4:0]
     - m3
     - bottom edge, under their switches
   * - TOP, DUMP
     - m2
     - left end of their tracks under the row, below the first DAC unit
   * - VCP, VCP2
     - m2
     - left end of their lanes, at the left edge
   * - VCN, VCN2
     - m2
     - right end of their lanes, at the right edge
   * - VBP, VBN
     - m4
     - above the PMOS array (VBN reaches no device in the cell)
   * - VDD, VSS
     - m1
     - left tap column of the PMOS and of the NMOS array

6.2 Results
-----------

The figures below come from the signoff run of
``signoff/olite_pump_dac.toml`` in the CI run of 2026-12-22 02:07 on a
clean clone, with the unit heads of failure note 65, on the extraction with
capacitance only. The merged extraction that the benches simulate holds 249
devices (89 of them merged, two of them the merged shorted dummies, m = 534
and m = 100) and 2,136 capacitors, against 247 instances in the schematic,
and the same total wiring capacitance as Magic's unmerged extraction.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Size, bounding box
     - 622.1 × 297.4 µm
   * - Area (signoff figure)
     - 0.185 mm²
   * - MOSFETs drawn, of which shorted dummies
     - 2928 and 634, with 2 MIM capacitors
   * - DRC errors, kit KLayout deck and Magic full rules
     - 0 and 0
   * - LVS
     - match, 247 devices and 51 ports
   * - Wiring capacitance, all nets (extraction figure)
     - 21.6 pF
   * - Wiring capacitance on TOP, of which to DUMP
     - 56 fF and 14 fF
   * - DAC unit mismatch sigma, tt, 30 samples (limit 0.5%)
     - 0.156%, met, both blocks extracted

Most of the wiring capacitance lies between VDD and VSS (11.8 pF), chiefly
the n-well of the PMOS side against the substrate. TOP runs under the DAC
units, the pump and the sinks with a free track between it and DUMP, and its
share is spread over many neighbouring nets, 14 fF of it to DUMP. In each
unit head the nodes between switch and branch cascode carry 0.07 fF of
wiring and the steer node about 2 fF, against about 3 fF each in the first
layout, which failure note 64 found costly.

The dac_unit bench biases the block from the extraction of olite_bias, so
the row is judged on extractions alone. A sigma from 30 samples is known to
about ±13%. The planted fault unit_length draws the 45 unit source strips at
a gate length of 0.15 µm in the layout script and the schematic together, so
LVS still matches, and its build step redraws and extracts the block; the
row then fails with a sigma of about 1.4%. The planted fault layout_centroid,
which ties two units' cascode gates to the wrong bias lines in the script,
fails LVS.

.. image:: olite_pump_dac_layout.png

6.3 Bias tree
-------------

olite_bias is drawn with the same bands, taps and head row as
olite_pump_dac. The PMOS array holds two bands of three slots, each slot a
stack of three 11.3/15 devices. The VCN stacks take the middle slots and the
VBP stacks the outer ones, and the second band holds the point-symmetric
partners with their stacks reversed, so every series position of both sets
is centred. The source cascodes, closed switches, branch cascodes and the
VCP diode stand in one row under the array, inside its well, and the VCN
diode lies beyond the well.

The NMOS mirror is one band of 16 strips of L = 4 µm, with the input, the
VBP sink and the VCP sink in a mirrored order (10, 4 and 2 strips), dummy
strips at both ends and dummy bands above and below. The input cascode band
of 10 strips of L = 1 µm lies directly above the mirror. Both level-shift
resistors are straight and contacted as the kit's PCell does, so the
extraction carries their drawn lengths. The six 0.8 pF decoupling
capacitors stand above the PMOS array on a VDD and a VSS plate. Every port is
an m3 line at the right edge, labelled at its top end.

The table below gives the figures of a signoff run of the drawn
configuration with olite_bias drawn, on the extraction with capacitance
only, and an operating point at tt with 10 µA into IREF and the outputs
unloaded.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Size, bounding box
     - 155.0 × 148.8 µm
   * - Area (signoff figure)
     - 0.0231 mm²
   * - MOSFETs drawn, of which shorted dummies
     - 148 and 90, with 2 resistors and 6 MIM capacitors
   * - DRC errors, kit KLayout deck and Magic full rules
     - 0 and 0
   * - LVS
     - match, 32 devices and 16 nets after merging
   * - Wiring capacitance, all nets (extraction figure)
     - 2.15 pF, of which 1.31 pF between VDD and VSS
   * - Bias voltages at tt, extraction against schematic
     - within 10 nV

The VBP sink was 4.268 µm wide in the schematic, which the 5 nm grid draws as
4.27 µm. That difference alone moved the bias voltages by up to 0.27 mV, so
the schematic now carries the drawn width.

.. image:: olite_bias_layout.png

7. Crossing corners
===================

7.1 Corners
-----------

Each block's shortest bench was run once outside CI at the corners that the
specification's ranges allow between the sign-off corners. ``make
crossing`` runs the pump, edges, retime, quantizer, dac_unit and trim
benches through ``signoff sim`` with ``runs/olite_crossing.toml``, which
includes the main configuration and adds the corners below. It lies outside
``signoff/``, so CI does not run it. The transistor crossings keep the
passives of the sign-off corner on the same side, and sf and fs use nominal
passives. The corners are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 16 16 16

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 85
     - low
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.80
     - −40, 85
     - nominal
     - nominal
   * - fs_cold, fs_hot
     - fs
     - 1.80
     - −40, 85
     - nominal
     - nominal
   * - ff_hot_passive_high
     - ff
     - 1.98
     - 85
     - high
     - high
   * - ss_cold_passive_low
     - ss
     - 1.62
     - −40
     - low
     - low
   * - tt_res_high_cap_low
     - tt
     - 1.80
     - 27
     - high
     - low

signoff expressed every corner. For tt_res_high_cap_low the deck that it
wrote includes the PDK's high-resistance and low-capacitance parameter
files, the same files as the PDK's own ``hl`` section.

7.2 Results
-----------

Every figure below comes from one run of ``make crossing`` at commit
28193f1 on 2026-12-21, from the named bench at the column's corner on the
schematic with estimated wire loads and no mismatch (``--samples 0``). The
whole run took 3342 s of wall time with two benches at a time, 282 to 526 s
per corner. The rows trim_cover and dac_unit_mismatch are judged over
mismatch samples, so signoff left them out of these runs. A value marked
"missed" is one that signoff judged against its row and found outside the
limit. These runs came before the detector's ramp reset delay (failure
note 34) and before the trim bench took its frame charges from the
trapezoidal integral. Their trim charges carry the integration error of
failure note 40, so the offsets are also given as recomputed with a
trapezoidal integral, from the same decks run again outside signoff on the
same day.
Those rows are marked "re-run", and their spare steps are nominal, without
the 8 mismatch samples of the trim_cover row.

The transistor crossings gave the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 10 10 10

   * - Figure (bench)
     - Limit
     - ss_hot
     - ff_hot_low_vdd
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - Pump source current (pump), µA
     -
     - 49.22
     - 49.72
     - 49.54
     - 49.85
     - 49.92
     - 50.63
   * - Pump sink over source, less 1 (pump), %
     - ±0.15
     - −0.238 missed
     - −0.029
     - −0.002
     - −0.017
     - −0.003
     - −0.026
   * - Pump leak, UP and DN of 1 ns (pump), % of C_T
     - ±0.3
     - −1.50 missed
     - −2.42 missed
     - −0.42 missed
     - −0.63 missed
     - −0.59 missed
     - −1.02 missed
   * - DAC leak at code 15 (pump), % of C_T
     - ±0.3
     - −1.20 missed
     - −2.08 missed
     - −0.31 missed
     - −0.32 missed
     - −0.42 missed
     - −0.50 missed
   * - Spread of a pump pulse's extra charge (pump), fC
     - 0.3
     - 0.79 missed
     - 1.14 missed
     - 0.70 missed
     - 1.17 missed
     - 0.99 missed
     - 1.69 missed
   * - Unit pulse charge beyond its current (pump), %
     -
     - 0.36
     - 0.27
     - −0.06
     - 3.28
     - −0.96
     - 0.51
   * - DAC unit current (dac_unit), µA
     -
     - 1.061
     - 1.062
     - 1.056
     - 1.077
     - 1.063
     - 1.080
   * - Largest DAC pulse-width error (retime), ps
     - 10
     - 1.9
     - 1.7
     - 1.2
     - 1.2
     - 0.9
     - 1.4
   * - Stray pulses and uncleared pairs (retime)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Interval error at +0.8 ns (edges), ps
     -
     - 8.6
     - 9.9
     - 5.2
     - 6.7
     - 2.4
     - 6.2
   * - Skew of coincident edges (edges), ps
     -
     - 6.5
     - 6.1
     - 5.5
     - 5.2
     - 3.8
     - 5.0
   * - Reset overlap (edges), ps
     -
     - 476
     - 300
     - 354
     - 326
     - 280
     - 297
   * - Array LSB step (quantizer), mV
     -
     - 5.77
     - 5.63
     - 5.71
     - 5.71
     - 5.70
     - 5.71
   * - Comparator offset, floating TOP (quantizer), mV
     -
     - −0.37
     - −1.43
     - −0.79
     - −1.43
     - −1.11
     - −1.09
   * - Decision delay at 0.3 mV (quantizer), ps
     -
     - 1084
     - 734
     - 752
     - 726
     - 761
     - 762
   * - SAR errors and missed decisions (quantizer)
     -
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Offset at trim code 16, TOP at VCM (trim), ps
     -
     - 5.7
     - −40.3
     - 27.6
     - −23.0
     - 20.5
     - −149.8
   * - Spare trim steps (trim)
     - 2, 8 samples
     - 9.1
     - −21.1
     - 6.6
     - −17.5
     - 5.5
     - −56.0
   * - Offset at VCM (trim, re-run), ps
     -
     - −48.8
     - −13.9
     - 25.3
     - −48.5
     - 23.3
     - −50.1
   * - Largest offset of the three TOP levels (trim, re-run), ps
     -
     - 61.4
     - 43.6
     - 27.5
     - 59.0
     - 26.5
     - 67.9
   * - Spare trim steps (trim, re-run)
     - 2, 8 samples
     - −9.5
     - −4.3
     - 7.3
     - −9.2
     - 7.6
     - −11.1

The passive crossings gave the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure (bench)
     - Limit
     - ff_hot_passive_high
     - ss_cold_passive_low
     - tt_res_high_cap_low
   * - Pump source current (pump), µA
     -
     - 51.15
     - 48.26
     - 50.22
   * - Pump sink over source, less 1 (pump), %
     - ±0.15
     - −0.002
     - −0.020
     - −0.006
   * - Pump leak, UP and DN of 1 ns (pump), % of C_T
     - ±0.3
     - −0.60 missed
     - −0.79 missed
     - −0.52 missed
   * - DAC leak at code 15 (pump), % of C_T
     - ±0.3
     - −0.22
     - −0.48 missed
     - −0.26
   * - Spread of a pump pulse's extra charge (pump), fC
     - 0.3
     - 2.03 missed
     - 1.24 missed
     - 1.05 missed
   * - Unit pulse charge beyond its current (pump), %
     -
     - 2.66
     - −1.99
     - 1.30
   * - DAC unit current (dac_unit), µA
     -
     - 1.091
     - 1.029
     - 1.071
   * - Largest DAC pulse-width error (retime), ps
     - 10
     - 0.9
     - 2.2
     - 1.0
   * - Stray pulses and uncleared pairs (retime)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Interval error at +0.8 ns (edges), ps
     -
     - 10.8
     - 13.0
     - 6.6
   * - Skew of coincident edges (edges), ps
     -
     - 4.4
     - 7.3
     - 5.0
   * - Array LSB step (quantizer), mV
     -
     - 5.77
     - 5.63
     - 5.63
   * - Decision delay at 0.3 mV (quantizer), ps
     -
     - 561
     - 1295
     - 724
   * - SAR errors and missed decisions (quantizer)
     -
     - 0, 0
     - 0, 0
     - 0, 0
   * - Offset at trim code 16, TOP at VCM (trim), ps
     -
     - −56.1
     - −22.7
     - 12.4
   * - Spare trim steps (trim)
     - 2, 8 samples
     - −10.9
     - 4.7
     - −10.0
   * - Offset at VCM (trim, re-run), ps
     -
     - −23.0
     - −51.6
     - −22.0
   * - Largest offset of the three TOP levels (trim, re-run), ps
     -
     - 29.2
     - 59.3
     - 40.8
   * - Spare trim steps (trim, re-run)
     - 2, 8 samples
     - 3.1
     - −6.5
     - −0.1

The retiming, the detector, the quantizer and the DAC units work at every
crossing corner. The retiming holds its rows, and the SAR frame decides
every trial correctly with no decision missed. The detector's interval
error at +0.8 ns and its skews are no larger than at ss_cold, while its
error at −0.3 ns reaches 6.7 ps at ff_hot_low_vdd against at most 1.9 ps at
the sign-off corners (edges bench, ``signoff sim`` at tt, ss_cold and
ff_hot on the same commit). The detector holds no resistor or capacitor of
the PDK, so its figures at ss_cold_passive_low and ff_hot_passive_high
equal those at ss_cold and ff_hot.

The pump and DAC do not hold their own rows there. The pump leak and the
spread of the extra charge miss at every corner, as at the sign-off
corners, and the DAC leak misses at seven of the nine. Both leaks grow at
ss_hot and ff_hot_low_vdd, the pump's to −1.50% and −2.42%, because the
PMOS cascodes leave saturation at 1.62 V and 85 C (failure note 41). At
ss_hot the pump sink's current also falls 0.24% short of the source's
(failure note 42). With the trapezoidal integral, the nominal untrimmed
offset leaves fewer than two spare trim steps at ss_hot, ff_hot_low_vdd,
sf_hot, fs_hot, ss_cold_passive_low and tt_res_high_cap_low, and, at the
sign-off corners, at ss_cold (failure notes 40 and 43). The same decks,
run again in the same way at the sign-off corners, gave 3.4 spare steps at
tt, −3.2 at ss_cold and 9.5 at ff_hot.

8. Status
=========

Every row and part that is not met or not built yet is listed in
``signoff/pending``.
