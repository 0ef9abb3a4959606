# Loop logic

The loop datapath runs on fs, the sampling clock. It is a pipeline of four fs cycles: the TDC and counter samples of fs edge n reach the code registers at edge n + 4 (Pipeline, below), so the loop has four reference cycles of latency and its open-loop gain is H(z) z^-4 / (z - 1), with H the PI filter. The PI output is a frequency correction in UI per reference cycle. It is scaled by the normalisation gain G = f_ref / K_DCO into fine-code LSBs, so the loop gain depends only on the digital coefficients.

pll_top is the module that the SoC instantiates. It wraps pll_core with the register block, which runs on fref, and with the sequencer, the band search, the gain calibration and the lock detector, which run on fs beside the datapath. Outside the closed-loop states pll_core is held in reset, and its preset band and code then drive the DCO, which is how the search and the gain seed steer it. Its TDC period measurement has a reset of its own and runs through those states, so the loop starts on a period measured on its band.

## Modules

| Module | Function |
|---|---|
| pll_core | top of the datapath and its pipeline registers, reset synchroniser, loop start, reference accumulator, code base, normalisation and direct point |
| tdc_decoder | three-tap majority filter on q, most recent rising and falling edges, the two half-periods, count and position sum of every edge |
| tdc_normalizer | period from 64 cycles of half-periods, reference period in stages filtered over 16 blocks, reciprocals by a sequential divider, 1/P of every edge |
| tdc_fraction | stages 1 and 2 of the fraction: the table of 1/(N P), and eps of the newest edge or the mean of every edge |
| dither | 16-bit LFSR, the 4-bit sampling dither of the next fs edge and the dither of the current one |
| phase_detector | phase error of one edge against its reference phase, continuity near a wrap, slip count and saturation |
| loop_filter | PI with acquisition and tracking gears and a saturating integrator |
| spread_generator | triangle profile and its depth |
| sigma_delta | first-order modulator on the code fraction, thermometer and sub-unit split |
| pll_top | top of the logic, reset synchronisers, crossings between fref and fs, preset multiplexer, band check on FCW writes |
| registers | register port on fref, shadowed FCW fraction, range check of the committed FCW |
| sequencer | start-up and mode states on fs, output buffer enable |
| serial_multiplier | signed shift-and-add product, a few multiplier bits a cycle, for the band check |
| band_search | coarse band from counts over 32 cycles, rail check |
| gain_calibration | gain seed by counting, sign-sign LMS on a training step, and on the spread with one gain for each half of its depth |
| lock_detector | lock, loss of lock, and the fine-code rail watch |

## Ports of pll_top

| Port | Direction | Description |
|---|---|---|
| fref | input | reference from refbuf, clock of the registers |
| fs | input | sampling clock, fref through the window delay, clock of the sequencer and the datapath |
| rst_n | input | asynchronous reset, released through a two-flop synchroniser in each domain |
| reg_addr[3:0], reg_wdata[15:0], reg_we | input | register write on the rising fref edge |
| reg_rdata[15:0] | output | combinational read of reg_addr |
| q[47:0] | input | TDC samples |
| count[4:0] | input | retimed counter |
| bias_fast | output | bias filter switch closed, registered on fs |
| dco_en | output | DCO enabled, registered on fs |
| band[4:0], therm[15:0], sub[3:0] | output | DCO controls |
| dither[3:0] | output | TDC sampling dither of the next fs edge, registered on fs, 0 through reset |
| lock, cal_fail | output | status, registered on fref from fs flops |
| clk_en | output | enable of the output buffer, registered on fs, low from reset until the first lock |

## Clock domains

fs is fref delayed by a few nanoseconds, and static timing treats the two as related clocks. Only the register block runs on fref. Every signal that crosses between the domains goes from a flop of one straight into a flop of the other, with no logic between. The fref to fs path has only the window delay to settle, and the other direction is kept bare as well, so that every decision is timed within one domain.

The crossings are:

- from fref to fs, the committed FCW, its write strobe and step, the refusal, the CONTROL bits, SPREAD, LOOP and BAND
- from fs to fref, lock and cal_fail for the pins, and the sequencer state, the band and the gain for the reads

The one-cycle write strobe crosses as a plain flop, because both clocks run at one rate and each fref pulse is caught by exactly one fs edge. The band pins come through pll_core's reset multiplexer, so they are registered on fs before they cross. The sequencer takes lock one cycle after the fref lock output, so clk_en never rises ahead of lock on the pins.

The spread scale, the training step and the loop gains enter the sample-to-code path of pll_core from registers, and only what depends on the current samples lies on it (Pipeline, below).

## Clock gating

The logic's power follows its flops, each of which burns about 2.3 µW at tt in its clock pin and its share of
the tree whether or not its data moves. Every bank that updates less often than every cycle is therefore clocked
through rtl/clock_gate.sv, which is the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) in synthesis and
the same latch and AND in simulation, and the flow's clock tree buffers each gated clock. A gate's enable comes
from flops of its own clock and passes the latch while the clock is low, so it acts like a flop enable and
cannot cut a pulse. Where a bank used to load every cycle from slow operands, its enable compares the operands
with the copy that the bank last took, and a bank whose reset value is not the function of its reset operands
is clocked once after reset.

| Bank | Flops | Enable | Open in lock with the spread on |
|---|---|---|---|
| register port, every register loaded by a write | 126 | reg_we | never |
| fs copies of the register words (pll_top) | 86 | a write at the last fref edge, from a flop on fref | never |
| band check's code and prediction | 43 | FCW write strobe or the product's end | never |
| serial multiplier | 68 | start or busy | never |
| band search and its target | 124 | search running | never |
| gain seed and its divider | 78 | seed running | never |
| gain, lower gain and their bounds | 66 | end of the seed, or an update | once a profile (512 cycles) |
| training step | 12 | training, or a register away from rest | never |
| spread correlation sums, one for each half of the depth | 24 + 24 | update, or the sample in that half | about half the cycles each |
| gain times the gear gains | 107 | gain or LOOP moved | once a profile |
| knot of the two gains | 89 | depth or scale moved | never |
| profile scale | 17 | zero profile sample | once a profile |
| FCW anchor | 21 | loop not running | never |
| loop filter's hand-over factor | 46 | LOOP or the gear moved, once after reset | never |
| normaliser's divider | 94 | a division running, or the block's last cycle | 39 cycles in 64 |
| normaliser's divisor | 22 | a division starting | 4 in 64 |
| normaliser's block registers | 71 | the block's end, or a division's | 3 in 64 |
| normaliser's measured period and 1/P | 17 | end of the reciprocal's division | 1 in 64 |
| K, the duty offset and 1/K | 65 | the filter's update, or 1/K done | 2 in 64 |
| K's half products | 59 | two cycles after their operands load | 4 in 64 |
| 1/N rows of the 1/(N P) table | 64 | table base moved | never |
| lock detector's rail and lock counters | 22 | counting, or away from rest | never |
| sequencer's cycle count | 8 | a state that counts | never |

The widths are the flops of the flow's synthesis of commit d97ff20 (1353 of its 2702 flops on 25 gates); the
rates were counted in system_tb at tt, ss and ff. The pipeline, the accumulators, the spread path, the
sigma-delta and the every-cycle 1/P stay on fs. So do the loop coefficients (G(α + ρ), Gρ and G Δα) and the
loop filter's ρ, which load through an enable in the cycle after their products or the gear move: they start
the code stage's and the integrator's paths, and behind a gate they start them later by the gate's delay
('Design failures', Logic power). In simulation an asynchronous reset acts only at its falling
edge or a clock edge, so a unit testbench gives rst_n a falling edge: a gated bank whose enable is low would
otherwise never take its reset value.

## Registers

All registers are 16 bits, written on the rising fref edge while reg_we is high. Bits not listed read 0 and ignore writes.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] spread enable, [2] direct point enable, [3] calibration enable | 4'b1101 |
| 1 | FCW_FRACTION | [15:0] fraction of the FCW, held in a shadow until the integer write | 0 |
| 2 | FCW_INTEGER | [7:0] integer of the FCW. A write commits it and the shadowed fraction at one edge | 20 |
| 3 | SPREAD | [15:0] depth in 0.01 % of the FCW | 50 |
| 4 | LOOP | tracking gains, see below | 16'hdd7f |
| 5 | STATUS | read only: [0] lock, [1] cal_fail, [7:4] sequencer state | |
| 6 | BAND | read: [4:0] band in use, [8] override. Write: [4:0] band, [8] override | override 0, band 16 |
| 7 | GAIN | read only: normalisation gain, 10 integer and 6 fraction bits | 13312 (208) |
| 8 to 15 | | writes change nothing, reads return 0 | |

FCW_FRACTION and FCW_INTEGER read the committed word, not the shadow. A write to STATUS or GAIN changes nothing.

