Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added three cases. Each finding below has its fix, or the reason for none, and the test or run that covers it. Figures come from the schematic at the typical corner unless a row says otherwise. The status says what has been run so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A search that keeps a bit while the sign says "still below" truncates, and an offset just below a code boundary is left with a whole step (0.25 mV), which breaks the 0.5 mV row once the other terms are added.
     - high
     - One DAC unit (half a step) is sunk from LB while CAL is high, so the search rounds to the nearest code.
     - tests/test_trim_rounding.py sweeps a test offset across a whole step at typical, so that several offsets lie just below a code boundary, and requires half a step plus the finite-gain error at most. The trim bench holds offset_trimmed over 30 samples at three corners.
     - run in CI
   * - R2
     - The DAC step follows the bias while the pair's gm follows temperature, so the step moves between the slow and fast corners and the range shrinks at -40 C.
     - high
     - Open-loop gain of 80 dB or more, pair devices of 40 um2 of gate each, step budgeted at both ends.
     - The trim bench prints step_mv beside residual_mv at each corner and sample.
     - 0.24 mV at typical; the trim rows are met at three corners
   * - R3
     - At the fast corner and 125 C, with the n-well on the source, the pair leaves saturation.
     - high
     - The pair's n-well is on VDDA.
     - The loop and preamp benches print pair_sat_mv (Vsd less Vdsat of the worse pair device) at each corner, with VT at that corner's end of the window.
     - 450 mV at typical, 182 mV at fast from the loop bench
   * - R4
     - Bench and figure names that differ from the locked rows leave those rows without a figure.
     - high
     - Bench names and printed figures follow the locked rows.
     - signoff run itself.
     - run in CI
   * - R5
     - After CAL falls the sign inverter's input would rest at VT and draw current from VDDD, and AMP would float in Off.
     - medium
     - SENSE follows AMP only while CAL is high and is held at VSS otherwise; AMP and VOUT are pulled to VSS in Off.
     - The wake bench prints iddd_ready_ua (VDDD current in Ready); the pd bench prints logic_leak_ua.
     - 0.41 uA in Ready at slow; 0.11 uA of logic leakage at fast
   * - R6
     - A short EN low pulse, during the search or during Ready, or a stopped clock, could leave READY high over a wrong output or restart with an old trim.
     - high
     - EN low clears every flop at once; the flops stay cleared until the two-flop synchroniser releases them.
     - tests/logic/weat_ctrl_tb.sv (Icarus) drives EN pulses during the search and during Ready and stops the clock with EN, at the default and at the fast setting.
     - run in CI; the transistor-level run of a pulse during the search is not built yet
   * - R7
     - One clock a bit with the default counts misses the 10 us stretch.
     - low
     - The wait and settle counts are parameters; the fast setting is one clock a bit, 4 of wait and 4 of settle.
     - The logic bench runs at the fast setting. A wake run at the fast setting is not built yet.
     - open
   * - R8
     - The DAC's 128 unit gates slow the bias start-up if they hang on the main bias branch.
     - high
     - The DAC has its own reference branch with a fast-charge follower, settling in 1.8 us at typical.
     - The startup bench loads the bias with the DAC, the buffer and the 2 pF capacitor; the bias bench prints ndac_us.
     - bias start-up 1.22 us at worst over three corners
   * - R9
     - Re-trimming at each supply can add a step and a DNL gap to the extractor's own supply shift.
     - medium
     - The extractor's share is held well below 1.6 K by its long-channel feedback mirror.
     - The supply bench prints vtx_shift_k and buffer_shift_k apart from shift_k.
     - 0.86 K and 0.23 K at typical; supply_shift is 1.13 K at worst
   * - C1
     - The whole-circuit search never runs on a buffer with a large offset, so a miswired trim bus or a DAC reference still settling at the search could pass every row.
     - high
     - The wake bench must also run on mismatch samples with large offsets of both signs.
     - Not built yet: one wake run takes tens of minutes on one thread, so the mismatch runs are listed in signoff/pending.
     - open
   * - C2
     - A block stuck in its zero-current state settles at once and passes a start-up row measured against its own final value.
     - high
     - The startup bench requires the supply ramp to end where the EN step ends, with the bias above half its nominal current and VT within 60 mV of its reference device's threshold (startup.state_ok). The wake bench checks VT the same way (wake.state_ok).
     - Project rows startup_state and wake_state.
     - startup_state met at three corners; wake_state met at slow and unmet at tt and fast, where the wake-up fails first
   * - C3
     - READY rises on a count, and an output still settling at that moment passes rows that are read at the end of the run.
     - high
     - vout_error_mv is taken from the moment READY rises, and the wake bench prints ready_error_mv, the distance from the final value at that moment.
     - Project row ready_settled (0.2 mV).
     - met at slow (0.0002 mV); at tt and fast READY never rises, listed in signoff/pending
