# Loop logic

The loop datapath runs on fs, the sampling clock. The TDC and counter samples of one fs edge reach the code registers at the next fs edge through combinational logic, so the loop has exactly one reference cycle of latency and its open-loop gain is H(z) z^-1 / (z - 1), with H the PI filter. The PI output is a frequency correction in UI per reference cycle. It is scaled by the normalisation gain G = f_ref / K_DCO into fine-code LSBs, so the loop gain depends only on the digital coefficients.

Band search, gain calibration, the sequencer, the lock detector and the register block are not built yet. For now the band, the gain and the starting values come from preset inputs.

## Modules

| Module | Function |
|---|---|
| pll_core | top of the datapath, reset synchroniser, loop start, normalisation and direct point |
| tdc_decoder | three-tap majority filter on q, most recent rising and falling edges, the two half-periods |
| tdc_normalizer | period from 64 cycles of half-periods, reciprocal by a sequential divider, fraction eps |
| phase_detector | reference accumulator, phase error, continuity near a wrap |
| loop_filter | PI with acquisition and tracking gears and a saturating integrator |
| spread_generator | triangle profile, its depth, and the delay of the reference path |
| sigma_delta | first-order modulator on the code fraction, thermometer and sub-unit split |

## Ports of pll_core

| Port | Direction | Format |
|---|---|---|
| fs, rst_n | input | rst_n asynchronous, active low, released on fs |
| q[47:0] | input | q[i] = ckv(t_fs - d0 - (i + 1) step) |
| count[4:0] | input | ckv rising edges up to the first one after fs, modulo 32 |
| fcw[20:0] | input | 5 integer and 16 fraction bits |
| preset_band[4:0] | input | band driven while band search is absent |
| preset_code[16:0] | input | fine code, 9 integer and 8 fraction bits |
| preset_integrator[23:0] | input | signed, UI per cycle, 18 fraction bits |
| gain[15:0] | input | G in LSB per UI per cycle, 10 integer and 6 fraction bits |
| preset_period[11:0] | input | TDC period in stages, 6 fraction bits |
| preset_reciprocal[15:0] | input | 1 / preset_period in 1/stages, 18 fraction bits |
| spread_en, direct_en | input | spread on, direct point on |
| band[4:0], therm[15:0], sub[3:0] | output | DCO controls, registered on fs |
| phase_error, eps, period, integrator, fine_code, spread, running | output | for benches |

The reciprocal of the preset period is an input because the sequential divider needs 8 cycles and the loop starts two cycles after reset. The wrapper computes it from its PERIOD parameter.

## Fixed-point formats

| Signal | Format |
|---|---|
| reference phase | unsigned, 5 integer and 16 fraction bits, wraps modulo 32 |
| eps | unsigned, 10 fraction bits |
| phase error | signed, 15 bits with 10 fraction bits, wraps to [-16, 16) |
| integrator and correction | signed, 24 bits with 18 fraction bits, saturating at ±32 UI per cycle |
| spread and depth | unsigned UI per cycle, 16 fraction bits |
| fine code | unsigned, 9 integer and 8 fraction bits, saturating at 0 and 256 |
| period | unsigned stages, 6 fraction bits |
| reciprocal | unsigned 1/stages, 18 fraction bits |

The code is preset_code - G (y - s), with s the spread when direct_en is high and 0 otherwise. Before G is applied, y - s is clamped to ±8 UI per cycle, which drives the code to a rail for any G above 32.

## Registers on each path

| Path | Registers |
|---|---|
| q and count to the phase error | none |
| q and count to therm and sub | 1 (the sigma-delta output registers) |
| phase error to the integrator | 1 |
| spread profile to the code (direct point) | 1 (the same code registers) |
| spread profile to the reference accumulator | 2 (one delay register, then the accumulator) |
| TDC half-periods to the reciprocal | 64-cycle block, then 8 cycles of division |
| rst_n release to the code registers | 1 synchroniser stage (the preset is shown before) |
| rst_n release to the first loop cycle | 2 synchroniser stages |

The spread sample that the direct point puts into the code at one edge enters the reference accumulator one edge later. The DCO runs that code for a whole cycle before the phase it gains is sampled, so the two points line up. The delay of the reference path is the parameter SPREAD_REFERENCE_DELAY (default 1), which exists for the delay sweep only.

