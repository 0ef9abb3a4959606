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
       transistors at every corner (loop bench). The model bench's bandwidth and peaking rows at tt, ss and ff,
       with the gain forced 4 % high and low.
   * - 3
     - The spread error terms repeat with the profile and add linearly, and TDC quantisation can repeat with
       the profile and survive averaging.
     - serious
     - Gain calibrated to 1 %, a linear budget, and the model TDC offset stepped by 1/16 step in each averaged
       period.
     - The model bench's ``spread_error_ps`` at tt, ss and ff with the gain forced 1 % high and low, and
       ``spread_error_fixed_offset_ps`` without the offset steps. The row is not met (finding 21).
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
     - Logic bench: cold starts at FCW 16.25, 18.5 and 20.0 on the tables of tt, ss, ff and both crossings,
       and FCW 20.0 on a table whose band 31 tops out at 990 MHz (cal_fail, lock never asserted). The overlap
       row (``overlap_min_pct`` at 1 %) runs on the DCO bench.
   * - 7
     - A beta-multiplier DAC alone makes the ring about twice as fast hot as cold.
     - serious
     - A CTAT current is added to the DAC reference, and bands are placed from the DCO bench at the corners and
       crossings.
     - The bias bench prints the reference current. The DCO bench runs once at both crossings outside CI
       ('Crossings'). The logic bench cold-starts FCW 16.0, whose spread reaches 15.92, on the
       table of the fast-hot crossing (band 0, codes 140 to 158 over the profile).
   * - 8
     - A free-running 48-stage chain keeps the time step at a few picoseconds, so a transistor loop run takes
       hours.
     - serious
     - The chain is gated, open from fref until after fs, and a 100 ns slice of the whole deck is timed at each
       corner before the run plan is fixed.
     - The slices (7.8, 6.1 and 9.5 CPU seconds per simulated ns at tt, ss and ff) are recorded in
       the loop run plan, and the loop bench takes the specification's fallback: a settling run on the fitted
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
     - The planted fault integrator_wrap (tests/faults/integrator_wrap.patch) must fail the logic bench's
       case with the band overridden to its neighbour.
   * - 11
     - The background LMS walks with the direct point off and drives the loop unstable.
     - minor
     - The LMS freezes while the spread or the direct point is off, and the gain is bounded to 25 % of its seed.
     - Logic bench: with the spread switched off while locked, GAIN stays frozen, and it moves again once
       the spread is back. The model run with the direct point off for 16 periods is not built yet.
   * - 12
     - A split FCW write steps the phase by 1 UI and drops lock.
     - minor
     - The fraction is shadowed and commits with the integer write, and the depth changes only at the top of the
       profile.
     - Logic bench: 17.99 to 18.01 by two writes while locked, with lock held, and the unit cases of the
       register block. The depth rule is in the spread generator.
   * - 13
     - A reference phase started at 0 parks fs on a DCO edge at an integer FCW.
     - minor
     - The reference phase starts at 0.5 UI.
     - The loop bench's in-lock run is at FCW 20.0 and prints ``transistor_fs_distance_ui``, the closest
       approach of fs to a ckv edge. At the lock point fs stands about 0.3 UI before the next ckv edge at tt
       ('Loop run plan').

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
     - Logic bench: a 30 K ramp after lock on the DCO's measured drift, and an FCW change to another band,
       with lock regained through the search.
   * - S2
     - A part at the fine_matching limit (0.1 LSB) adds 2.6 ps to a 2.0 ps budget, so it misses 4 ps while both
       rows pass. The 7 to 8 sub-unit step also swaps seven fingers for eight others.
     - serious
     - The model's spread error is run with the fine-bank weights of the worst mismatch sample, every sub-unit
       step included.
     - The model bench puts the worst hand-over error of the fine bench's samples at every hand-over. The
       crossed steps inside a unit are not measured yet (pending list).
   * - S3
     - At ff an unreachable FCW (2 or 0) aliases modulo 32 during band search and locks near 1.7 GHz with no
       cal_fail.
     - serious
     - cal_fail is raised before the search for any FCW outside 16 to 20, and the bracket test stays for words
       inside it.
     - Logic bench: FCW 0, 2 and 23 on the ss and ff tables raise cal_fail before any lock.

