.. ----------------------------------------------------------------------------
.. design_review.rst   Faults found in the plan and their fixes
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Result
=========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each worked concrete cases
with numbers and behavioural loops, and no circuit was simulated at that stage.
Every fault below was shown with its failing case. The plan was changed for
each of them, and no limit of the specification was eased.

The table lists each finding, its severity, the fix, and the test or run that
covers it. A cover that is not yet built is named as pending in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Positive intervals ride on the pump source and negative ones on its
       sink, so a 2% slope mismatch bends the transfer at zero and gives
       47 dB at -6 dBFS against the 58 dB row.
     - high
     - The sink mirrors a replica of the source through one NMOS cascode
       mirror, with ``|I_dn/I_up - 1|`` held to 0.15% at every corner and
       3 sigma.
     - sndr row on the model, pump_slope_mismatch_pct of the model bench
       (pending), slope_mismatch_pct of the pump bench and ``make slope``
       (met at the three corners, section 5.1 of the datasheet).
   * - R2
     - A 24-frame sum has the wrong sign below 5.6 ps, and a wrong drop costs
       a whole trim step, leaving up to 10.2 ps.
     - medium
     - A zero sum keeps the trial bit, which bounds the residual at 5.5 ps.
     - zero-sum case of the logic bench and offset_calibrated row (pending).
   * - R3
     - The first step counts the top plate's release from VCM, up to 2.5 q
       off the quantizer's centre, which leaves up to 16.7 ps.
     - high
     - One frame after the reset frame settles the top plate and is not
       counted. The model takes the comparator's offset and the released
       level.
     - settle frame in ``olite_ctrl``, frame count in the logic bench and
       offset_calibrated row (pending).
   * - R4
     - A missing or late edge keeps the pump on until ARM falls, up to 47 q,
       and moves the top plate to 0.55 or 1.05 V.
     - medium
     - START, STOP, UP and DN are sampled at e2. A bad state raises
       EDGE_FAULT, closes TOP_RST in slot 7 and marks that frame and the
       next one invalid. In calibration the current step restarts.
     - edge check in ``olite_ctrl``, logic bench and range run (pending).
   * - R5
     - The range check cannot see overload at code 0, and a pump of 47 units
       overfills the DAC's 7.5 q at +1 ns.
     - medium
     - The check uses no capacitor at REFP for code 0 and all five for code
       15. The pump is 46 units, 1.5% below the balance, so the gain sits
       near 0.98 and each end keeps 15 ps.
     - range check in ``olite_ctrl``, gain_error row, range run (pending).
   * - R6
     - Budgets used typical kit-cell timing. At ss_cold the opposite drive
       polarities of units and sink differ by up to 79 ps, which takes the
       untrimmed offset past the trim range.
     - high
     - Every steering pair is driven from its own kit flip-flop on CLK
       through identical complementary buffers, and UP and DN reach the pump
       through equal paths. Every budget line is taken at ss_cold.
     - ``olite_retime``, edges bench, trim_cover row at every corner
       (pending), crossing runs (pending).
   * - R7
     - Rows named on the extracted layout had no configuration that
       extracts it.
     - high
     - Once drawn, ``olite_pump_dac`` gets its layout key and a configuration
       of kind analog with its own unit-mismatch row.
     - both configurations in CI and the layout_centroid fault (pending).
   * - R8
     - The thermal-noise allowance of 1.5 ps rms per frame was short of the
       1.6 ps that the DAC and pump give.
     - medium
     - The allowance is 1.6 ps, and the SNDR budget was recomputed with it.
     - sndr row with noise estimated from .noise of the pump and DAC
       (pending).

2. Revision after the first circuit
===================================