## Phase detector

On the first loop cycle the reference phase loads count + 0.5, so an integer FCW locks with fs at mid-period. After that it adds FCW - s every cycle. The DCO phase is count + eps, and the error is the difference wrapped to [-16, 16).

Where eps is below 0.1 or above 0.9, the counter and the TDC can disagree by one cycle. There the detector takes count - 1, count or count + 1, whichever keeps the error nearest its previous value. The rule holds only while the disagreement stays inside that zone. In the model the counter sees fs and the TDC sees fs - d0, so d0 plus one TDC stage must stay below 0.1 UI (100 ps at 1 GHz). The TDC and counter designs must keep to that.

## TDC normalisation

The edge search runs on a majority-filtered copy of q, so a single flipped bit moves an edge by one stage at most. The end bits 0 and 47 are used as sampled. The high half-period runs from the most recent falling edge to the next older rising edge, and the low half-period likewise. Each block of 64 cycles gives mean high plus mean low as the period, or twice the one mean when only one polarity was seen. The divider then takes 4 cycles for the period and 4 for the reciprocal, and both are updated together.

The fraction is eps = (rise + 1.5) / period. The edge lies between samples rise and rise + 1, so rise + 1.5 is the middle of the stage. With rise + 1, the phase is biased by half a stage wherever it sweeps across the TDC grid, but not where the loop sits on one threshold. Under the spread profile that bias followed the profile and added 2.3 ps to the spread error (9.0 ps against 6.7 ps, model at tt).

## Loop filter

The correction is y = α e + I, where I already includes ρ e of the current cycle. This is the form for which the tracking gains α = 5/32 and ρ = 2^-8 give 1.96 MHz and 1.0 dB of peaking with one cycle of latency. The first 32 loop cycles use α = 1/2 and ρ = 2^-5. On the last of them (α_acquire - α_track) e is added to the integrator, so the correction does not step at the gear change. The integrator saturates at ±(2^23 - 1) LSB and never wraps.

## Spread generator

The profile is s = depth · k / 256, with k rising from 0 to 256 and falling back, 512 reference cycles a period. The depth is FCW × 0.5 %, computed as FCW × 83886 / 2^24, and limited so that FCW - depth stays at or above 15.92. The depth changes only where k is 0, where the spread is zero.

## Sigma-delta

The 8 fraction bits are added to an 8-bit residue every cycle. The carry goes into the whole 9-bit integer, which saturates at 256, and only then is the integer split into units (integer / 16, thermometer) and sub-units (integer % 16). Code 256 gives all 16 units and sub 0.

## Reset and start

rst_n clears every register at once. While the code registers are in reset, band, therm and sub show the preset band and code through a multiplexer, so the DCO runs the preset through reset. The code registers leave reset on the first fs edge after release and load the preset on the second. The loop leaves reset one cycle later and starts on the first cycle whose samples show an edge, normally the third fs edge after release.

| Parameter of pll_core | Default | Use |
|---|---|---|
| SPREAD_REFERENCE_DELAY | 1 | cycles from the direct point to the reference path, 0 and 2 for the delay sweep only |
| ACQUISITION_CYCLES | 32 | cycles of the acquisition gear, 0 starts in tracking |
| START_ALIGNED | 0 | the first cycle loads count + eps, so the first error is zero, for runs begun in lock |

## d_cosim wrapper

model/cosim_top.sv wraps pll_core for ngspice d_cosim, built with Icarus (simulation="ivlng") or with Verilator through vlnggen. The presets are module parameters (FCW, PRESET_BAND, PRESET_CODE, PRESET_INTEGRATOR, GAIN, PERIOD, SPREAD_EN, DIRECT_EN) in the fixed-point formats above, and the wrapper computes the preset reciprocal from PERIOD. The input is two ports, din_high[22:0] = {fs, rst_n, count[4:0], q[47:32]} and din_low[31:0] = q[31:0], and the output is dout[24:0] = {band[4:0], therm[15:0], sub[3:0]}. The input is split because d_cosim passes at most 32 bits through one port (with Icarus the bits above 31 were folded onto the low word). In port order the XSPICE node list is fs, rst_n, count4 to count0, q47 to q0.

