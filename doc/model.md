# Real-number model

The model is SystemVerilog with real numbers in model/, run in Icarus around the unchanged logic of rtl/. It stands for the DCO, the TDC and the counter. The model bench (`scripts/corner.py model`) fits it at one corner from short transistor decks on the schematic, then closes the loop with the logic and reads the model rows. Every figure below is model, fitted to the schematic, unless it says otherwise.

## Equations

The DCO runs a frequency set by its band and its effective fine code, and integrates it into a phase.

- Effective code: c = sum of the unit weights that are on + sum of the sub-unit weights that are set + code_error(n), where n = 16 × units + sub is the applied code. Nominal weights are 16 and 1, 2, 4, 8, and code_error carries measured step errors.
- Frequency: f = f_band × (1 − s·x + b·x²) × (1 + k_T·ΔT), with x = c − 128, s the relative slope per LSB and b the bow per LSB squared, both fitted at code 128 of the band in use.
- Phase: φ(t) is piecewise linear in time. A new code takes effect code_delay (100 ps) after the logic's register, and the phase is continuous across it.

The TDC samples the DCO phase along its chain at each fs edge. Stage i is sampled at t_fs − d0 − Σ_{j≤i} τ_j, where d0 is the fitted offset from fs to the first sample and τ_j the fitted stage delays, and reads high while frac(φ) < duty. The counter counts the first rising edge after fs + t_skew, and its count is retimed at the falling edge after that one.

Two forms of the TDC and counter exist. The edge form keeps a history of ckv edges and runs the counter's flops on them. The phase form reads φ(t) directly, so a run has no events at the DCO rate. The model bench uses the phase form, and the step run that is compared with the transistors uses the edge form.

## Fit

The bench runs five decks through the corner's model header and the cells' schematics, one ngspice process at a time, with the loop bench's 10 ps maximum step for the DCO points, which read within 0.03 % of a 2 ps step in the DCO fit deck at tt.

| Quantity | Deck | Fit |
|---|---|---|
| Band table | DCO, bias and output load, bands 0, 8, 16, 24, 31 at code 128, then the bands around the search band | log-frequency interpolation over the 32 bands, and the band search of the logic repeated on it |
| Fine curve | the chosen band at codes 0, 128 and 256 in one window | s and b from the three frequencies, the preset code for 1 GHz, and the local LSB there |
| TDC stages | the TDC bench's first cycle, with the crossing of every chain node | τ_i as the mean of the rising and falling edge's delay, d0 from ckv to c0 less fs to the flop clock |
| Counter skew | the counter with fs bisected in seven probes across a ckv edge, each run to 14 ns | t_skew as the middle of the last early and first late probe, each probe's ckr at least 0.5 ns before the end |

The gain that the logic is given is referred to the straight line through code 128, so the bench converts the bow into a gain error at the code in question (the preset code, or the middle of the spread profile).

## Runs

| Run | What it does |
|---|---|
| Cold start | pll_top from reset at FCW 20, around the phase form, through bias wait, band search, gain seed, acquisition, LMS training and tracking. It keeps the reset value of CONTROL, whose spread enable is clear, so it ends in tracking and the background LMS does not run in it. The calibrated gain that the later runs take is the one the training left. Lock must rise and hold for 10 µs, and every state from search to tracking must have been passed. |
| Bandwidth | the tracking gear at the preset code, with the fraction exact, and eight TDC offset steps of 0.2 UI, up and down in turn, 1024 cycles apart. The step responses are averaged, the transfer function is that of the first difference over 256 cycles, and peaking is searched below the 3 dB point. Run with the calibrated gain and with the gain exact at the preset code and forced 4 % high and low. |
| Spread | 2 settling and 16 measured profile periods with the direct point on, the TDC offset moved by 1/16 of a stage each period. The figure is the peak of the 16-period average with its mean removed. Run with the calibrated gain, with the gain exact mid-profile and forced 1 % high and low, and with the worst fine-bench sample's hand-over error. spread_open is the same run with the direct point off. |
| Sources | the spread run with the gain exact mid-profile and each source turned off in turn (below) |

The row figure takes the worst case: the bandwidth furthest from 2 MHz, the largest peaking and the largest spread error. kdco_error_pct compares the calibrated gain with the fitted gain at the middle of the profile, where the background LMS on the spread slope settles.

The fine bench measures the hand-overs at codes 16, 32 and 128 only, not the steps that the profile crosses, so the worst sample's own weights at those steps cannot be had. The bench puts the worst step error of the eight samples at tt (−0.554 LSB, sample 8, hand-over 32, `signoff sim signoff/pegspread.toml fine --corner tt`) at every hand-over as a stand-in, at every corner.

## Rows

From the model bench in the clean-clone CI run of commit a2b5255, model fitted to the schematic at each corner. The bench took 4.7 (tt), 4.0 (ss) and 5.5 (ff) CPU minutes.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| cold_start_us | ≤ 50 | 31.38 | 31.38 | 31.38 |
| bandwidth_mhz | 1.5 to 2.5 | 1.862 | 2.073 | 1.890 |
| peaking_db | ≤ 1.5 | 1.041 | 1.088 | 1.066 |
| spread_error_ps | ≤ 4 | 15.64 | 19.78 | 15.86 |
| spread_open_ps | ≥ 15 | 106.5 | 115.5 | 106.5 |
| kdco_error_pct | datasheet | −0.39 | −0.48 | −0.11 |