The first circuit converted with a gain of about 0.925 and simulated seven
times slower than planned. The plan was reviewed a second time, the first
circuit was read with a pump bench at three top-plate levels and timed runs
of the whole loop, and the revised architecture was reviewed once more by a
reviewer who had no part in it. The findings and their fixes are listed in
the table below. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The gain budget added to 1.6%, so a gain of 1.0 was allowed, and a
       +1 ns input with the calibrated residue of 10 ps then overfills the
       DAC's 7.5 q and trips the overload reset.
     - medium
     - The gain is centred at 0.975 and held within ±1.0%.
     - gain_error row and the project's gain_window row at every corner
       (0.982 at tt, 0.968 at ss_cold, 0.941 at ff_hot, pending at ff_hot),
       and ``make range`` at every corner (datasheet, section Range).
   * - R10
     - At the low MIM corner the quantizer's step falls to 0.86 q, and a
       legal full-scale input carries the top plate past the range check
       every few frames.
     - medium
     - C_u = 84 fF (6.33 µm square), a step of at least 1.05 q with res high
       and cap low and 1.26 q at tt.
     - ``olite_cdac``, ``make range`` at every corner and with res high and
       cap low (datasheet, section Range).
   * - R11
     - The range check and TOP_RST shared slot 7, so after a missing STOP the
       raised plates dropped the clamped top plate by 16 steps.
     - medium
     - A frame that closes TOP_RST has no range check, and every bottom
       plate stays at REFN until TOP_RST opens.
     - ``olite_ctrl``, a case in the controller's testbench.
   * - R12
     - A STOP at e1 + 5 ns plus the detector's delay at ss_cold left UP and DN
       high after e2, so a good frame raised EDGE_FAULT.
     - medium
     - The input window is e1 + 2 ns to e1 + 4 ns, and the benches' bridges
       carry the controller's clock-to-output delay.
     - The convert bench's bridges carry the delay of each corner (0.4 ns
       at tt, 0.8 ns at ss_cold, 0.27 ns at ff_hot). These scale the
       flip-flop alone; with a clock buffer and an output buffer the kit's
       Liberty gives about 1.66 ns at ss_cold, which the routed controller
       is to settle. ``make range`` runs both window ends at every corner,
       with the full 1.66 ns output path at ss_cold (datasheet, section
       Range). The detector's reset overlap now comes from a current ramp
       (0.63 to 1.06 ns over the corners, failure note 34).
   * - R13
     - The pump's and DAC's steering nodes followed the top plate while a
       pulse lasted, a leak of 4.6% (pump) and 5.1% (DAC at full code), which
       gave a gain of 0.925 and froze the code.
     - high
     - Every steering pair switches below a cascode that stands between the
       switch and TOP. The charge slope against TOP is held to 0.3% of C_T
       for the pump and for the DAC at full code, and the turn-off charges
       of UP and DN are balanced.
     - leak rows of the pump bench at every corner (missed by up to a
       factor of two, pending, failure notes 27, 28 and 31), gain_error
       row, trim bench's offset, dithering codes in the convert bench
       (met).
   * - R14
     - The whole loop took 400 s of one core per simulated µs against 60 s,
       and the planned trim bench on the whole loop would have taken about
       five core-hours.
     - high
     - The DAC's edges come from two shared flip-flops, and the trim bench
       runs the pump, DAC, detector and retiming without the loop.
     - speed of the convert bench and CI's wall time, recorded in failure
       note 32 (still about ten times the plan, pending), and the relaxed
       tolerances tried against the 0.05 code rule in failure note 33.
   * - R15
     - The revised gain budget had no margin once pulse width and leak were
       taken at ss_cold, where a leak costs λ / k_q of gain.
     - high
     - Pulse width within 10 ps of 6.25 ns, one leak line for pump and DAC
       together, and the nominal leak taken into the pump's size.
     - gain_error row, pulse-width rows of the retime bench, leak rows.
   * - R16
     - A 6.1 µm unit still gave a step of 0.974 q with res high and cap low,
       and OVERLOAD rose in the first frame of a step to −1 ns.
     - medium
     - C_u = 84 fF, as above.
     - ``make range`` with res high and cap low (datasheet, section
       Range).
   * - R17
     - With a quantizer gain below 1, one settling frame after TOP_RST left
       the first counted sum up to 0.85 q off, and a residual of 9.3 ps.
     - medium
     - Two uncounted settling frames follow TOP_RST, the second with the DAC
       active, also when an edge fault restarts a step.
     - frame count of the search in the controller's testbench,
       offset_calibrated row (pending).
   * - R18
     - Gated latches in the retiming pass the opening edge rising and the
       closing edge falling, so every pulse ends about 0.4 ns short, and a
       latch that powers up set keeps a unit on TOP.
     - high
     - One pair of flip-flops shared by all steering pairs, opening at e0 and
       closing at e1, sets and resets a symmetric latch per pair. RST_N
       clears every latch.
     - pulse-width and power-up rows of the retime bench.
   * - R19
     - The trim bench held TOP at VCM, where the loop does not, so a steering
       leak could hide 0.65 trim step of the spare range.
     - low
     - The trim bench also holds TOP at VCM ± 15.6 mV and reports the worst
       of the three levels.
     - trim_cover row.
   * - R20
     - A quantizer gain of 0.69 cost 7.4 dB of in-band noise in a behavioural
       loop, and unit sigma 0.2% then left 57.8 dB in the worst of 40 draws.
     - medium
     - The unit sigma target is 0.14%, twice the gate area of a 0.2% unit.
     - dac_unit_mismatch row of the dac_unit bench, met with a sigma of
       0.153% at tt, 0.177% at ss_cold and 0.140% at ff_hot over 30
       samples on the schematic, and the sndr row (pending).

3. Revision after the range and crossing runs
=============================================