The committed word of 24 bits is checked against 16.0 to 20.0 inclusive, fraction included. A word outside the range is refused. It still reads back as written, but it sends the sequencer to FAIL and never reaches the loop, which keeps the last accepted word. Refusing it in the register block avoids one loop cycle on the low 21 bits of the word before the sequencer stops the loop. For example 16.0 and 20.0 are accepted, while 15 + 65535/65536, 20 + 1/65536, 20 + 32768/65536 and 48 are refused.

| LOOP bits | Field | Reset |
|---|---|---|
| [3:0] | α mantissa, tracking | 15 |
| [7:4] | α shift, tracking | 7 |
| [11:8] | ρ mantissa, tracking | 13 |
| [15:12] | ρ shift, tracking | 13 |

The gain is mantissa / 2^shift, so the reset value gives α = 15/128 and ρ = 13/8192, the pair of the architecture's latency table for four cycles (Loop filter, below). The acquisition gains (α = 9/64, ρ = 1/128) are fixed in pll_core, because both pairs do not fit one register.

The spread depth acts as a scale on the generator's profile, which is already FCW × 0.5 % limited to keep FCW - depth at or above 15.92. A depth of 50 or more gives that profile unchanged, and a lower depth scales it by depth × 1311 / 2^16. Depths above 0.5 % are not possible, since they would take FCW 16 below 15.92. The new scale is taken only where the profile sample is zero, at the top of the frequency profile.

A BAND write with the override bit set puts the written band on the DCO at once while the loop runs (ACQUIRE to SPREAD), and every following search loads it without counting. The loop keeps its integrator and fine code through the change, so it relocks on the new band when the target lies in its fine range and runs into a rail otherwise. Clearing the override returns a running loop to the band of the last search. In FAIL the DCO is disabled and the band output stays at the failed band whatever BAND holds.

## Sequencer

| Code | State | Leaves when | dco_en | Other outputs |
|---|---|---|---|---|
| 0 | RESET | at once, unless CONTROL.enable is 0 | 0 | |
| 1 | BIAS | after 100 reference cycles (2 µs) | 1 from cycle 50 | bias_fast |
| 2 | START | after 8 cycles | 1 | |
| 3 | SEARCH | the band search is done, and with the calibration disabled a period is measured on its band | 1 | band search runs |
| 4 | SEED | the gain seed is done and a period is measured on the band | 1 | gain seed runs |
| 5 | ACQUIRE | after 100 cycles (2 µs) | 1 | loop runs, acquisition gear for its first 32 cycles |
| 6 | CALIBRATE | the training LMS is done | 1 | loop runs, training step on both points |
| 7 | TRACK | CONTROL.spread enable is set | 1 | loop runs, lock detector armed |
| 8 | SPREAD | CONTROL.spread enable is cleared | 1 | loop runs, spread on, background LMS, lock detector armed |
| 9 | FAIL | an accepted FCW write (to BIAS), or CONTROL.enable cleared | 0 | cal_fail, band and fine code held at the failed values |

The seed counts with the loop open, so it runs before acquisition, and acquisition then uses the seeded gain. The loop is closed only once the normaliser holds a TDC period measured on the band in use (period_ready). The seed's 3.1 µs on the searched band always give one, while without the seed the search holds its band for a block of 64 cycles and the division. With the calibration disabled SEED and CALIBRATE are skipped, and CALIBRATE is also skipped while the direct point is off. The paths back to the search all go through START, where the search request falls and the band search clears:

- a committed FCW write in ACQUIRE, CALIBRATE, TRACK or SPREAD whose predicted fine code lies within 8 LSB of a rail. The prediction is the fine code at the write minus the FCW step times the gain. The product takes 11 cycles on the serial multiplier and the subtraction and the rail compare one each, so the answer arrives 14 cycles after the write reaches fs. The sequencer holds its decision until then, while the loop already runs on the new word. A later write restarts the check. A write that stays in fine reach leaves the loop running. Its step enters both points like a spread sample, so the code moves by G times the step four cycles after the write reaches the direct point, and the reference accumulator takes the new word at the same time.
- the fine code within 8 LSB of a rail for 64 cycles in TRACK or SPREAD.
- any FCW write during SEARCH or SEED.
- an accepted FCW write in FAIL, which goes through BIAS first (see below).

A search that fails at a rail band, and a refused FCW in any state, send the sequencer to FAIL at the next edge. Further refused words keep it there.

CONTROL.enable cleared sends every state to RESET. lock is asserted only in TRACK and SPREAD.

dco_en rises halfway through BIAS, while bias_fast still bypasses the bias filter, because switching the DCO's DAC on moves charge onto the mirror gates, which the filter would otherwise hold into the band search. The DCO is off in FAIL, so an accepted FCW write leaves FAIL for BIAS rather than START, and the retry repeats the whole 2 µs bias wait with the same enable at cycle 50. On the way into FAIL or RESET, dco_en falls one cycle after clk_en, because the output buffer's enable flops close the gate on ckv edges and would hold a stopped DCO's last state.

clk_en enables the output buffer, which applies it only while ckv is low. It rises one cycle after lock is first asserted in TRACK or SPREAD, and it then stays high for as long as the sequencer stays in ACQUIRE to SPREAD, even if lock falls. It falls at the edge where the sequencer leaves these states (a return to START, FAIL, or RESET with CONTROL.enable cleared), and it rises again only at the next lock. clk_out is therefore held low through the band search, the seed and the training, which run the DCO away from the command word.

| Cold start, tt targets of the model | Time |
|---|---|
| Bias wait | 2.0 µs |
| START | 0.16 µs |
| Band search, six counts of 37 cycles | 4.5 µs |
| Gain seed, two counts of 66 cycles and the division | 3.1 µs |
| Acquisition | 2.0 µs |
| Training LMS, 15 updates of 64 cycles | 19.2 µs |
| Lock detection | 0.32 µs |
| Total, reset release to lock | 31.4 µs of 50 µs |

## Band search

Each count runs the DCO at fine code 128 for 4 settling cycles and then sums the count differences, modulo 32, over 32 cycles. The target is 32 (FCW - depth / 2), with the depth taken from SPREAD as above, whether or not the spread is on. The first probe is band 16, and five binary steps keep a band bit when its count is below the target. The pair of bands that straddles the target then gets its missing count (band B + 1 when the last probe at B was below the target, band B - 1 otherwise), and the band whose count is nearer the target is kept.

A search that ends at band 0 or 31 makes one more count at the fine code that moves toward the target (code 0 when the mid-scale count is below it, 256 when above). The target must lie between that count and the mid-scale count, or the search fails, and the band and code stay at that count while the sequencer holds FAIL. The other end of the bracket follows from the mid-scale count, so it is not counted.

The search also fails before any count for an FCW below 16 or above 20 (band 0 at code 256, or band 31 at code 0, is then held). In pll_top the register block refuses such a word first, so only band_search_tb reaches that check.

## Gain calibration

The gain is G = f_ref / K_DCO in LSB per UI per cycle, with 6 fraction bits, the unit of pll_core's gain port. The seed holds the DCO at fine codes 64 and 192, 2 settling cycles and 64 counted cycles each, and divides 64 × 128 by the phase lost between them. The count of each window is exact to within one UI, so at 39 UI (the tt targets) the seed can be up to 5 % off. A drop below 8 UI keeps the previous gain.

The seed sets the bounds, ±25 % of itself, and every later update is clamped to them. The training LMS adds a two-level step to both points through the same path as the spread, 32 cycles at the lower level and 32 at the upper one. The levels are -0.075 and +0.175 UI per cycle, 1/4 UI per cycle apart (G/4, about 40 LSB) and centred on 0.05 UI per cycle, the middle of the 0.5 % spread at FCW 20. The fine bank's bow makes the LMS settle on the mean slope between the two codes it works at, so with the levels centred on the spread's middle it settles on the local slope there, which is the gain the direct point needs. The training takes the code about 12 LSB beyond the spread's codes on either side. The phase error is summed over each period, with a plus sign at the upper level, where the frequency is lower. A gain that is too low leaves the DCO short of the step, so the sum comes out negative, and the gain is then raised by one step size, or lowered when the sum is positive. The step size is G/32 for the first 2 updates and halves every 2 updates down to G/1024, and the training ends after 15 updates (960 cycles), which together can move the gain by 12.7 %.

We chose the step size, the schedule and the amplitude on a discrete model of the loop with a quantising TDC (numpy, outside the repository). Over seed errors of ±6 % and 8 TDC offsets, the trained gain was within 0.49, 0.54 and 0.77 % of the true value at TDC steps of 0.04, 0.06 and 0.085 UI. An amplitude of 3/16 UI per cycle gave up to 1.45 % at 0.085 UI.