Review of the first closed loop
-------------------------------

These findings came from reading the first landing (netlists, benches, loop plots, the pending list and the
sign-off configuration) with short runs at tt, and from one more reading of the changed plan (22 to 25).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - A band change moved the gate charge of the DAC legs onto nbias, and the bias filter held it. The fit deck
       ran 1.16 % fast with its code lines stepped from 0 at 5 ns, which is what the d_cosim outputs did at
       the start of the loop deck.
     - serious
     - The DAC legs are steered between the ring's mirror and a dump node, a replica of the mirror's input path, so
       no leg leaves saturation. While en is low the DAC current is parked in the dump, and the sequencer raises
       the DCO enable halfway through the bias wait, while fast still bypasses the filter.
     - The band_step bench at tt, ss and ff steps band 0, code 0 to band 12, code 79, band 15 to 16 and the
       enable, and fails when the frequency from 0.1 us differs from the held codes by more than 0.1 %
       (+0.0057 % at worst, ff). A fourth case drops fast, which moved the DCO by -0.54 % at tt before the
       bias block's filter switches got dummy switches and a sharp drive of their own, and +0.052 % at worst
       (ss) after.
   * - 15
     - The DCO fit deck read 1000.26, 1002.08 and 1002.11 MHz with maximum steps of 20, 5 and 2 ps.
     - minor
     - Every frequency figure uses a step that has converged to 0.05 %.
     - 'DCO', Time step gives the ring at tt, band 12, code 79 with maximum steps of 20, 10, 5 and 2 ps. The dco
       bench keeps 100 steps a cycle (10 ps up to 1 GHz), because 10 ps read 0.098 % slow at 1675 MHz. The
       band_step bench uses 5 ps, and the loop and model benches 10 ps, with the fit deck and the whole deck
       within 0.032 and 0.039 % of 2 ps at tt ('Loop run plan', Start in place).
   * - 16
     - The counter's second resampling flop sampled on the opposite ckv edge, leaving the first half a cycle
       to resolve (589 ps at ss and -40 C for fs within 1.3 ps of an edge).
     - serious
     - Two resampling flops on the rising edge, so the first has a whole cycle, and a third on the falling edge
       (finding 25).
     - The counter bench at ss and -40 C with fs on the ckv edge counts right, with the first flop settled
       628 ps after the edge and 372 ps of the cycle left ('Counter, reference buffer and output buffer', Timing).
   * - 17
     - The fine bank's hand-over errors share a sign, because every hand-over swaps the same 15 sub-unit
       fingers for 16 others.
     - serious
     - Partial filling of the next unit (DCO drawing work).
     - Designed with lvt fingers and an AOI21 and two inverters a group, and taken out again, because its 752
       decode devices made every DCO deck about seven times slower ('DCO', Partial filling). The fine bench
       measures one hand-over per unit, and fine_matching stands on the pending list with its figure.
   * - 18
     - The ring nodes, finger nets and mirror gates carry no wire estimate, and the extracted ring may run at
       0.45 to 0.8 of the bare schematic.
     - serious
     - A floorplan's estimate on every such net before the drawing, with the range rows held.
     - A floorplan's estimate on the ring nodes, the finger-group nets, the mirror gates, nbias, dsum and ckv
       met the range rows at tt, ss and ff in a copy of the schematic, but the loop bench missed model_agreement
       at ss with it (22.42 %), so the schematic does not carry it yet ('DCO', Floorplan). The drawing of the core with the partial-filling bank passed drc in one scratch sign-off
       run and read 0.84 to 0.85 of its schematic on dco_reach. It is not checked in CI (dco_layout).
   * - 19
     - The record of the crossings was cited but did not exist, and the passives were crossed against the transistors
       for the bias alone.
     - minor
     - scripts/crossings.py runs every block bench at four crossings, two of them with the passives crossed
       against the transistors.
     - ``make crossings``, recorded in 'Crossings'. Every measured row is met. The DCO bench, its runs now
       sized from the band below, meets the range rows at ff_rc_high too. The fine bench at ss_cold and
       ff_rc_high stopped on timing windows too short for its slower DCO (pending list).
   * - 20
     - The first CI took 67 minutes on 8 cores and would not fit 120 minutes on 2 cores once more benches land.
     - serious
     - CI prints each bench's CPU minutes and their sum, held under 200.
     - .ci/run prints each bench's CPU minutes and their sum (scripts/cpu_minutes.py), and fails when a
       run's CPU can't be read. The clean-clone CI run of commit f5c8999 took 39 minutes on 8 cores and
       180.4 CPU minutes, within the budget. A clean-clone run of commit 09be6ce held to two cores
       took 100 minutes (Loop run plan, Wall time).
   * - 21
     - The model loop leaves 6.7 ps of spread error at tt with the gain exact, against 4 ps.
     - serious
     - The model bench takes the error apart by source ('Design failures', Spread error by source). TDC quantisation is the largest
       term. A dither of the sampling instant with a finer TDC step came near 4 ps in the model only.
     - The model bench prints spread_error_ps at tt, ss and ff, with the gain forced 1 % high and low. The
       row stands on the pending list with its best figure and three recorded attempts.
   * - 22
     - With partial filling the binary carry inside the filling unit (16k + 7 to 16k + 8) becomes the worst
       crossed step.
     - serious
     - Every crossed step within 0.05 LSB with mismatch, by the choice of finger and a finer coding of the
       filling unit.
     - Not built. The partial filling was taken out for its simulation cost, and one finger of the chosen lvt
       kind carries 0.015 LSB, so the carry of 15 fingers would reach 0.057 LSB (1 sigma) ('DCO', Partial
       filling).
   * - 23
     - The spread budget used the planned LSB in place of the measured 300 to 357 kHz.
     - minor
     - The budget carries the mismatch term at the measured LSB, and the bank is designed to 0.05 LSB.
     - The model bench repeats the spread run with the worst hand-over of the fine bench's mismatch samples at
       every hand-over. The crossed steps inside a unit are not measured yet.
   * - 24
     - The in-lock run and its probe at three corners took 168 CPU minutes, and a step run and power would
       take the sum to about 325.
     - serious
     - A budget of 200 CPU minutes by bench, the logic's path into the deck cut first, and the in-lock and
       step runs side by side.
     - The loop bench runs the in-lock and step decks side by side. Cutting the logic's path saved about 5 %.
       A chgtol of 1e-12 in the deck, which leaves the step to the maximum step, brought it from 4.2 to 5.6
       to 3.7 to 4.3 CPU s/ns in CI, and the runs stop 3 ns after their last logged fs edge. The dco bench
       halved its CPU. A wake pulse ahead of the reference train starts the loop 13 ns sooner in each run,
       the dco bench measures fine code 128 only for the logic bench's tables, and the CPU sum no longer
       counts each planted fault's bench twice. The sum is 180.4 CPU minutes (CI run of commit f5c8999),
       98.3 of them in the transistor runs, still over their own 90, within the whole budget of 200.
   * - 25
     - With both resampling flops on the rising edge, the capture clock would race the count it captures.
     - serious
     - A third flop on the falling edge, so the count is captured half a cycle after it settles.
     - The counter bench prints the retiming setup and hold margins and the resampling setup margin at every
       corner ('Counter, reference buffer and output buffer', Timing).
   * - 26
     - The in-lock run could not start within 200 ppm while the offset of finding 14 was unexplained.
     - serious
     - The loop deck starts with its codes in place from the operating point, and the probe and its code
       correction are removed.
     - The loop bench prints the start frequency of both transistor runs and fails one that starts beyond
       200 ppm (-152.6 and -168.9 ppm at tt in CI's run of commit f5c8999, where the nearest integer code
       sits 131 ppm low). With maximum steps of 10 and 2 ps the whole deck ran 38 ppm slower and 38 ppm
       faster than the fit deck at the same code ('Loop run plan', Start in place).

