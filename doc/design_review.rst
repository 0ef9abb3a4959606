Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only the
requirements and the plan. A second review of the plan followed. We keep each finding here with the fix we took
and the test or run that covers it. A finding whose part is not built yet says so, and its case stands on the
pending list (signoff/pending) until the part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A mirror-gate filter below 100 kHz needs 6.2 us (7.4 us at ss) to settle within 2 %, so a band search
       started after 2 us sees a rising current and lands several bands high.
     - serious
     - A switch across the filter resistor is closed while ``fast`` is high and released before the search.
     - The bias bench (``settle_us``) starts from a supply ramp and includes the release, at every corner.
       The joint run of bias and DCO from the ramp is not built yet.
   * - 2
     - With one cycle of latency, alpha = 2^-2 and rho = 2^-7 give 4.0 MHz. No pair of powers of two meets
       2 MHz with under 1.5 dB over a 4 % gain error, and tracking gains alone leave 0.09 UI at 0.8 us.
     - serious
     - Gains are a 3-bit mantissa and a shift. Tracking uses alpha = 5/32 and rho = 2^-8 (1.96 MHz, 1.0 dB),
       after 32 cycles of acquisition gear (alpha = 1/2, rho = 2^-5).
     - Known-answer tests of the discrete-loop calculation (tests/test_loop_calc.py). The lock rows on
       transistors at every corner (loop bench). The model's bandwidth and peaking rows are not built yet.
   * - 3
     - The spread error terms repeat with the profile and add linearly, and TDC quantisation can repeat with
       the profile and survive averaging.
     - serious
     - Gain calibrated to 1 %, a linear budget, and the model TDC offset stepped by 1/16 step in each averaged
       period.
     - Not built yet (the model bench's ``spread_error_ps``). The logic bench's model loop prints the spread
       error with the gain set to the model's true value.
   * - 4
     - The direct point acts a cycle before the accumulator sees the same sample, which leaves 2.9 to 4.2 ps
       even with an exact gain.
     - serious
     - The accumulator adds each spread sample one cycle after the direct point applies it.
     - Logic bench: the model loop's spread error with the FCW-path delay swept over 0, 1 and 2 cycles has
       its minimum at 1.
   * - 5
     - A sigma-delta carry added after the split turns 16k + 15 plus one into 16k + 0, a 16 LSB kick.
     - serious
     - The carry goes into the 9-bit integer, which saturates at 256, before the split.
     - Logic bench: the fine code ramped through 14 to 18 and 254 to 256 with a nonzero fraction, checked every
       cycle and over 256 cycles.
   * - 6
     - Five binary steps can end a whole band below the target, out of fine reach, with no flag.
     - serious
     - A sixth count on the neighbouring band, 1 % overlap, and a bracket test at the rail bands.
     - Not built yet (band search). The overlap row (``overlap_min_pct`` at 1 %) runs on the DCO bench.
   * - 7
     - A beta-multiplier DAC alone makes the ring about twice as fast hot as cold.
     - serious
     - A CTAT current is added to the DAC reference, and bands are placed from the DCO bench at the corners and
       crossings.
     - The bias bench prints the reference current. The DCO bench runs once at both crossings outside CI
       (doc/crossings.md). The logic bench case at FCW 15.92 on a fast-hot model is not built yet.
   * - 8
     - A free-running 48-stage chain keeps the time step at a few picoseconds, so a transistor loop run takes
       hours.
     - serious
     - The chain is gated, open from fref until after fs, and a 100 ns slice of the whole deck is timed at each
       corner before the run plan is fixed.
     - The slices (7.8, 6.1 and 9.5 CPU seconds per simulated ns at tt, ss and ff) are recorded in
       doc/run_plan.md, and the loop bench takes the specification's fallback: a settling run on the fitted
       real-number model and an in-lock run on transistors. The loop bench prints ``cpu_s_per_ns``. The window
       measures raise an error below 16 reference cycles (tests/test_measure.py).
   * - 9
     - A half-cycle datapath leaves 9 ns for about 16 ns of logic at ss.
     - minor
     - The datapath runs on fs with one cycle from the samples to the code.
     - The logic bench checks the latency. The flow's slack rows are not built yet.
   * - 10
     - The planted integrator fault could not fail the unreachable case, and saturating every accumulator would
       break the modulo-32 phases.
     - minor
     - The fault is aimed at a case with the band overridden to its neighbour, and the wrapping accumulators
       are named.
     - Not built yet (the planted fault needs the band override and the rail rule).
   * - 11
     - The background LMS walks with the direct point off and drives the loop unstable.
     - minor
     - The LMS freezes while the spread or the direct point is off, and the gain is bounded to 25 % of its seed.
     - Not built yet (gain calibration).
   * - 12
     - A split FCW write steps the phase by 1 UI and drops lock.
     - minor
     - The fraction is shadowed and commits with the integer write, and the depth changes only at the top of the
       profile.
     - Not built yet (register block). The depth rule is in the spread generator.
   * - 13
     - A reference phase started at 0 parks fs on a DCO edge at an integer FCW.
     - minor
     - The reference phase starts at 0.5 UI.
     - The loop bench's in-lock run is at FCW 20.0 and prints ``transistor_fs_distance_ui``, the closest
       approach of fs to a ckv edge. At the lock point fs stands about 0.3 UI before the next ckv edge at tt
       (doc/run_plan.md).

Second review
-------------

These cases came from a second reading of the plan, with no simulation. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - About 12 K of drift after lock can rail the fine bank, since a target midway between bands and half the
       spread leave only 1.2 % of fine reach. The sequencer has no path back to band search, so the clock stays
       off frequency. A new FCW outside the present band ends the same way.
     - serious
     - The sequencer gets a path from tracking that changes band and reacquires when the fine code nears a rail
       or a new FCW needs another band.
     - Not built yet (sequencer). Model cases with a full temperature ramp and an FCW change are on the pending
       list.
   * - S2
     - A part at the fine_matching limit (0.1 LSB) adds 2.6 ps to a 2.0 ps budget, so it misses 4 ps while both
       rows pass. The 7 to 8 sub-unit step also swaps seven fingers for eight others.
     - serious
     - The model's spread error is run with the fine-bank weights of the worst mismatch sample, every sub-unit
       step included.
     - Not built yet (model bench). The case is on the pending list.
   * - S3
     - At ff an unreachable FCW (2 or 0) aliases modulo 32 during band search and locks near 1.7 GHz with no
       cal_fail.
     - serious
     - cal_fail is raised before the search for any FCW outside 16 to 20, and the bracket test stays for words
       inside it.
     - Not built yet (band search). Logic bench cases at FCW 0 and 2 with the fast-corner DCO table are on the
       pending list.