The cold start took the same 31.38 µs at every corner. The calibrated gain is within 0.5 % of the fitted gain mid-profile at every corner, since the training straddles the codes that the spread crosses (Gain calibration in the logic notes). It read −1.73, −1.89 and +4.06 % in CI's run of commit 1078c81, when the training stepped toward mid-scale. TDC quantisation still sets the spread error: the exact fraction in place of the TDC leaves 3.3, 2.7 and 2.7 ps.

| Case | tt | ss | ff |
|---|---|---|---|
| Bandwidth, gain calibrated, MHz | 2.028 | 2.008 | 1.925 |
| Bandwidth, gain 4 % high, MHz | 2.025 | 2.073 | 1.964 |
| Bandwidth, gain 4 % low, MHz | 1.862 | 1.936 | 1.890 |
| Peaking, largest of the three, dB | 1.041 | 1.088 | 1.066 |
| Spread error, gain calibrated, ps | 10.13 | 16.61 | 8.99 |
| Spread error, gain 1 % high, ps | 11.30 | 18.82 | 9.24 |
| Spread error, gain 1 % low, ps | 8.81 | 19.78 | 9.77 |
| Spread error, worst fine sample, ps | 15.64 | 17.12 | 15.86 |
| Spread error, TDC offset not stepped, ps | 9.47 | 14.69 | 8.18 |
| Spread error, exact fraction in place of the TDC, ps | 3.33 | 2.74 | 2.73 |

| Fit | tt | ss | ff |
|---|---|---|---|
| Band, preset code | 12, 85.59 | 24, 106.1 | 7, 133.1 |
| Local LSB, kHz | 319.5 | 302.2 | 306.9 |
| Bow, b × 128², ppm | 3718 | 3063 | 4202 |
| TDC step, ps | 61.85 | 84.68 | 47.91 |
| d0, ps | 73.09 | 95.31 | 62.82 |
| Counter skew, ps | −30.47 | −35.16 | −25.78 |

At ss the counter and the TDC disagree outside the phase detector's continuity zone. There d0 plus one stage is 180 ps, against the 0.1 UI that the zone covers. The down-spread makes the FCW fractional, so eps sweeps every value, and with the TDC offset moved by up to half a stage a disagreement shows at eps near 0.88, where the detector takes no other integer. The logic's error then slips by 1 UI (45 to 59 cycles in each spread run with the offset stepped, none with it fixed), which raises the noise to 25 to 28 ps rms and the spread error to 24 to 28 ps. With the zone widened to 0.2 in a copy of the logic, the gain-exact case of an earlier ss fit had no slip and read 18.1 ps. The bench prints the slipped cycles of every spread case (spread_slips_*).

## Spread error by source

From the gain exact mid-profile, with each source turned off in turn, in the same runs. The noise is the rms of the phase error that does not repeat with the profile, which the 16-period average leaves at about a quarter of its value. The bench runs every source at tt, and at ss and ff the gain-exact and exact-fraction cases only.

| Case, spread error in ps (noise in ps rms) | tt | ss | ff |
|---|---|---|---|
| Gain exact | 9.56 (7.02) | 25.57 (28.2) | 8.15 (5.32) |
| Gain exact, TDC offset not stepped | 7.97 (7.06) | | |
| Exact fraction in place of the TDC | 1.80 (1.83) | 1.72 (1.72) | 2.45 (1.74) |
| Bow off | 8.63 (6.76) | | |
| Exact fraction, bow off | 1.77 (1.71) | | |
| Uniform quantiser of one stage, exact period | 10.69 (5.73) | | |
| The same with subtractive dither | 3.95 (6.26) | | |
| TDC chain and logic with subtractive dither | 6.44 (7.54) | | |

TDC quantisation is the largest term at every corner, about 7.8 ps of 9.6 at tt. A phase that moves slowly across the grid is seen late in the direction of its motion, and the lag follows the profile whatever the offset. At tt the gain residual after calibration adds about 3 ps, the bow nothing that shows above the noise, and 1.8 ps remains with the TDC and the bow off. The worst fine sample's hand-over error (−0.554 LSB) adds 3.6 ps at tt. If the term is linear in the step error, the fine bank's design target of 0.05 LSB would leave about 0.3 ps.

The dither cases are a testbench prototype, not the design. The TDC model samples each edge a known 0 to 15/16 of a stage early, from four bits of a 15-bit LFSR, and the testbench adds the same amount back to the logic's eps through its reciprocal, as the phase detector would. This makes the detector's mean response linear and removes the lag of a uniform quantiser (10.69 to 3.95 ps at tt). The quantisation noise then stays white, at the level that the jitter budget already assumes for the TDC, but after 16 periods about 1.9 ps rms of it is left at tt, and its peak over the profile is 4 to 6 ps depending on the dither sequence. With the real chain and the logic's normaliser the dither gave 6.44 ps here, and 5.50 to 7.76 ps over three sequences on an earlier tt fit. Half the TDC step with the dither gave 3.2 to 4.5 ps over three sequences on that fit. The dither and a finer step are needed together.

## Step run for the loop bench

The loop bench compares the transistor step run with the model fitted at the same corner. It calls two functions of scripts/model_bench.py:

- `fit(corner)` runs the fit decks and returns the model's parameters (a dict of name and value strings) and the fit figures (band, code, lsb_hz, slope, bow, f_128, step, offset, skew).
- `step_run(work, parameters, fitted, start_error, cycles=60)` runs the edge form from the preset codes with the first phase error start_error (UI), the gain exact at the preset code and the acquisition gear first, and returns the logic's phase error of every loop cycle in UI.