Review of the calibrating loop and of every-edge averaging
----------------------------------------------------------

These findings came from reading the calibrating loop's landing with runs of the model and loop benches at tt
(27 and 28), from a review of the plan's TDC and logic changes (37) and from a review of every-edge averaging (39
to 42), and from the review of the landing's CI and of command words that the logic bench did not contain (29
to 36 and 38). Figures are from the clean-clone CI run of commit 4fa2df7, model fitted
to the schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 27
     - TDC quantisation is the largest spread term: with a uniform quantiser of one stage the model left
       11.2 ps at tt, with an ideal TDC 3.3 ps, and the step of 46 to 84 ps cannot be shortened by wider
       inverters.
     - serious
     - A 4-bit dither of the sampling instant, switched loads on the first window stage set by an LFSR in the
       logic and taken back out by the phase detector, and a detector that averages every edge in the chain.
     - dither_tb checks the LFSR's sequence and the subtraction against a known dither (a missing, doubled or
       reversed subtraction fails it). tdc_tb checks every edge at 24.5 and 11.8 stages a period. The tdc bench
       prints the dither step in stages, its smallest and largest code step and the edges in the chain at
       every corner (0.064 to 0.070 stage). The model bench's fit measures every code on the dither stage and
       fails on a step that does not rise (0.059 to 0.067 stage). It prints the spread error with the uniform
       quantiser with and without the dither (11.63 and 5.46 ps at tt), the newest edge against every edge
       (5.44 and 3.01 ps at tt) and an ideal TDC, at every corner. spread_error stays pending
       ('Design failures', Spread error by source).
   * - 28
     - With an ideal TDC the bow of the fine bank left 3.3 ps at tt against 1.3 ps without it.
     - serious
     - One background gain for each half of the spread's depth.
     - gain_calibration_tb trains each half's gain its own way and swaps them. The model bench prints the
       ideal TDC with and without the bow (2.11 and 1.51 ps at tt) and kdco_error_pct for each half, within
       0.17 % at every corner.
   * - 29
     - The training levels run the DCO up to 0.075 UI a cycle above the command word for about 19 us, near
       1003.75 MHz at FCW 20.0, while clk_out feeds the SoC.
     - serious
     - clk_out is held low by the output buffer's enable until the first lock (finding 35). The training
       levels stay.
     - As finding 35.
   * - 30
     - A failed calibration leaves the DCO running at a rail band, about 1106 MHz at FCW 21.5 on the ss table.
     - serious
     - The DCO is off in the failure state. It stops one reference cycle after clk_en falls, because the
       buffer's enable flops need ckv edges to close the gate, and a good word restarts from the bias wait.
     - The logic bench's unreachable cases check that dco_en is low from two cycles after cal_fail and that
       clk_en never rises (unreachable_*_disabled). sequencer_tb checks the order of the two enables.
   * - 31
     - The FCW register keeps five integer bits, so a write of 48 commits 16.0 and locks at 800 MHz.
     - serious
     - Eight integer bits, and the word check of finding 34.
     - registers_tb reads back 48 and 255 with eight bits. The logic bench writes 48 from reset and in lock
       (refused_word_tt_fcw48, refused_in_lock_tt_fcw48): cal_fail, the DCO off and no lock, then a good word
       locks again.
   * - 32
     - CI took 180 CPU minutes, 39 minutes on 8 cores and 100 on 2, and ``make test`` ran the logic bench twice.
     - serious
     - The transistor runs are placed from fits made at their own maximum step, a coarser step was timed and
       compared with the finer one (finding 38), and the logic bench runs once, inside the sign-off run.
     - ``make test`` runs pytest and the sign-off run. The CPU of the sign-off run is under 'Loop run plan',
       Wall time, and stays on the pending list.
   * - 33
     - The run plan named folders of one machine, and the loop and model benches imported each other.
     - minor
     - Commands name their output folders relative to the project. The block fits live in scripts/fit.py,
       which both benches import.
     - tests/test_model_bench.py imports the model bench in a fresh interpreter and checks that the loop bench
       is not loaded with it.
   * - 34
     - A fraction on integer 20 passes an integer check and locks at 1025 MHz with no flag.
     - serious
     - The committed 24-bit word is checked against 16.0 to 20.0 inclusive, and a word outside it sends the
       sequencer to its failure state. A refused word never reaches the loop, which keeps the last good one.
     - The logic bench writes 20.5 from reset and in lock, and word_limits_tt accepts 16.0 and 20.0 and refuses
       15 + 65535/65536 and 20 + 1/65536.
   * - 35
     - The band search probes bands far from the command word (band 16 near 1.02 GHz at tt), so holding the
       training below it cannot keep clk_out in range.
     - serious
     - The output buffer gates ckv with an enable that is resynchronised by two flops on the falling ckv edge,
       the second flop's slave being the gating latch, so clk_out changes only while ckv is low. The sequencer
       raises clk_en one cycle after the first lock and drops it whenever it leaves the closed-loop states.
     - The outbuf bench sweeps both enable edges over a ckv period and bisects each to the first flop's decision
       point at tt, ss and ff: no runt, stray or missing pulse, high times 487.6 to 505 ps. The logic bench
       checks clk_en through every cold start (cold_start_*_clk_en), the relock after a band-changing write
       (band_change_tt) and the unreachable and refused words; reset_tb covers clk_en.
   * - 36
     - Training at or below the command word leaves the fine bank's reach at FCW 16.0.
     - minor
     - The training levels stay as they are, and finding 35 keeps their frequencies off clk_out.
     - The cold starts at FCW 16.25 of the logic bench and the model bench's cold_start_us at every corner.
   * - 37
     - Scaling the whole direct code by the gain of the current half steps the code by 0.23 LSB where the
       profile crosses half depth.
     - serious
     - The direct code is piecewise linear and continuous, with its knot at half the current depth.
     - The model bench's spread cases at every corner. The spread_points testbench keeps the two points
       aligned with equal gains.
   * - 38
     - At 3.5 to 5.5 CPU s/ns, 530 ns of transistor runs a corner cost 93 to 146 CPU minutes, and comparing
       every figure against a finer step in CI would double that.
     - serious
     - A 100 ns slice and its fit were timed at 10, 15 and 20 ps at every corner (slice bench, outside CI), and
       the whole loop bench was compared once at 20 and 10 ps. A 20 ps step met the rates (2.7 to 3.1 CPU
       s/ns) but moved the deck up to 282 ppm from its fit, failed the start at tt and moved the ff spur by
       17 dB, so the runs stay at 10 ps and the budget does not close.
     - 'Loop run plan', Slices and the maximum step. .ci/run prints each bench's CPU minutes and each
       transistor run's against 25, and cpu_budget stands on the pending list with the measured sum.
   * - 39
     - The 64-cycle period lags the spread and carries the widths' quantisation, and every edge multiplies its
       error by up to 2.25.
     - serious
     - The normaliser filters K = P (FCW - s) over 16 blocks, with the duty offset beside it, and forms
       1/P = (FCW - s) / K every cycle.
     - The model bench's every-edge cases at every corner, with the period from the logic. tdc_tb checks every
       edge at 24.5, 15.9 and 11.8 stages a period, and 1/P from K against the block's from 11 to 26 stages.
   * - 40
     - A serial search for eight edges adds 60 to 80 gate levels to the one-cycle path.
     - serious
     - The sum of positions is one adder tree over the six position bits, the counts are popcounts, and a table
       of 1/N is multiplied by 1/P beside the tree, so one multiply follows it.
     - The flow bench on the routed layout (clean-clone CI of commit 6998219, SPEF from the flow's extraction):
       setup slack -88.66 ns at the slow corner and -15.47 ns at the fast one, from the samples to the
       sigma-delta's therm registers, so the whole path from the samples to the code, and not only the edge
       search, is more than five periods long at ss. A restructure of the path as one sum of products reached
       -48.79 ns before wires and did not land, because it slowed the logic and model benches in Icarus past
       their limits. The row stands on the pending list with its attempts ('Loop logic', Place and route and
       Timing restructuring; 'Design failures', Logic and model and Logic flow).
   * - 41
     - The gain of every edge depends on the half period's fraction of a stage.
     - serious
     - The chain is kept as it is, because moving tt's 8.08 stages away from 8 moves ff's 10.44 toward 11.
     - The model bench prints both detectors with the chain's step moved by 2 % either way at every corner
       (every edge 1.69 to 4.55 ps, the newest edge 4.25 to 7.89 ps). The jitter estimate at the worst command
       word is not built yet.
   * - 42
     - The preset period unwraps the farthest edge by many stages, and a block across a band change mixes two
       bands.
     - serious
     - The newest edge alone until K has been measured on the current band, and a band change clears K and
       starts a new block.
     - tdc_tb's band-change case. The lock rows from preset codes at every corner, whose window ends before the
       first K. The logic bench's relock after a band-changing write (drift_ramp_tt_band_change).

Review of the finer TDC, the output enable and the first drawing
----------------------------------------------------------------

These findings came from reading the landings of the finer TDC, the output enable, the word check and the first
DCO drawing, with the model bench at tt, ss and ff and the loop bench at ss rerun in a clean clone. The findings
on the fine bank's steps, the drawing, the CPU limit and the planted faults are kept with the parts that answer
them, and stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 44
     - model_agreement read 18.46 to 20.79 % at ss against 20 %. Over cycles 1 to 7 of the ss step run the
       transistor TDC read 0.68 stage below the true phase, the model 0.18, while the undithered cycle 0 agreed.
     - serious
     - The loop bench prints each cycle's dither code, the fs delay that it gave in the whole deck and the
       newest rising edge on the transistor TDC and on the model TDC at the same instant. They read the same
       stage on every dithered cycle at tt, ss and ff, so the chain and the dither were not the cause. The
       transistor run's first phase lay 0.49 stage from the middle of the step that its logic read, where the
       model was placed, so its readings crossed into the next step sooner. The model now starts where the
       transistor run's first phase lay within its step (sampling offset over both transistor runs), takes the
       start cycle's sample 4.3 ps early as the whole deck does from its operating point, and takes the dither
       stage's fitted delay a code.
     - The loop bench at tt, ss and ff (model_error_pct, and the sampling trace of each run): 14.08, 8.23 and
       9.76 % with the lvt finger (commit 4583c57), and at ss 18.47 to 10.57 % on the same waveforms with the
       first cut's finger and the start offset alone. 'Design failures', Loop and simulation, and 'Loop run
       plan', Model agreement.
   * - 45
     - The first drawing held the partial-filling bank, which the schematic did not carry, so LVS could not
       compare what the loop simulated, and its extraction ran at 0.84 to 0.85 of its schematic (dco_reach
       874.1 MHz at ss), with 69.0, 29.0 and 39.3 fF on x0, x1 and x2 from the coupling inside the folded ring
       devices and between neighbouring channel tracks.
     - serious
     - layout/dco.tcl draws the schematic's bank and the three stages side by side, one column each, with the
       gate rows facing a gap that holds two met2 lanes 2 um apart, which brought x0, x1 and x2 to 57.4, 20.2
       and 22.9 fF. The drawn core still read 0.87 of its schematic (983.9 MHz at ss), and the wiring on x0 cut
       the fine range, so the bands were recentred on the extracted netlist at tt, ss, ff and the two
       crossings: starving mirrors at 12 times the diode in place of 11.25 and no fixed load on x0. The benches
       and the loop simulate the extraction with its parallel fingers merged (scripts/merge_parallel.py), and
       the loop's gains come from the fits of that netlist ('DCO', Bands for the drawn core, Layout).
     - dco_reach 1103.1 MHz at ss with drc, lvs, pex and the therm_short fault in signoff/dco.toml (SIGNOFF PASS,
       commit 9437d55). The dco bench on the extracted core: f_low 698.9 MHz at ff, f_high 1082.2 MHz at ss,
       overlap 2.76 % at ff, and 1.44 % and 777.0 MHz at the crossings ('DCO', Results). The loop bench on it
       at tt, ss and ff ('Loop run plan', Model agreement).
   * - 46
     - The sign-off run of the finer TDC took 267.9 CPU minutes, 56 minutes on 8 cores and 140 on 2, against
       CI's 120 minutes on its 8-core machines, so a budget for 2 cores cannot be met at the 10 ps step that the
       transistor runs need, and it is not the limit that binds.
     - minor
     - cpu_budget stays on the pending list with its best figure, and the whole run, with the drawn core in the
       loop, is held within 80 minutes of wall time on 8 cores, every new bench running beside the in-lock runs.
       CI prints the CPU of each bench and of each transistor run, and its wall time.
     - The clean-clone CI of commit 26896e1 on 8 cores, with the extracted core in every bench and the loop: 29
       minutes 27 seconds and 147.0 CPU minutes, the in-lock runs 15.9 to 16.9 CPU minutes ('Loop run plan',
       Wall time). cpu_budget stays on the pending list.
   * - 47
     - The sub-unit MSB fault was to move spread_error, which misses at every corner without it, so its catch
       could not be told from the design.
     - minor
     - The circuit fault that must move a model row aims at a met row through a slip in a block that the model
       bench fits, and reruns only the model bench: tdc_dither_msb_width draws the eight units of dither bit 3
       at the width of that bit's driver (3.36 um) in place of the 0.84 um unit, so the fitted step from code 7
       to 8 reads 1.16 to 1.32 stages, and the part that the detector does not take out reaches the loop as a
       sampling error of about one stage on every cycle with bit 3 set. The sub-unit MSB fault waits for
       spread_error to be met ('TDC', Planted fault).
     - The fault in CI's signoff run (fails = spec:bandwidth): bandwidth 1.151, 1.129 and 1.869 MHz at tt, ss
       and ff with the patch against 2.091, 1.884 and 1.808 without it (model bench in a patched copy). With the
       loop's four cycles of latency the fault lifts the peaking instead (1.54 to 1.65 dB against 1.5 from the
       logs of the patched copy in the clean-clone CI of commit 717912b), so it now aims at spec:peaking.
   * - 48
     - The ss in-lock run read 282.7 ppm over its 16 cycles against 22.4 ppm in the model's settling run, so
       the transistor loop seemed to wander about one TDC step where the model wandered a tenth of that.
     - minor
     - The two figures came from different runs. The in-lock run starts at the fitted integer code, within
       200 ppm of 1 GHz, with the integrator at zero, and the tracking gear pulls that error in over its 16
       cycles. The settling run is read 0.8 us after its step. The loop bench now runs the model from the
       in-lock run's codes, first phase and dither seed for the same cycles, and prints the phase error's rms,
       peak and drift on both.
     - The loop bench's in-lock comparison at tt, ss and ff (in_lock_transistor_* and in_lock_model_*).
       'Real-number model', In lock.

