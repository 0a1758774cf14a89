Design review
=============

The plan was reviewed before design work by readers who had no part in it and got only the
requirement text, the plan and the locked limits. They worked concrete cases by hand. A second
reading of the plan added the cases C1 to C4. Each case below failed the plan as written, and the
plan was changed before the circuits were drawn. "Not built yet" means that the covering test
belongs to a part that is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Training on PRBS7 ties d[n-6], d[n-7] and d[n-8] on every sample the error slicers
       judge, so the search ties at 6 to 8 and LMS aliases those taps.
     - blocks the sliding-tap row
     - Train and search on PRBS31. PRBS7 serves the checker after LOCKED and the transistor
       lane. An ambiguous search is a FAIL cause.
     - model bench PRBS7 case at 6 and 7 UI (not built yet)
   * - R2
     - The 100 nF coupling capacitors charge to the first bit at the operating point, so the
       pads sit 360 mV off for the whole run.
     - breaks every lane run
     - The driver holds zero differential through the operating point and a lead-in. The lane
       bench fails when the mean pad differential over the compared bits exceeds 10 mV.
     - lane bench (pad_mean_mv), driver zero-start test
   * - R3
     - Clocks placed at the model's eye centre sample late by the clock buffer and StrongARM
       delay (up to 0.35 UI), so the taps are wrong by tens of mV.
     - erodes the eye
     - The clock-pin-to-sampling delay is measured at each corner by a clock buffer and slicer
       run, and the bench clock is the eye centre less that delay.
     - lane bench (sampling_delay_ps), every corner
   * - R4
     - The residual h3 after the CTLE is as large as an echo at 8 UI, so a largest-magnitude
       search picks 3.
     - blocks the sliding-tap row
     - The search places the tap where the correlation stands out from its neighbours, and a
       budget keeps the tail at 3 UI under half the echo at 8 UI.
     - model bench (not built yet)
   * - R5
     - Trims found on a mismatched model would be loaded into corner lanes without mismatch.
     - breaks PRBS at ss
     - Codes for a lane use the offsets of the lane's own slicer instances at that corner.
     - lane bench (slicer_offset_mv), every corner
   * - R6
     - Calibration through a dummy pair cancelled the dummy's offset, and a restart calibrated
       with h2 still applied.
     - hides offset
     - cal_en nulls at the CTLE outputs with the summers' main pairs in circuit. CAL holds the
       taps at zero.
     - slicer bench and logic restart case (not built yet)
   * - R7
     - An 8-bit threshold DAC cannot give both a fine LSB and +-300 mV over the poly spread.
       A level at its rail still reached LOCKED, and level plus trim could wrap.
     - degrades margin at ff
     - 9-bit thdac, LSB 1.5 to 2.5 mV, range +-350 mV at every corner. The sum saturates. A
       code at its rail is a FAIL cause.
     - thdac block runs (doc/notes/slicer.md), logic rail case (not built yet)
   * - R8
     - A sliding-DAC fault could not be caught, because the search runs with the tap at zero
       and the model had no position map.
     - the fault would fail CI
     - The model steps every position in a block run. The fault is a slide_mux decode slip.
     - fault entry on slide_mux (not built yet)
   * - R9
     - The CI estimate left out repeated block runs, lane_2g, slicer samples and faults.
     - misses the CI aim
     - Echo placements are convolved in Python from one front-end response per code.
     - CI run time, printed by .ci/run
   * - C1
     - During CAL the partner keeps sending PRBS31. Gates across the CTLE outputs leave about a
       fifth of the signal at ss, so the majority of 64 decisions is chance and the trims can
       be wrong by more than 12 mV. The slicer bench has no traffic.
     - breaks slicer offset
     - cal_en also steers the CTLE input pair's tail current into matched devices that feed
       both loads equally, so no traffic passes. The slicer bench and the model's calibration
       must run with traffic at the pads.
     - ctle cal residual in doc/notes/ctle.md; slicer bench with traffic (not built yet)
   * - C2
     - With a 4 mV sliding LSB the allowed residual of 2 LSB exceeds the whole echo, so a tap
       stuck at zero passes every row.
     - hides a dead tap
     - Sliding DAC LSB about 0.6 mV (31 steps cover about 18 mV). The model bench must also hold
       the final residual under a third of the echo.
     - summer block runs (slide_lsb_mv in the lane bench); model bench rule (not built yet)
   * - C3
     - The order of rx_data and rx_err by half was undefined, so calibration could watch the
       wrong half on silicon while every row passed.
     - breaks CAL on silicon
     - Bit 0 of rx_data is always an even bit and rx_err(i) belongs to rx_data(i). The lane
       bench checks the parity of bit 0 and each error sign against the summer output and its
       loaded level.
     - lane bench (bus_order_errors), project row lane_bus_order
   * - C4
     - The timing between the lane and the logic was undefined, so zero slack in the flow did
       not protect the 400 MHz capture or the clk400 to clk100 crossing.
     - corrupts words
     - rx_data and rx_err are launched on the falling edge of clk400 and captured by the logic
       on its rising edge. The flow's constraints must carry the simulated data delays and
       the clk400 to clk100 offset.
     - rx_lane capture flops on clk400b; flow constraints (not built yet)
