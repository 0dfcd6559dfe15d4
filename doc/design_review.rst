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
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Positive intervals ride on the pump source and negative ones on its
       sink, so a 2% slope mismatch bends the transfer at zero and gives
       47 dB at -6 dBFS against the 58 dB row.
     - high
     - The sink mirrors a replica of the source through one NMOS cascode
       mirror, with ``|I_dn/I_up - 1|`` held to 0.15% at every corner and
       3 sigma.
     - sndr row on the model, pump_slope_mismatch_pct of the model bench
       (pending), slope_mismatch_pct of the pump bench.
   * - A 24-frame sum has the wrong sign below 5.6 ps, and a wrong drop costs
       a whole trim step, leaving up to 10.2 ps.
     - medium
     - A zero sum keeps the trial bit, which bounds the residual at 5.5 ps.
     - zero-sum case of the logic bench and offset_calibrated row (pending).
   * - The first step counts the top plate's release from VCM, up to 2.5 q
       off the quantizer's centre, which leaves up to 16.7 ps.
     - high
     - One frame after the reset frame settles the top plate and is not
       counted. The model takes the comparator's offset and the released
       level.
     - settle frame in ``olite_ctrl``, frame count in the logic bench and
       offset_calibrated row (pending).
   * - A missing or late edge keeps the pump on until ARM falls, up to 47 q,
       and moves the top plate to 0.55 or 1.05 V.
     - medium
     - START, STOP, UP and DN are sampled at e2. A bad state raises
       EDGE_FAULT, closes TOP_RST in slot 7 and marks that frame and the
       next one invalid. In calibration the current step restarts.
     - edge check in ``olite_ctrl``, logic bench and range run (pending).
   * - The range check cannot see overload at code 0, and a pump of 47 units
       overfills the DAC's 7.5 q at +1 ns.
     - medium
     - The check uses no capacitor at REFP for code 0 and all five for code
       15. The pump is 46 units, 1.5% below the balance, so the gain sits
       near 0.98 and each end keeps 15 ps.
     - range check in ``olite_ctrl``, gain_error row, range run (pending).
   * - Budgets used typical kit-cell timing. At ss_cold the opposite drive
       polarities of units and sink differ by up to 79 ps, which takes the
       untrimmed offset past the trim range.
     - high
     - Every steering pair is driven from its own kit flip-flop on CLK
       through identical complementary buffers, and UP and DN reach the pump
       through equal paths. Every budget line is taken at ss_cold.
     - ``olite_retime``, edges bench, trim_cover row at every corner
       (pending), crossing runs (pending).
   * - Rows named on the extracted layout had no configuration that
       extracts it.
     - high
     - Once drawn, ``olite_pump_dac`` gets its layout key and a configuration
       of kind analog with its own unit-mismatch row.
     - both configurations in CI and the layout_centroid fault (pending).
   * - The thermal-noise allowance of 1.5 ps rms per frame was short of the
       1.6 ps that the DAC and pump give.
     - medium
     - The allowance is 1.6 ps, and the SNDR budget was recomputed with it.
     - sndr row with noise estimated from .noise of the pump and DAC
       (pending).