Review of the drawn core, the flow and the power bench
------------------------------------------------------

These findings came from reading the routed flow of the single-cycle logic, its timing and its power. Findings
54, 56 and 61 (power and the flow's time) belong to the shared multiplier and the clock gating, and finding 59
to the fine-bank weight calibration; they are answered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 53
     - The sample-to-code path cannot be met in one cycle: about 108 ns at ss_100C_1v60 on the routed layout
       (setup -88.66 ns), and 67.4 ns before wires after the best single-cycle restructure.
     - serious
     - The loop datapath is a pipeline of four fs cycles: the edge search, the fraction, the detector and the
       code (Loop logic, Pipeline). Only what depends on the current samples lies on the path; the reference
       phase, the dither delay, 1/P, the table of 1/(N P), the code base and the gains' products come from
       registers. Both gears are set for four cycles: α = 15/128 and ρ = 13/8192 in tracking (LOOP reset
       16'hdd7f), 9/64 and 1/128 in acquisition.
     - `make early-timing` prints each stage's worst slack (flow/stages.tcl); setup_slack at both corners on
       the routed layout (flow bench). The model bench's bandwidth, peaking and cold start at tt, ss and ff, the
       logic bench's lock cases, and the model step run against the discrete loop at latency 4
       (tests/test_model_bench.py, within 0.05 UI over 20 cycles, where half the loop gain moves it by 0.1 UI).
   * - 55
     - The band check crossed from fs to fref through about 25 ns of logic (-10.27 ns at ss).
     - serious
     - The sequencer runs on fs, every word between fref and fs goes from a register into a register, and the
       band check's product of the FCW step and the gain is a serial multiply of 11 cycles, during which the
       sequencer holds its decision on the write (Loop logic, Clock domains and Sequencer).
     - The early timing's band_check row and the flow's slack at both corners; sequencer_tb (the hold during
       the check) and system_tb (every band check answer equal to the one-cycle formula).
   * - 57
     - No three-way cut of the single-cycle path fits a stage, and a product cannot hold a register inside it
       while the flow does not retime.
     - serious
     - Four stages, not three: a fifth stage would have fitted the mean's 1/(N P) product, but the discrete loop
       leaves 0.0511 UI at five cycles against the 0.03 UI lock budget ('Design failures', Loop pipeline).
       1/(N P) is a registered table of three rows beside the edge search; each stage holds one sum of
       products; products of slow values are two half products registered before their sum; the flow maps
       without the kit's full-adder cells, because ABC built ripple carries from them, and its delay target
       changed nothing.
     - The early timing of each stage (Loop logic, Place and route); setup_slack on the routed layout.
   * - 58
     - Values of one edge must travel with it down the pipeline; one cycle off in the reference path gives 5 to
       12 ps of spread error and pulls the trained gain, and the neighbouring edge's dither leaves 0.41 stage
       rms.
     - serious
     - The reference phase is formed in stage 1 beside the samples, and that edge's count, dither delay, 1/P
       and spread sample move down with it. The reference accumulator takes each spread sample four cycles
       after the direct point, the number of registers between the direct point and the DCO, which puts the
       detector a + D - 1 = 7 cycles after the direct point.
     - latency_tb and spread_points_tb count both paths exactly; the model cases of the logic bench sweep the
       reference delay over 3, 4 and 5 cycles, where one cycle off must read over 4 ps
       (model_spread_delay_one_cycle_off); dither_alignment_tb runs an ideal TDC apart from the dither and
       holds the detector within 1/32 stage, while a copy patched to the neighbouring edge's dither fails it;
       the model bench's gain accuracy against the fitted gain at tt, ss and ff.
   * - 60
     - 1/P moves every cycle with the spread, and a refresh every 16 to 64 cycles costs 0.57 to 2.8 ps at ss.
     - serious
     - 1/P = (FCW - s) / K is formed for every edge as two half products registered before their sum, from the
       edge's own FCW less its spread sample three cycles ahead, and travels with the edge.
     - The every-edge cases of tdc_tb (normalizer_every_edge_*, normalizer_reciprocal_sweep) and the model
       bench's every-edge spread cases at tt, ss and ff, with the period from the logic.

Faults found in the pipelined logic
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 62
     - A release normalised on the 25-stage preset until its first block: 1041 ppm at ss.
     - serious
     - The period is measured with the loop held and kept at release.
     - Settling runs from ±0.4 UI; normalizer_held_loop.
   * - 63
     - Hold on the TDC samples was timed from 1 ns; they change 96.6 ps after fs.
     - serious
     - The SDC times hold from 0.09 ns.
     - hold_slack; tdc_q_arrival.