From the first loop cycle on, the wrapper prints one line per fs edge on standard output: LOOP, the index of the fs edge from time zero, the phase error in UI, eps, count, the fine code in LSB and the period in stages. Each line holds the samples of the previous fs edge and the code registered at that edge. Standard output is used because file output crashed the Verilator shim of d_cosim.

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
| spread_en, direct_en | 0, 1 | |
| settle_periods, measure_periods | 2, 16 | profile periods before and during the spread figures |
| tdc_offset_steps | 1 | move the TDC offset by 1/16 stage per measured period |

The DCO frequency is f_band(band) (1 - fine_lsb / f_center (c - 128)), where c sums the weights of the active fingers, and its phase is integrated piecewise between code changes. The TDC samples the recorded ckv edges along its chain, and the counter counts ckv edges with the resampler and retiming flops of the counter block.

The spread figures use the true phase error, the reference accumulator minus the DCO phase at the TDC sampling point. It is averaged over the measured periods position by position, and the peak and rms of that average are reported. The TDC offset is ramped, not stepped, by 1/16 stage over each measured period. A step is a phase step to the loop, and its transient repeated at the same profile position in every period.

## Results

Model figures are at the tt targets of the plan (1 GHz at band 16 and code 128, fine LSB 240 kHz, TDC step 40 ps, d0 20 ps), not yet fitted to the transistor benches. Logic figures come from the testbenches alone.

| Figure | Value | Limit | Run |
|---|---|---|---|
| logic bench failures | 1 (model_spread_closed), every testbench passes | 0 | `python3 scripts/logic_bench.py` |
| reset_unknown_outputs | 0 | 0 | same run, reset_tb |
| lock, preset code 124 (+0.096 %) | -0.1 ppm, 1.00 TDC steps, start 0.400 UI | 200 ppm, 2 steps | same run |
| lock, preset code 132 (-0.096 %) | -14.9 ppm, 0.00 TDC steps, start 0.400 UI | 200 ppm, 2 steps | same run |
| spread_error_ps, 16 periods, offset ramped | 6.67 | 4 | same run (miss) |
| spread_error_ps, fixed TDC offset | 7.90 | | `scripts/model_loop.py --case spread` |
| spread_open_ps, direct point off | 105.8 | above 15 | `python3 scripts/logic_bench.py` |
| delay sweep 0, 1, 2, rms of the averaged error | 2.68, 1.88, 1.95 ps | minimum at 1 | `scripts/model_loop.py --case sweep` |
| delay sweep 0, 1, 2, exact fraction, peak | 4.94, 1.18, 4.55 ps | minimum at 1 | same run |
| spread_error_ps, exact fraction, fine LSB 60 kHz | 0.40 | | loop_tb with ideal_fraction 1, fine_lsb 60e3 |
| spread_error_ps, gain 1 % high and low | 8.19, 7.52 | | loop_tb with gain_error 0.01 and -0.01 |
| Yosys synth of pll_core | passes, 12094 generic cells | | `yosys -p "read_slang rtl/*.sv --top pll_core; synth -top pll_core"` |
| Verilator lint, -Wall | no warning besides unused signals | | `verilator --lint-only -Wall rtl/*.sv --top-module pll_core` |
| d_cosim with Icarus under ngspice 45 | runs, band 16 on the outputs, LOOP lines printed | | scratch deck outside the repository |

With the exact fraction the sweep has a clear minimum at a delay of 1, and the one-cycle error on either side (4.5 to 4.9 ps) agrees with the 2.9 to 4.2 ps that the plan estimated. The remaining 1.18 ps at a delay of 1 scales with the fine LSB (0.40 ps at 60 kHz), so it comes from the first-order sigma-delta, whose quantisation follows the profile too.

## Open issues

- The spread error misses 4 ps. With the TDC replaced by an exact fraction (1 ps resolution, forced in a scratch run) the same loop gives 1.34 ps, so the remainder comes from the 40 ps TDC quantisation. Where the reference phase drifts across the TDC grid slowly (near the top of the profile and where the spread per cycle is near a whole number of stages) the loop lags the drift by part of a stage, and that lag follows the profile. Moving the TDC offset does not average it out.
- The measured period shows a bias of up to 0.5 % when the phase stands still (25.125 stages for 25 in the wrapper bench), because the two half-period means then come from different cycles.