In SPREAD the same rule runs in the background on the spread profile, with the sign of its slope in place of the step, a sum over 512 cycles and a step size of G/1024. There are two gains there, one for each half of the spread's depth, both seeded and trained as one until the background starts. Cycles whose spread sample is at or above the knot, half the current depth, go into the lower half's sum, and the others into the upper half's, and both gains are updated at the end of each profile period. Every update is frozen while the spread or the direct point is off, and both gains keep the bounds of the seed.

The direct code is piecewise linear and continuous in the spread s: G1 s up to the knot s_k, and G1 s_k + G2 (s - s_k) beyond it. Scaling the whole direct code by the gain of the current half would step the code by about 0.23 LSB where the profile crosses the knot, twice a period. The loop's correction, the training step and FCW changes are scaled by G1 alone. The GAIN register reads G1.

The training centre is fixed. At FCW 16 the spread's middle is 0.04 UI per cycle, and a smaller SPREAD depth moves it lower still. From the fitted bow at ff (4200 ppm over 128 LSB) we estimate 0.27 % of gain error at FCW 16 and 0.66 % at half the depth at FCW 20, which the background LMS then removes at G/1024 a profile period. Both figures are calculations, not runs, because the model bench runs FCW 20 only. The training used to step from the loop's code toward mid-scale, so at ff (code 133 of band 7) it trained on codes 93 to 133 while the spread runs from 133 to 149, and the calibrated gain read 4.06 % off the gain mid-profile in CI's model bench (commit 1078c81).

## Lock detector

| Event | Rule |
|---|---|
| lock | 16 consecutive cycles with the phase error within 4 TDC steps (reciprocal / 64 in 1/1024 UI) |
| loss of lock | 4 consecutive cycles beyond 0.25 UI, or 64 cycles with the fine code at 0 or 256 |
| rail return to the sequencer | 64 cycles with the fine code below 8 or above 248 LSB |

The lock count restarts after the code leaves a rail where it timed out, so the loop must hold 16 good cycles off the rail before lock returns.

## Ports of pll_core

| Port | Direction | Format |
|---|---|---|
| fs, rst_n | input | rst_n asynchronous, active low, released on fs |
| measure_rst_n | input | reset of the TDC period measurement, asynchronous, active low, synchronised inside; pll_top gives it the chip's reset, so it is not reset with the loop |
| q[47:0] | input | q[i] = ckv(t_fs - d0 - (i + 1) step) |
| count[4:0] | input | ckv rising edges up to the first one after fs, modulo 32 |
| fcw[20:0] | input | 5 integer and 16 fraction bits |
| preset_band[4:0] | input | band shown through reset and registered from then on |
| preset_code[16:0] | input | fine code, 9 integer and 8 fraction bits |
| preset_integrator[23:0] | input | signed, UI per cycle, 18 fraction bits |
| gain[15:0] | input | G1 in LSB per UI per cycle, 10 integer and 6 fraction bits: the loop, and the spread above the knot |
| gain_lower[15:0] | input | G2, the same format, the spread beyond the knot |
| preset_period[11:0] | input | TDC period in stages, 6 fraction bits, used before the first measured block |
| preset_reciprocal[15:0] | input | 1 / preset_period in 1/stages, 18 fraction bits |
| spread_en, direct_en | input | spread on, direct point on |
| spread_scale[16:0] | input | scale of the spread profile, 65536 for the generator's depth |
| training[15:0] | input | signed training step in UI per cycle, 16 fraction bits, added to the spread on both points |
| track_gains[15:0] | input | tracking gains in the LOOP register layout |
| band[4:0], therm[15:0], sub[3:0] | output | DCO controls, registered on fs |
| phase_error, eps, period, integrator, fine_code, spread, running | output | for benches and the calibration; phase_error is registered at the end of stage 3 and eps at the end of stage 2 |
| reciprocal, tracking | output | 1 / period in use for the lock threshold and the dither, tracking gear |
| spread_knot[15:0] | output | half the current depth, UI per cycle, 16 fraction bits |
| dither[3:0] | output | TDC sampling dither of the next fs edge |
| period_ready | output | a period measured on the band shown since the last band change |

pll_top presets 25 stages, which no released loop uses, because the sequencer waits for period_ready. The reciprocal of the preset is an input because the sequential divider needs 8 cycles. The wrapper computes it from its PERIOD parameter, which stands for the period that the logic holds when it is released.

## Fixed-point formats

| Signal | Format |
|---|---|
| reference phase | unsigned, 5 integer and 16 fraction bits, wraps modulo 32 |
| eps | unsigned, 10 fraction bits |
| phase error | signed, 15 bits with 10 fraction bits, saturating at -16 and 16 - 2^-10 |
| integrator | signed, 22 bits with 18 fraction bits, saturating at ±8 UI per cycle (the port carries it in 24 bits) |
| spread and depth | unsigned UI per cycle, 16 fraction bits |
| fine code | unsigned, 9 integer and 8 fraction bits, saturating at 0 and 256 |
| period | unsigned stages, 6 fraction bits |
| reciprocal | unsigned 1/stages, 18 fraction bits |

The code is preset_code - G (y - s + ΔFCW), with s the spread plus the training step when direct_en is high and 0 otherwise, and ΔFCW the change of the FCW since the loop started. The reference accumulator adds FCW - s four cycles after the direct point forms it. Below the code's limits the code is linear in the phase error e:

    code = preset + G D + E - G I - G (α + ρ) e

with D the direct point and FCW change, E the lower half's term and I the integrator before e. Only the last term waits for e; the rest is the code base, formed from registers (Pipeline, below). The first logic clamped y - s + ΔFCW to ±8 UI per cycle before G; that clamp only ever met codes beyond the rails, and the code's own limits now stand alone.

## Pipeline

The code formed from the samples of fs edge n is registered at edge n + 4. Each stage does one of the four parts of the path, and every value that belongs to a sampled edge travels down the stages with it.

| Stage | Work on the path | Beside it, from registers |
|---|---|---|
| 1 | edge search on q: newest rise and fall, half periods, edge and falling counts, position sum | the edge's reference phase (the accumulator), count, dither delay in UI (dither × 1/P), 1/P; the table of 1/(N P) for three edge counts |
| 2 | fraction: eps of the newest edge, or the mean of every edge as one sum of products | the reference phase less the count plus the dither delay |
| 3 | phase detector: error, continuity near a wrap, slips, saturation | |
| 4 | code: the code base less G (α + ρ) e and the integrator's last increment, with the sigma-delta's residue in the same sum; limits and thermometer | the integrator's update, the next cycle's increment G ρ e |