The range run, the crossing runs and a clean clone's CI run were read against
the plan, and the detector's skews were measured with mismatch samples for
the first time. The findings below were shown with their failing cases, and
the plan was changed for each. No limit of the specification was eased. A
cover that has not run yet says so.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 29 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Conversion and calibration reached the detector's flip-flops through
       different gates, and the difference of their skews had a sigma of
       9.1 ps at tt and 19.8 ps at ss_cold, which no trim search sees.
     - high
     - Calibration is routed at the detector's inputs by three equal
       switches, and no gate stands between those nodes and the setting
       NANDs.
     - calibration_blind_skew row of the edges bench, met (3 sigma band
       −1.28 to +0.82 ps at ss_cold and −0.81 to +0.55 ps at tt, 8 samples,
       schematic, CI run of 2026-12-21 20:45); offset_calibrated row
       (pending).
   * - R22
     - The loop's gain grew by 4% between the window's early and late ends
       at tt.
     - medium
     - The cause is to be found with a block bench of the pump's pulses at
       both window ends and removed.
     - the range run at both window ends; not run since the detector was
       rebuilt (pending range_run).
   * - R23
     - At the trim bench's nulling code the loop sat at −2.0, −23.3 and
       +63.6 ps at tt, ff_hot and ss_cold.
     - medium
     - The loop in calibration routing at a held trim code is compared with
       the trim bench at the same code.
     - ``make calloop`` against the trim bench, recorded at the three
       corners: 1.7, 15.9 and 3.2 trim steps apart at tt, ss_cold and
       ff_hot, cause at ss_cold not found (pending calibration_loop).
   * - R24
     - The reset ramp's sources sat at 46 to 60 mV of drain, near triode.
     - low
     - The ramp's cascode takes VCN at the pump sink cascode's density.
     - reset_overlap row of the edges bench; its ramp_drain_mv (355 to
       405 mV over the corners) is printed and judged by no row.
   * - R25
     - The decks' bridges drove the core's control pins with 0 Ω.
     - low
     - Each line passes buf_1's output resistance at the run's corner and
       a 15 fF route, in the convert and range decks.
     - convert bench at the three corners; the edges and trim benches still
       drive through 50 Ω.
   * - R26
     - A clean clone's CI took about 290 CPU-minutes, about 145 minutes on
       2 cores, past the 120-minute limit.
     - high
     - A CPU budget of at most 200 CPU-minutes, and .ci/run prints its wall
       and CPU time and each configuration's.
     - the CPU time that .ci/run prints: 98 CPU-minutes and 935 s of wall
       time on 8 cores (CI run of 2026-12-22 02:07 on a clean clone).
   * - R27
     - The convert bench's mean codes moved by up to 0.18 code with a
       shorter step and 0.32 code with a relaxed XSPICE tolerance.
     - medium
     - A tight reference run, and CI's setting within 0.05 code of it.
     - the reference runs of 2026-12-22 at tt on the extracted core: the
       convert bench's setting, without device bypass, lies within 0.03 code
       of them (datasheet section 5.2, failure note 60).
   * - R28
     - The detector's skew between its paths had a sigma of 16.5 ps at tt
       and 35.2 ps at ss_cold.
     - high
     - A detector of wide kit gates without flip-flops in the matched paths.
     - detector_skew row of the edges bench: 3.3 ps at tt, met, and 7.9 ps
       at ss_cold, missed, with the detector's gates written out with
       junction areas (8 samples, CI run of 2026-12-22, pending); trim_cover
       row (pending).
   * - R29
     - The offset budget was counted in nominal trim steps and left out the
       top plate's level, and at ss_cold the systematic offset alone was
       −46 ps.
     - high
     - The budget is counted in measured steps (34.6 ps), with lines for the
       systematic offset and the level.
     - trim_cover row (pending).
   * - R30
     - Joining STOP's node to START while STOP's own path stayed connected
       would fight the STOP driver.
     - high
     - STOP passes its own switch, which opens in calibration, and the
       controller's edge check takes START alone in calibration.
     - the edges bench's calibration window with STOP driven, the trim bench
       with STOP held low, and the controller's testbench.
   * - R31
     - The first CPU budget left out runs that signoff makes.
     - high
     - The budget counts every run, fault and sample at CI's load.
     - the CPU time that .ci/run prints.
   * - R32
     - The speed target was set at a setting whose mean codes are 0.18 code
       from a tighter run.
     - medium
     - The speed is timed at the setting that keeps the mean codes within
       0.05 code of the tight reference.
     - the convert run of 2026-12-22 at tt on the extracted core: 228 s of
       one core per simulated µs at the setting within 0.03 code of the
       reference (datasheet section 5.2).
   * - R33
     - Once the benches simulate the extraction, a schematic patch no longer
       reaches what is simulated, and the circuit faults pass.
     - high
     - A fault on a drawn block patches the layout script and the schematic,
       with a build step that redraws and extracts.
     - signoff's faults check of both configurations: unit_length patches
       the layout script and the schematic and is rebuilt by ``make layout
       extract`` (CI run of 2026-12-22).
   * - R34
     - The controller's flip-flops, all clocked at 160 MHz, took 673 µW on
       transistors, and the supply 1135 µW.
     - high
     - Four clock gates clock each register group only in its slots.
     - the controller bench and the power_total_uw goal.
   * - R35
     - The range run let ARM reach the detector at ss_cold after the earliest
       edge began, and its condition could not see the lost gain.
     - high
     - The datasheet bounds ARM's arrival for the controller's flow.
     - ``make arm`` at ss_cold (datasheet section 3.1).
   * - R36
     - The controller bench ran the kit's plain cell netlists, without
       junction areas or internal wiring, and understated the controller's
       power by a third.
     - high
     - Kit cells extracted from their layouts, and an RTL that clocks and
       toggles less.
     - the controller bench and the power_total_uw goal.