Only what depends on the current samples lies on the path. The table of 1/(N P) holds the three edge counts from one below the last count seen, because a chain of 48 stages holds the same number of half periods give or take one; a count outside it uses the newest edge for that cycle and moves the table. The mean is

    ((Σp + N + N/2) / (N P) + F δ / (N P) + (F - 2 Σm) / (2 N)

formed as one sum of products, with F δ / (N P) from a table an edge old: that term is about 0.02 UI, so 12 bits of each factor and one cycle's age are enough.

The code base is formed over three registers from the direct point: the direct point and the lower half's excess, their products with the gains, and the base. The gain times the integrator is formed as two half products registered before their sum, so it is two cycles old at the base, and the base takes off the integrator's increments since then: G ρ e of the last two errors, with the gear change's hand-over, formed from each error as it leaves stage 3. The gains' products with the normalisation gain are registered for each gear, and the next cycle picks the gear of the cycle after it.

Products whose operands change slowly (the scaled profile, the knot, the spread depth, the reference period K, 1/P from FCW - s and 1/K) are two half products registered before their sum. 1/P = (FCW - s) / K is formed for every edge that way, from the edge's own FCW less its spread sample three cycles ahead.

| Path | Registers |
|---|---|
| q and count to the phase error | 3 (stages 1 to 3) |
| q and count to therm and sub | 4 (the sigma-delta's output registers end stage 4) |
| phase error to the integrator and to the next cycle's increment | 1 |
| direct point to the code (a) | 4: the direct point, its products with the gains, the base, the code |
| direct point to the reference accumulator | 4 (SPREAD_REFERENCE_DELAY) |
| the accumulator to the detector | 2 (stage 1 register, stage 2's offset) |
| direct point to the detector | a + D - 1 = 7 |
| training step or spread sample to the phase error that it moves | 8, against 2 in the first logic, so gain_calibration delays its weights by 6 (PHASE_DELAY) |
| TDC half-periods to the period and its reciprocal | 64-cycle block, then 16 cycles of division |
| the same block to K, 1/K and every edge | about 25 more cycles of division, then three registers for 1/P |
| dither code to the TDC | 1 (set at one fs edge for the next) |
| rst_n release to the code registers | 1 synchroniser stage (the preset is shown before) |
| rst_n release to the first loop cycle | 2 synchroniser stages |

The DCO runs the code registered at edge n - 1 during the cycle whose phase is sampled at edge n, so the reference phase of edge n must include the spread sample of that code. The direct point reaches the code registers through four registers, and the reference accumulator takes the same sum four cycles after the direct point forms it. The logic bench counts both paths exactly (latency_tb, spread_points_tb), and the delay sweep of the model cases reads the spread error at 3, 4 and 5 cycles.

## Phase detector

On the first loop cycle the reference phase loads count + 0.5, so an integer FCW locks with fs at mid-period. After that it adds FCW - s every cycle. The accumulator runs in stage 1 beside the samples, and each edge's reference phase travels with it. The DCO phase is count + eps, and their difference is taken modulo 32 into [-16, 16); the reference phase less the count, plus the dither delay, is summed in stage 2, so the detector subtracts eps alone.

A jump of more than 16 UI in that difference from one cycle to the next is a slip of 32 UI, because the error cannot move that far in one cycle. The detector counts one slip either way, adds it back, and holds the error at -16 or +16 while the count is not zero. A frequency error that the loop cannot follow, as with the code at a rail, therefore gives an error of one sign, and the integrator runs to its limit instead of integrating a sawtooth. The count returns to zero only when the phase comes back through the same wrap, so a loop that recovers after slipping more than one turn locks a whole number of cycles away, which does not matter. In lock the error stays near zero, and the rule never acts.

The TDC samples each edge late by the dither d of that edge, d/16 of a stage, so d / 16 × 1/P of that edge (formed in stage 1) is taken out of count + eps before the error is formed. A fraction below the dither borrows from the count. The dither module sets the code at one fs edge for the next and keeps the code of the edge whose samples are being decoded. It advances a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 16'hACE1) four bits a cycle, so successive codes share no bits, and holds both codes at 0 through reset.

Where eps is below 0.25 or above 0.75, the counter and the TDC can disagree by one cycle. The zone is read on eps as sampled, before the dither is taken out, because the disagreement belongs to the sample. There the detector takes count - 1, count or count + 1, whichever keeps the error nearest its previous value, with the distances taken modulo 32 UI like the error. The rule holds only while the disagreement stays inside that zone. In the model the counter sees fs and the TDC sees fs - d0, so d0 plus one TDC stage must stay below 0.25 UI (250 ps at 1 GHz). The zone was 0.1 UI at first, but the model fitted at ss has d0 plus one stage near 180 ps, and its spread runs slipped by 1 UI every 45 to 59 cycles. The lock point (0.5 UI) and the largest change of the error in one cycle after the acquisition step (0.4 UI) both stay clear of the wider zone.

## TDC normalisation

The edge search runs on a majority-filtered copy of q, so a single flipped bit moves an edge by one stage at most. The end bits 0 and 47 are used as sampled. The high half-period runs from the most recent falling edge to the next older rising edge, and the low half-period likewise. Each block of 64 cycles gives mean high plus mean low as the period, or twice the one mean when only one polarity was seen. The divider then takes 4 cycles for the period and 4 for the reciprocal, and both are updated together.

The fraction of the newest edge is eps = (rise + 1.5) / period. The edge lies between samples rise and rise + 1, so rise + 1.5 is the middle of the stage. With rise + 1, the phase is biased by half a stage wherever it sweeps across the TDC grid, but not where the loop sits on one threshold. Under the spread profile that bias followed the profile and added 2.3 ps to the spread error (9.0 ps against 6.7 ps, model at tt).

The chain holds 4 to 8 DCO edges, and once the period is measured on the current band the fraction is the mean of every edge's estimate. Edge j, counted from the newest, at p_j + 1.5 stages, is unwrapped by its m_j whole periods and, when it falls, by the high time P/2 + δ:

    eps = ((Σp + 1.5 N + F δ) / P + F / 2 - Σm) / N

N edges are seen, F of them falling, and Σm is floor(N² / 4) when the newest edge rises and floor((N - 1)² / 4) when it falls. The decoder gives N and F as popcounts and Σp as the sum over the six position bits of each bit's popcount weighted by its place, so the mean needs no search for each edge. 1/(N P) comes from the three-row table of stage 1, and the mean is one sum of products in stage 2 (Pipeline, above). Above 15 edges the newest edge serves.

An edge m half-periods back carries m times any error of the period, so the period must not lag the spread. The normaliser filters the reference period in stages, K = P (FCW - s), which the spread does not move: each block gives K from its period and the mean of the detector's FCW input over the block, and K moves 1/16 of the way to it (about 1024 cycles), seeded by the first block. The duty offset δ, the mean high time less half the period, is filtered beside it. The divider forms 1/K after each update, and 1/P = (FCW - s) / K is formed for every edge as two half products registered before their sum. The period is measured whenever the DCO runs, the loop held or not, on a reset of its own. A band change starts a new block, and until it is measured the last band's period serves. The loop's release keeps the period, starts a new block and leaves K void until that block, because K needs the FCW of the running loop and a DCO at the command word. The first block after a band change or a release therefore uses the newest edge alone, on the period measured before. The divider takes 2 quotient bits a cycle, each a shift and subtract as wide as the divisor. A first cut with a 26-bit 1/K overflowed for K below 241 stages, which takes in ss (236 stages), and put the mean 1.9 stages late there. The quotient now has 25 bits of a 2^40 numerator, enough for K down to 64 stages.

## Loop filter

The correction is y = α e + I, where I already includes ρ e of the current cycle. With four cycles of latency the tracking gains α = 15/128 and ρ = 13/8192 give 2.10 to 2.33 MHz and at most 1.18 dB of peaking over ±4 % of gain error in the discrete loop (scripts/loop_calc.py with latency 4). The first 32 loop cycles use α = 9/64 and ρ = 1/128, which leave at most 0.0230 UI over cycles 38 to 59 from a 0.4 UI start with ±10 % gain and ±0.1 % frequency error. The one-cycle gears (5/32 and 2^-8 after 1/2 and 2^-5) are not stable at this latency. On the last acquisition cycle (α_acquire - α_track) e is formed and joins the integrator a cycle later, while the code's increment takes it in the same cycle, so neither the correction nor the code steps at the gear change. The integrator's step is the error times ρ's 4-bit mantissa, shifted by the registered shift of the next cycle's gear, a small product whose shift stands still between gear changes. The hand-over is the product of a registered factor with the error gated to the gear change, so it stands still in every other cycle. Both join the integrator in one sum. An error within 1/8 UI is not moved. At that size it is TDC quantisation, and moving one step of it left the integrator 2.7 LSB off in the tt settling run, which the tracking gear took microseconds to remove (2.22 TDC steps in the lock window against 1.21 without the move, model fitted at tt). The integrator saturates at ±(2^21 - 1), 8 UI per cycle, and never wraps.

## Spread generator

The profile is s = depth · k / 256, with k rising from 0 to 256 and falling back, 512 reference cycles a period. The depth is FCW × 0.5 %, computed as FCW × 83886 / 2^24 in two registered half products, and limited so that FCW - depth stays at or above 15.92. The depth changes only where k is 0, where the spread is zero. pll_core registers the profile, multiplies it by spread_scale / 2^16 as two registered half products and rounds, and takes a new scale only on a zero sample.

## Sigma-delta

The 8 fraction bits are added to an 8-bit residue every cycle. The residue is added inside the code's own sum in pll_core, so the code stage holds one carry chain. The carry goes into the whole 9-bit integer, which saturates at 256, and only then is the integer split into units (integer / 16, thermometer) and sub-units (integer % 16). Code 256 gives all 16 units and sub 0. At either rail the residue holds.

## Reset and start

rst_n clears every register at once. While the code registers are in reset, band, therm and sub show the preset band and code through a multiplexer, so the DCO runs the preset through reset. The code registers leave reset on the first fs edge after release and load the preset on the second. The loop leaves reset one cycle later and starts on the first cycle whose samples show an edge, normally the third fs edge after release.

| Parameter of pll_core | Default | Use |
|---|---|---|
| SPREAD_REFERENCE_DELAY | 4 | cycles from the direct point to the reference accumulator, 3 and 5 for the delay sweep only (2 to 8) |
| ACQUISITION_CYCLES | 32 | cycles of the acquisition gear, 0 starts in tracking |

## d_cosim wrapper

model/cosim_top.sv wraps pll_core for ngspice d_cosim, built with Icarus (simulation="ivlng") or with Verilator through vlnggen. The presets are module parameters (FCW, PRESET_BAND, PRESET_CODE, PRESET_INTEGRATOR, GAIN, PERIOD, SPREAD_EN, DIRECT_EN) in the fixed-point formats above, and the wrapper computes the preset reciprocal from PERIOD. Its rst_n resets the loop and the period measurement together. The input is two ports, din_high[22:0] = {fs, rst_n, count[4:0], q[47:32]} and din_low[31:0] = q[31:0], and the output is dout[28:0] = {band[4:0], therm[15:0], sub[3:0], dither[3:0]}. The wrapper gives both gain ports the GAIN parameter. The input is split because d_cosim passes at most 32 bits through one port (with Icarus the bits above 31 were folded onto the low word). In port order the XSPICE node list is fs, rst_n, count4 to count0, q47 to q0.

From the first loop cycle on, the wrapper prints one line per fs edge on standard output: LOOP, the index of the fs edge from time zero, the phase error in UI, eps, count, the fine code in LSB, the period in stages, the dither code that delayed the previous fs edge, and that edge's 48 TDC samples in hexadecimal (q47 first). Each line holds the samples of the previous fs edge and the code registered at that edge, with the phase error of those samples, so the wrapper writes it three edges later, when that error leaves the pipeline. Standard output is used because file output crashed the Verilator shim of d_cosim.

## Model

The closed-loop testbench model/loop_tb.sv runs the unchanged pll_core around real-number models of the DCO, the TDC and the counter. Its parameters come from a file of "name value" lines given by +params=FILE. A name that no model asks for stops the run.

| Name | Default | Meaning |
|---|---|---|
| f_center | 1e9 | Hz at band 16, code 128 |
| band_step | 25e6 | Hz per band, used where f_band_N is not given |
| f_band_N | | Hz of band N at code 128 |
| fine_lsb | 240e3 | Hz per finger at f_center |
| unit_weight_K, sub_weight_K | 16 and 1, 2, 4, 8 | fingers of each control line |
| code_delay | 100e-12 | s from fs to the DCO control |
| tdc_step, tdc_stage_N | 40e-12 | s per stage |
| tdc_offset | 20e-12 | d0 in s |
| counter_skew | 0 | s of extra fs delay at the counter resampler |
| fcw, f_ref | 20, 50e6 | |
| preset_band, preset_code, preset_integrator | 16, 128, 0 | |
| gain_error | 0 | relative error of G against the model's own slope |
| start_error | 0.4 | UI of phase error on the first loop cycle |
| release_cycles | 100 | fs cycles that the loop is held at the preset codes while the period is measured, as the chip does; 0 starts the loop at once on the preset period |
| preset_period_stages | 25 | the preset period, pll_top's; 0 gives the exact period of the fitted chain |
| spread_en, direct_en | 0, 1 | |
| settle_periods, measure_periods | 2, 16 | profile periods before and during the spread figures |
| tdc_offset_steps | 1 | move the TDC offset by 1/16 stage per measured period |

The DCO frequency is f_band(band) (1 - fine_lsb / f_center (c - 128)), where c sums the weights of the active fingers, and its phase is integrated piecewise between code changes. The TDC samples the recorded ckv edges along its chain, and the counter counts ckv edges with the resampler and retiming flops of the counter block.

The spread figures use the true phase error, the reference accumulator minus the DCO phase at the TDC sampling point. It is averaged over the measured periods position by position, and the peak and rms of that average are reported. The TDC offset is ramped, not stepped, by 1/16 stage over each measured period. A step is a phase step to the loop, and its transient repeated at the same profile position in every period.

## System cases

tests/logic/system_tb.sv closes the loop of pll_top around the DCO, TDC and counter models in Icarus, with fs 3 ns after fref and the TDC and counter reading the DCO phase. Each case is one run of the compiled testbench with +params (a DCO table), +case, +scenario and +fcw, and it prints its own PASS or FAIL line. scripts/logic_bench.py runs every case after the unit testbenches, on the tables dco_table_{tt,ss,ff,ss_cold,ff_hot,top990,bottom810}.txt of tests/cases (or of the folder given by --tables), with --jobs runs side by side. The tables hold the band frequencies at code 128, the fine LSB and the drift measured by the DCO bench. top990 and bottom810 are the tt table scaled by scripts/scale_dco_table.py so that band 31 at code 0 runs at 990 MHz, or band 0 at code 256 at 810 MHz.

Every case starts from reset, writes CONTROL with the spread on and then the FCW (18.5 for refused_in_lock, which writes its own word once locked). The override case takes the FCW from 16 to 20, in steps of 0.05, at which a neighbour of the searched band is farthest out of fine reach on the tt table. The DCO model has no enable input. It starts at the first rise of dco_en and keeps running when dco_en falls, so the failure cases check dco_en itself.

| Case | Tables and FCW | Passes when |
|---|---|---|
| cold_start | every table, 16.25, 18.5 and 20.0, and 16.0 on ff_hot | lock within 50 µs, then 512 cycles in SPREAD with lock held, cal_fail low, the code within 8 to 248, dco_en never falling and no unknown output, LOOP reading its reset value and pll_core running it |
| unreachable | ss and ff at 0, 2 and 23, top990 at 20.0, bottom810 at 16.0 | cal_fail raised and high at 50 µs, lock never asserted. The count of raised flags is printed as unreachable_flagged |
| fcw_split_write | tt, 17.99 to 18.01 | lock held over the fraction write, the integer write 20 cycles later and 256 cycles after, no search, both halves read back, every band check answer equal to the single-cycle check |
| spread_off_on | tt, 18.5 | spread off for 1024 cycles then on for 1024, lock held, GAIN frozen while off and moving again while on |
| phase_hit | tt, 18.5 | after 1 UI taken from the DCO phase, lock falls and returns within 50 µs |
| drift_ramp | tt, 18.5 | lock held or regained over a 30 K ramp in 30 µs at the table's drift |
| drift_ramp_band_change | tt, 18.5 to 16.25 | the search entered within 4 µs, lock regained on another band and held for 512 cycles with the code within 8 to 248 |
| band_override | tt, see above | the neighbour out of reach on the DCO within 12 cycles of the BAND write, the code at a rail, lock lost and never asserted again, the return to the search after 64 to 70 cycles within 8 LSB of a rail, and a second return after the loop has run again on the same band |
| band_override_integrator_limit | same run | the integrator at 31.99 UI per cycle or more, and never moving by more than 8 UI per cycle between two running cycles |
| cold_start_clk_en | the cold_start runs | clk_en low from reset, rising 1 or 2 cycles after the first lock, never high before a lock or outside ACQUIRE to SPREAD, and high over the 512 cycles |
| unreachable_disabled | the unreachable runs | dco_en low from 2 cycles after cal_fail up to 50 µs, clk_en never high |
| band_change | tt, 18.5 to 16.25 | clk_en high before the write and low on the first sample outside ACQUIRE to SPREAD, the loop left within 20 cycles of the write, lock regained on another band, clk_en rising 1 or 2 cycles after it and never high before it, every band check answer equal to the single-cycle check |
| refused_word | tt, 48, and 20.5 written as fraction 0x8000 then integer 20 | the word reads back as written, cal_fail within 6 cycles of the write, FAIL, dco_en low from 2 cycles after cal_fail, clk_en and lock never high over 250 cycles |
| refused_word_recovery | same runs, then 18.5 | lock within 50 µs of the write, cal_fail low, clk_en rising 1 or 2 cycles after the lock |
| refused_in_lock | tt, 48 and 20.5 written while locked at 18.5 | clk_en and lock low and cal_fail high within 6 cycles of the write, dco_en low from 2 cycles after cal_fail, FAIL, and the FCW on fs never changing over 250 cycles |
| word_limits | tt | 15 + 65535/65536 and 20 + 1/65536 refused, 16.0 and 20.0 accepted, each read 6 cycles after its write, then lock at 20.0 within 50 µs |

The words of the unreachable cases on ss and ff lie outside 16 to 20, so the register block refuses them. Only top990 and bottom810 reach the search's rail check, at band 31 and at band 0. At FCW 16 the search aims at 798 MHz (the word lowered by half the spread), and band 0 of bottom810 runs 1.5 % above that even at code 256.

The override case sees the rail twice. In SPREAD the rail rule returns the loop to the search within 64 cycles, long before the integrator can wind up. The search then loads the same band, and through ACQUIRE and CALIBRATE, where no rail rule applies, the phase error stands at its saturation and the integrator runs to its limit, until the rail rule trips again in tracking. A wrapping integrator reaches nearly the same peak, but it jumps from one limit to the other, which the second line catches.

## Results

The figures below come from the logic bench in the clean-clone CI run of commit 4fa2df7 (`python3 scripts/logic_bench.py`, Icarus), unless a row names another run. The system cases use the DCO tables of tests/cases, which scripts/dco_table.py recorded from the schematic DCO bench at each corner and crossing. The model loop rows (lock, spread, sweep) are at the tt targets of the plan (1 GHz at band 16 and code 128, fine LSB 240 kHz, TDC step 40 ps, d0 20 ps), not fitted to the transistor benches, and they run the model's phase form. The whole bench took 166 CPU seconds.

| Figure | Value | Limit | Run |
|---|---|---|---|
| logic bench failures | 0, with no listed miss | 0 | `python3 scripts/logic_bench.py` |
| unreachable_flagged | 7 of 7 words | at least 1 | same run, system_tb |
| reset_unknown_outputs | 0 | 0 | same run, reset_tb |
| lock, preset code 124 (+0.096 %) | 15.0 ppm, 0.81 TDC steps, start 0.400 UI | 200 ppm, 2 steps | logic bench in the clean-clone CI of commit bd5f8a2, loop released on the measured period |
| lock, preset code 132 (-0.096 %) | 60.1 ppm, 0.76 TDC steps, start 0.400 UI | 200 ppm, 2 steps | the same run |
| spread_error_ps, 16 periods, offset ramped | 1.95 | 4 | same run |
| spread_open_ps, direct point off | 101.29 | above 15 | same run |
| delay sweep 0, 1, 2, rms of the averaged error | 1.53, 0.55, 1.53 ps | minimum at 1 | same run |
| delay sweep 0, 1, 2, exact fraction, rms | 1.49, 0.42, 1.47 ps | minimum at 1 | same run |
| Yosys synth of pll_top | passes, 38910 generic cells (22449 before the dither, every edge and the two gains) | | `make build` in the same run and a scratch run of the commit before |
| d_cosim with Icarus under ngspice 45 | runs, band 16 on the outputs, LOOP lines printed | | scratch deck outside the repository |

The model loop's spread case passes since the dither and every edge went in, and model_spread_closed left the list of known misses. The rows of earlier runs below (lock times, code ranges, the trained gain) are the logic bench's system cases, which the CI run repeats with the same results.

Every system case passed in the same run. Lock came 31.45 µs after the start of the run in 14 of the 15 cold starts, and 32.19 µs on ff_hot at 16.25, where the search ends at band 0 and makes its extra rail count. The case at FCW 16.0 on ff_hot, added later and run alone through system_tb, locked at 32.19 µs on band 0 with the code at 140 to 158. The code range is the applied code over the 512 cycles in SPREAD after lock.

| Table | FCW 16.25 | FCW 18.5 | FCW 20.0 |
|---|---|---|---|
| tt | band 5, code 77 to 95 | band 9, code 81 to 98 | band 12, code 84 to 102 |
| ss | band 11, code 96 to 114 | band 18, code 97 to 115 | band 24, code 107 to 124 |
| ff | band 2, code 110 to 127 | band 5, code 135 to 152 | band 7, code 135 to 152 |
| ss_cold | band 10, code 94 to 117 | band 16, code 80 to 102 | band 21, code 106 to 129 |
| ff_hot | band 0, code 92 to 110 | band 3, code 73 to 89 | band 6, code 123 to 140 |

| Case | Result |
|---|---|
| unreachable, ss and ff at 0, 2 and 23 | cal_fail at 2.33 µs, before any count, lock never high up to 50 µs |
| unreachable, top990 at 20.0 | cal_fail at 6.77 µs after the rail count at band 31, code 0, lock never high |
| fcw_split_write_tt | lock held throughout, no search, FCW reads 18 + 655/65536 |
| spread_off_on_tt | GAIN held at 11423 over 1024 cycles off, 1 update in the 1024 on, lock held |
| phase_hit_tt | lock lost 140 ns after the 1 UI hit and regained 0.56 µs after it, no search |
| drift_ramp_tt | lock held over 30 K at -160 ppm/K, code 66 to 97 on band 9 |
| drift_ramp_tt_band_change | FCW 18.5 to 16.25, band 9 to 5 through the search, lock regained 29.40 µs after the write, then code 61 to 79 |
| band_override_tt | FCW 16.3, band 5 overridden to 4 (1.8 % out of fine reach), code at a rail and lock lost 13 cycles after the write, back to the search after 65 cycles within 8 LSB of a rail, and again 1123 cycles after the loop restarted |
| band_override_tt_integrator_limit | 32.00 UI per cycle, reached 642 cycles after the write, no jump |

The output enable and the word check were run with `python3 scripts/logic_bench.py --jobs 3` on the working tree that added them. Every case passed (failures 0, unreachable_flagged 7, reset_unknown_outputs 0, 186 CPU seconds for the whole bench). `make synth` on the same tree gave 39225 generic cells, and the same Yosys command on the previous commit 39063.

| Case | Result |
|---|---|
| cold_start_*_clk_en | clk_en rose 1 cycle after the first lock in all 16 cold starts, never high before it, high over the 512 cycles |
| unreachable, ss and ff at 0, 2 and 23 | cal_fail at 0.21 µs by the word check, dco_en and clk_en never high |
| unreachable_top990_fcw20 | cal_fail at 6.77 µs, dco_en low from the same edge (one edge later since the DCO stops after clk_en), clk_en never high |
| band_change_tt | the loop left 3 cycles after the write with clk_en low, lock 29.40 µs after the write, clk_en 1 cycle after it |
| refused_word_tt_fcw48 and fcw20.5 | cal_fail 1 cycle after the commit, DCO never enabled, lock 31.40 µs after the write of 18.5 |
| refused_in_lock_tt_fcw48 and fcw20.5 | clk_en low 1 cycle and lock low 2 cycles after the commit, FCW on fs unchanged |
| word_limits_tt | both words outside refused, 16.0 and 20.0 accepted, lock 31.40 µs after the write of 20.0 |

The low-end case unreachable_bottom810_fcw16 was added later and run with `python3 scripts/logic_bench.py --jobs 2` on the working tree that added it. Every case passed (failures 0, unreachable_flagged 8, reset_unknown_outputs 0, 175 CPU seconds for the whole bench). Since commit 0c87ad9 the sequencer holds dco_en for one more cycle on entering FAIL, so in both rail cases dco_en now falls one cycle after cal_fail rises, within the 2 cycles that the check allows.

| Case | Result |
|---|---|
| unreachable_bottom810_fcw16 | cal_fail at 7.51 µs after the rail count at band 0, code 256, lock never high |
| unreachable_bottom810_fcw16_disabled | dco_en high for 321 cycles and low from the cycle after cal_fail, clk_en never high |
| unreachable_top990_fcw20 | cal_fail at 6.77 µs as before, dco_en high for 284 cycles and low from the cycle after cal_fail |

The low end fails 0.74 µs (one count) later than the top, because the binary steps end on band 1 and band 0 then needs its own count before the rail count. At the top the last probe is band 31, which has no neighbour above.

With the sequencer on fs, the serial band check and LOOP at 16'hd953 (commit 59bd53c), `python3 scripts/logic_bench.py --jobs 2` printed failures 1, unreachable_flagged 8 and reset_unknown_outputs 0 in 80 CPU seconds. The failure is band_override_tt_integrator_limit, whose integrator peaks at 10.98 UI per cycle against its limit of 32. It comes from the reset gains alone, because with LOOP at 16'h8155 the same RTL reaches the limit 627 cycles after the write, as before. ρ = 9/8192 winds the integrator up about 3.6 times slower than 2^-8, so the rail rule returns the loop to the search first. band_change_tt now leaves the loop 17 cycles after the write (3 before), the 14 cycles of the check included, and refused_in_lock lowers lock 5 cycles after the commit (4 before), because lock now crosses from an fs flop.

With the integrator made to wrap (saturate() returning its input, a patch kept outside the repository) band_override_tt still passed and band_override_tt_integrator_limit failed with a 31.98 UI per cycle peak and one jump. With the phase detector of the previous revision, whose error wrapped at 16 UI, the integrator peaked at 12.45 UI per cycle and the limit line failed. Both runs are single system_tb runs of band_override_tt on the tt table at FCW 16.3.

The rows below come from a closed loop of pll_top around the same models at the tt targets, with fs 3 ns after fref, run in Icarus outside the repository while the system bench was being built. The true gain is f_ref / (f_band · fine_lsb / f_center) at the band chosen. The trained gain reads about 0.4 % high throughout, which matches the 100 ps code delay of the model (0.5 % of the cycle in which the new code does not yet run).

| FCW | Band | Seed | Trained gain | True gain | Lock after reset release |
|---|---|---|---|---|---|
| 16.0 | 8 | 17476 | 16734 (+0.40 %) | 16667 | 31.4 µs |
| 16.3 (TDC step 60 ps) | 9 | 16384 | 16221 (+0.37 %) | 16162 | 31.4 µs |
| 17.37 | 11 | 15420 | 15295 (+0.37 %) | 15238 | 31.4 µs |
| 18.77 | 13 | 14563 | 14473 (+0.41 %) | 14414 | 31.4 µs |
| 20.0 | 16 | 13797 | 13393 (+0.45 %) | 13333 | 31.4 µs |
| 20.0 (TDC step 84 ps) | 16 | 13797 | 13366 (+0.25 %) | 13333 | 31.4 µs |
| 23.0 | 31 | | | | cal_fail 0.06 µs after the search starts |
| 18.0 with bands 2 MHz apart | 0 | | | | cal_fail after 7 counts (band 0 reaches 938 MHz) |

In the same runs a write from 17.99 to 18.01 (fraction, then integer) kept lock, 18.5 to 18.6 stayed in band 13 and kept lock, and 18.5 to 19.3 went back to the search and locked again on band 15. Before the FCW step went into the direct point, the write from 18.5 to 18.6 dropped lock for 74 cycles. With the spread on at FCW 20 the background LMS kept the gain within 13302 to 13393 over 12 profile periods, and lock held. A band overridden two bands low (14 for FCW 20) left the code at rail 0, and the sequencer went back to the search every 1300 cycles without lock.

With the exact fraction the sweep has a clear minimum at a delay of 1, and the one-cycle error on either side (4.5 to 4.9 ps) agrees with the 2.9 to 4.2 ps that the plan estimated. The remaining 1.18 ps at a delay of 1 scales with the fine LSB (0.40 ps at 60 kHz), so it comes from the first-order sigma-delta, whose quantisation follows the profile too.

## Place and route

`make flow` (scripts/flow.sh) takes pll_top through the kit's stock OpenROAD flow for sky130hd with the
configuration and SDC in flow/, and then times the routed netlist with its SPEF at the slow corner
(ss_100C_1v60) and the fast corner (ff_n40C_1v95), each alone, with the SDC's 5 % derate and the clock tree's
own delays (flow/slack.tcl). The flow bench (scripts/flow_report.py) prints the routing and antenna
violations after the route and the worst setup and hold slack over the two corners. The flow's `make lvs` is
not used, as it fails as installed. `make early-timing` runs the flow's synthesis alone and times it at the
slow corner with ideal clocks and no wires.

fs and fref are one 20 ns clock each, fs 4.0 ns late with 0.3 ns of uncertainty either way. The TDC bench reads
the window delay as 2.78 ns (ff) to 4.99 ns (ss at -40 °C) over the corners and crossings, so the crossings
between the two clocks are timed over a narrower range than the circuit's. The TDC samples change 96.6 ps after
fs at the earliest (the TDC bench's q_earliest_ps at ff, 143.3 ps at tt and 209.3 ps at ss, schematic), so hold
is timed from 0.09 ns, which the TDC bench's tdc_q_arrival row holds it to at every corner. Setup keeps 1 ns of
arrival for the samples and the count. The codes and the dither must settle 2 ns before the next fs edge, and
the register port and status have 2 ns at the SoC's side.

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, as sign-off times both |
| HOLD_SLACK_MARGIN | 0.15 ns | keeps hold at the fast corner above zero after the route's wires |
| SYNTH_ARGS | -noabc | Yosys's generic ABC pass inside synth did not finish in 11 minutes on this logic; Yosys's Booth mapping (-booth) was slower at ss |
| ADDER_MAP_FILE | empty | ABC maps whole adder cones rather than the logic between the kit's full-adder cells |
| DONT_USE_CELLS | adds the kit's fa, fah, maj3, xor3 and xnor3 cells | ABC built every carry from them, about 0.9 ns a bit at ss_100C_1v60 ('Design failures', Loop pipeline) |
| ABC_CLOCK_PERIOD_IN_PS | 20000 | the flow would read the SDC's 20 (ns) as 20 ps |
| CORE_UTILIZATION | 25 % | at 35 % the pipelined logic left cells that the detailed placement could not place |
| PLACE_DENSITY | 0.65 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2 | keeps the small multi-input cells' met1 pins apart |
| SKIP_REPORT_METRICS | 1 | the metric reports at every stage are a whole timing report each, and nothing here reads them; the flow of commit 22185d4 with them spent 548 s in placement and 192 s in the clock tree on 7 threads, that of commit d97ff20 without them 279 and 71 s on 8 |
| FASTROUTE_TCL | flow/fastroute.tcl | met1 keeps 40 % of its tracks for the global route, the other layers 80 % |
| DETAILED_ROUTE_END_ITERATION | 20 | |
| OR_SEED | 1 | the flow's only seed, fixed |

Flow run in the clean-clone CI of commit bd5f8a2 (`make build` of `bash .ci/run`, all 8 cores, routed layout with
the SPEF from the flow's extraction), the four-stage pipeline with its slow banks clock-gated and hold on the TDC
samples timed from 0.09 ns:

| Figure | Value |
|---|---|
| Cells after synthesis | 65732 (434104 µm², 2716 flops, 25 clock gates) |
| Cells routed, without fill, taps and decaps | 68814 (5260 buffers, 513 clock buffers, 1336 inverters, 149 clock inverters, 118 hold delay cells) |
| Routing violations | 0 |
| Antenna violations | 0 nets |
| Setup slack, slow / fast | +0.634 / +1.674 ns; slow: from the phase error to the sigma-delta's residue; from the TDC samples +0.818 ns |
| Hold slack, fast / slow | +0.124 / +0.238 ns, from the sampling clock's reset synchroniser to the band search's flags; from the TDC samples +0.262 / +0.960 ns |
| Wall time, CPU | 1996 s, 132.6 CPU minutes: synthesis 258 s, floorplan 16 s, placement 336 s, clock tree 55 s, global route 433 s, detailed route 761 s, report 89 s |

The flow of commit 8ec0dff, with the TDC samples timed from 1 ns, read +0.120 / +1.615 ns of setup and +0.141 ns
of hold; with the samples' measured arrival its routed netlist read -0.148 ns of hold ('Design failures', Hold of
the TDC samples). The flow of commit 717912b, before the clock gates, read +0.393 / +1.585 ns of setup and 0.145 ns of hold with
71465 routed cells in 1932 s. The flow's wall time is still over the 15 minutes that it is budgeted ('Open
issues').

The single-cycle logic read -88.66 / -15.47 ns of setup on the routed layout (clean-clone CI of commit 6998219),
from the samples to the sigma-delta's therm registers, and -10.27 ns on the band check's fs to fref crossing.

### Early timing of the pipeline

`make early-timing` (scripts/early_timing.sh) runs the flow's synthesis alone and times its netlist at
ss_100C_1v60 with the SDC's 5 % derate, ideal clocks and no wires, then prints the worst setup slack into each
stage's registers and into the other blocks (flow/stages.tcl), timed from every register but the reset
synchronisers, which drive hundreds of loads unbuffered before the flow places and buffers them. A stage has
about 18.7 ns from the samples (1 ns after fs), 18.8 ns between registers and 17.2 ns into the code outputs
(2 ns before fs).

| Group | Worst setup slack (ns) | Endpoint |
|---|---|---|
| stage 1, edge search and the table of 1/(N P) | +1.307 | fraction.table_entry[20] |
| stage 2, fraction | +1.910 | fraction.eps[9] |
| stage 3, detector | +2.442 | phase_error[12] |
| stage 4, code | +1.556 | modulator.residue[3] |
| integrator and its increment | +1.007 | filter.integrator_state[14] |
| code base | +0.774 | p2_excess[32] |
| normaliser | +2.217 | normalizer.reciprocal_low[34] |
| band check | +6.745 | check_multiplier.upper[16] |
| gain calibration | +1.891 | calibrator.gain_lower[14] |
| band search | +1.929 | searcher.fcw_depth[25] |
| lock detector | +8.610 | detector.lock |
| every register | +0.774 | p2_excess[32] |

These figures are the flow's synthesis of commit d97ff20 (65962 cells, 2702 flops, 25 clock gates), timed with
flow/stages.tcl. ABC's result moves by up to 4 ns between netlists that differ only elsewhere: the code stage
read -4.92 ns at commit 5c15eee's RTL before two changes outside it, and the fraction stage read +0.646 ns at
commit 11c2dcc and +0.203, -0.196 and +0.304 ns at commits b099913, 1727f5f and 22185d4, which differ from it
only in clock gates and the loop filter. The table's
row is now found in stage 1 as a one-hot select, so stage 2 only picks it (+1.910 ns). The routed figures are the
flow bench's (Place and route, above).

## Timing restructuring

This section records the attempts on the single-cycle logic, which the pipeline (above) replaced.

The sample-to-code path had exactly one cycle, and the loop gains needed it, so it could be shortened by structure
alone. This section records a restructure that was built and measured on branch timing22 (commits ee3f393 to
67bf3f4) and did not land: it took the path from -122.93 to -48.79 ns before wires, still far from met, while
its written-out adders and Booth rows made the logic bench 27 times slower in Icarus and pushed the model bench
past signoff's 20-minute limit. Its 35367 synthesised cells, against 26742, were not put through the flow or
the power bench, whose row had 1.33 mW of margin on the routed logic as it stands. The RTL on main is the one
before it. Below the saturations the code is linear in the phase error e:

    code = preset - ((floor((I + e K) / 4) - D) G - E + 8192) >> 14

with I the integrator, K = α + ρ, D the direct point and FCW change, G the gain and E the lower half's term. The restructured pll_core formed it as one sum of Booth rows, in which e meets only the register product K G, and (I + e K) mod 4 from the low bits puts the floor back. The rows of I G, D G and E were summed beside the path while the error was formed. The command limit of 8 UI per cycle was decided in parallel from I + e K - 4 D, and the two limited codes came from registers. Where the integrator sum saturates, the command was limited on the side of the saturation, which is exact for α up to 1.25. The spread profile, the scaled profile and the knot were registered from their next values, so the code path started from registers.

The detector formed every candidate of the error, and its change from the previous error, as one subtraction from count + eps. The choice between the candidates compared the count candidate's change with constants, and a slip was the overflow of the chosen change, read from the signs. The decoder found the newest edges in groups of six stages, and the newest edge fell when stage 0 was low. Adders and products on the path were written as Booth rows, 3:2 compressor trees and Kogge-Stone adders. Those commits' code was not brought to main.

Every figure below is from `scripts/early_timing.sh` on the named commit: the flow's synthesis of pll_top alone, timed at ss_100C_1v60 with the 5 % derate, ideal clocks and no wires. They are not the routed design's figures. The loop path is the worst path from q or count, and the band check is the worst path from the gain to the sequencer on fref, or from 59bd53c on the worst path into the serial multiplier.

| Commit | Change | Loop path (ns) | Worst setup (ns) | Band check (ns) | Hold (ns) | Cells | Area (µm²) | Synthesis |
|---|---|---|---|---|---|---|---|---|
| b0a3b4e | RTL as it stood, flow before SYNTH_ARGS = -noabc | -122.93 | -122.93 | -11.10 | 0.28 | 27250 | 244804 | 24 min |
| ee3f393 | code as one sum of products, fast adders, spread products registered | -68.07 | -68.07 | -7.80 | 0.37 | 31716 | 296155 | 2.2 min |
| 0ec0fb5 | every-edge mean as one sum of Booth rows | -66.10 | -67.04 | -7.28 | 0.32 | 35767 | 322683 | 2.8 min |
| 240912f | detector candidates in parallel, 1/(N P) table registered, band check product as Booth rows | -59.51 | -59.51 | -8.71 | 0.26 | 35723 | 327445 | 2.6 min |
| b3bffe6 | grouped edge search, candidate choice against constants | -51.43 | -52.34 | -7.05 | 0.32 | 35277 | 322951 | 2.8 min |
| e521a1a | whole periods of the unwrap from a table | -51.17 | -53.92 | -9.19 | 0.32 | 35107 | 321935 | 2.7 min |
| 67bf3f4 | slips of each candidate before the choice, 1/(N P) table exact | -48.79 | -50.51 | -6.02 | 0.30 | 35367 | 323284 | 2.9 min |
| 59bd53c | RTL as it stands, sequencer on fs, band check on the serial multiplier | -101.06 | -101.06 | +8.53 | 0.34 | 26602 | 250814 | 1.6 min |

At 59bd53c none of the 87 fref to fs endpoints and none of the 27 fs to fref endpoints has a cell between its two flops. The worst fref to fs setup slack is +2.42 ns (fcw into fcw_fs, the clock-to-output of a set flop against the window delay), and the worst fs to fref slack +14.25 ns. The RTL before it read -103.09 ns, with 23 fs to fref endpoints behind logic and the worst at -6.28 ns into the sequencer's dco_en. The multiplier's digit step takes about 11.2 ns from its step count to the upper product bits.

The synthesis time is the script's whole run, OpenSTA included. From b3bffe6 on, the worst setup path starts at the core's reset synchroniser, whose output drives about 500 loads unbuffered before placement, and the flow's buffering removes that part. The earlier session's branch, whose code was lost, read -185.43 ns on the loop path and -15.27 ns on the band check with the RTL as it stood, -134.09 and -15.09 ns with the platform's Kogge-Stone adders (24 minutes of synthesis), and its restructure did not finish ABC within 40 minutes at a 20 ps target. With the generic ABC pass inside Yosys turned off (SYNTH_ARGS = -noabc), the RTL as it stands read -103.09 ns (OpenSTA on the synthesised netlist of the flow run of commit 97972e2, same conditions), and the routed layout -88.66 ns ('Place and route' above).

The path is still about 3.4 periods long at 67bf3f4. ABC maps each stretch of logic between the kit's adder cells against the 20 ns target with the tt library, so it does not see the path as a whole. It turns the Kogge-Stone adders back into ripple chains (the 52-bit sum before the code limit came out as 11 ns of o21a cells at 0ec0fb5), and every 3:2 level costs a full-adder cell of about 1.2 ns. At 67bf3f4 the worst loop path takes 10.6 ns to the falling-edge count (input delay included), 6.7 ns through the stage sum, 19.3 ns through the every-edge sum and its adder, 8.2 ns through the detector, 16.9 ns through the code sum, its adder and the limits, and 5.7 ns through the sigma-delta.

The restructured logic computes the same loop, bit for bit, for gain shifts up to 8 and α up to 1.25, which covers both gears at the reset value of LOOP. Larger shifts keep the code within 1/256 LSB. A scratch testbench outside the repository ran pll_core of b0a3b4e and of 67bf3f4 side by side for 15000 cycles of varied samples, gains, spread, FCW and resets, and found no difference on any output. The logic bench of 67bf3f4 printed the same result lines as that of b0a3b4e for every system, unit and model case, spread_off_on_tt and the cold-start code ranges included (failures 0, unreachable_flagged 8, reset_unknown_outputs 0, `python3 scripts/logic_bench.py --jobs 2`). It took 2219 CPU seconds against 81.

The model bench at tt of 67bf3f4 (`signoff sim signoff/pegspread.toml model --corner tt`) stopped at signoff's 20-minute limit, because Icarus runs the written-out adders and Booth rows about ten times slower than the operators. The runs that finished before the limit wrote logs identical byte for byte to those of b0a3b4e's run, so their figures are the same.

| Figure, model bench at tt | b0a3b4e | 67bf3f4 |
|---|---|---|
| bandwidth, calibrated gain (MHz) | 1.948 | 1.948 (same log) |
| peaking, calibrated gain (dB) | 1.038 | 1.038 (same log) |
| bandwidth and peaking, gain high | 2.091 MHz, 0.9942 dB | same log |
| bandwidth and peaking, gain low | 1.933 MHz, 1.037 dB | same log |
| spread error, calibrated, gain high, gain low (ps) | 3.444, 3.39, 3.318 | same logs |
| spread error, worst sample (ps) | 11.46 | same log |
| spread error with the direct point off (ps) | 102.9 | not run, time limit |
| ideal TDC, quantiser, one-edge and step cases | see run | not run, time limit |
| cold start (µs), gain accuracy (%) | 31.38, -0.1321 | not run, time limit |
| fits (band, code, LSB, bow, TDC step and offset) | 13, 116.9, 318 kHz, 3803 ppm, 61.77 ps, 73.21 ps | the same |

## Open issues

- The flow takes 1996 s of wall time and 132.6 CPU minutes in CI (commit bd5f8a2) against the 15 and 30 minutes
  budgeted for it (design review 56), and the logic 15.65 mW routed (commit bd5f8a2) against its 6 mW; the slow products do not
  yet share one multiplier.
- The SDC times the count's setup at 1 ns of arrival, while its retiming flops on ckr give it 1.5 to 2.5 ckv periods after fs (up to about 3.1 ns at 796 MHz). No bench prints the count's arrival yet.
- An FCW write out of fine reach leaves the loop running on the railed code for the 14 cycles of the band check, with clk_en still high, before the sequencer returns to the search.
- The background LMS sees the TDC lag that follows the profile as a gain error of the same sign pattern. In a scratch copy of the model bench's cold start at ff with the spread switched on after lock (400 µs, 39 updates), the gain held within -0.08 to +0.48 % of the fitted gain mid-profile, so the pull is below one or two of its steps.
- The training centre does not follow FCW or the spread depth (Gain calibration above).
- The seed uses counts only, so it can be 5 % off at 39 UI, against the 12.7 % that the training covers.
- The measured period shows a bias of up to 0.5 % when the phase stands still (25.125 stages for 25 in the wrapper bench), because the two half-period means then come from different cycles.
