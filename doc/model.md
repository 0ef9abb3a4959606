# Real-number model

The model is SystemVerilog with real numbers in model/, run in Icarus around the unchanged logic of rtl/. It stands for the DCO, the TDC and the counter. The model bench (`scripts/corner.py model`) fits it at one corner from short transistor decks on the schematic, then closes the loop with the logic and reads the model rows. Every figure below is model, fitted to the schematic, unless it says otherwise.

## Equations

The DCO runs a frequency set by its band and its effective fine code, and integrates it into a phase.

- Effective code: c = sum of the unit weights that are on + sum of the sub-unit weights that are set + code_error(n), where n = 16 × units + sub is the applied code. Nominal weights are 16 and 1, 2, 4, 8, and code_error carries measured step errors.
- Frequency: f = f_band × (1 − s·x + b·x²) × (1 + k_T·ΔT), with x = c − 128, s the relative slope per LSB and b the bow per LSB squared, both fitted at code 128 of the band in use.
- Phase: φ(t) is piecewise linear in time. A new code takes effect code_delay (100 ps) after the logic's register, and the phase is continuous across it.

The TDC samples the DCO phase along its chain at each fs edge. Stage i is sampled at t_fs + t_d − d0 − Σ_{j≤i} τ_j, where d0 is the fitted offset from fs to the first sample, τ_j the fitted stage delays and t_d the fitted delay of the dither code that the logic set for this edge, and reads high while frac(φ) < duty. The counter sees the undithered fs, which the phase detector's continuity zone covers. The counter counts the first rising edge after fs + t_skew, and its count is retimed at the falling edge after that one.

Two forms of the TDC and counter exist. The edge form keeps a history of ckv edges and runs the counter's flops on them. The phase form reads φ(t) directly, so a run has no events at the DCO rate. The model bench uses the phase form, and the step run that is compared with the transistors uses the edge form.

## Fit

The bench runs five decks through the corner's model header and the cells' schematics, one ngspice process at a time, with the loop bench's 10 ps maximum step for the DCO points, which read within 0.03 % of a 2 ps step in the DCO fit deck at tt.

| Quantity | Deck | Fit |
|---|---|---|
| Band table | DCO, bias and output load, bands 0, 8, 16, 24, 31 at code 128, then the bands around the search band | log-frequency interpolation over the 32 bands, and the band search of the logic repeated on it |
| Fine curve | the chosen band at codes 0, 128 and 256 in one window | s and b from the three frequencies, the preset code for 1 GHz, and the local LSB there |
| TDC stages | the TDC bench's first cycle, with the crossing of every chain node | τ_i as the mean of the rising and falling edge's delay, d0 from ckv to c0 less fs to the flop clock |
| Counter skew | the counter with fs bisected in seven probes across a ckv edge, each run to 14 ns | t_skew as the middle of the last early and first late probe, each probe's ckr at least 0.5 ns before the end |
| Dither delays | the first window stage with its dither alone, driven by the TDC's reference buffer, one fref pulse a code after three lead pulses, 5 ps maximum step | t_d of codes 0 to 15 against code 0, which must rise with the code |

The band points run 6 skipped and 6 measured periods, and the fine points 8 and 16, shared by the three codes of the band. Longer windows (10 and 24) moved the tt fit by 0.3 codes at the preset and by 0.05 % of the bow, and took about 20 % more CPU in the DCO decks (scratch runs of the model bench at tt).

The gain that the logic is given is referred to the straight line through code 128, so the bench converts the bow into a gain error at the code in question (the preset code, or the middle of the spread profile).

## Runs

| Run | What it does |
|---|---|
| Cold start | pll_top from reset at FCW 20, around the phase form, through bias wait, band search, gain seed, acquisition, LMS training and tracking. Lock must rise and hold for 10 µs, and every state from search to tracking must have been passed. The testbench then turns the spread on and runs 24 profile periods of background calibration, with lock held throughout, and the two gains it leaves are the calibrated gains of the later runs. |
| Bandwidth | the tracking gear at the preset code, with the fraction exact, and four TDC offset steps of 0.2 UI, up and down in turn, 1024 cycles apart. The step responses are averaged, the transfer function is that of the first difference over 256 cycles, and peaking is searched below the 3 dB point. Run with the calibrated gains and with the gain exact at the preset code and forced 4 % high and low. |
| Spread | 1 settling and 16 measured profile periods with the direct point on, the TDC offset moved by 1/16 of a stage each period. The figure is the peak of the 16-period average with its mean removed. Run with the calibrated gains, with both gains exact in the middle of their halves and forced 1 % high and low, and with the worst fine-bench sample's hand-over error. spread_open is the same run with the direct point off. |
| Sources | the spread run with the gains exact and a source turned off (below), and with the calibrated gains, the newest edge alone and the chain's step moved by 2 % either way |

The row figure takes the worst case: the bandwidth furthest from 2 MHz, the largest peaking and the largest spread error. kdco_error_pct is the larger of the two halves' errors, each calibrated gain against the fitted gain in the middle of its half, where the background LMS settles.

The fine bench measures the hand-overs at codes 16, 32 and 128 only, not the steps that the profile crosses, so the worst sample's own weights at those steps cannot be had. The bench puts the worst step error of the eight samples at tt (−0.554 LSB, sample 8, hand-over 32, `signoff sim signoff/pegspread.toml fine --corner tt`) at every hand-over as a stand-in, at every corner.

## Rows

From the model bench in the clean-clone CI run of commit 6e99e95, model fitted to the schematic at each corner, with the lvt finger in the fine bank. The bench printed cpu_s of 196, 168 and 188 s at tt, ss and ff, and took 9.2 CPU minutes in all with its fits. The CI run of commit 1d620e5 gave the same figures.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| cold_start_us | ≤ 50 | 31.38 | 31.38 | 31.38 |
| bandwidth_mhz | 1.5 to 2.5 | 2.118 | 1.878 | 1.928 |
| peaking_db | ≤ 1.5 | 1.047 | 1.041 | 1.043 |
| spread_error_ps | ≤ 4 | 11.73 | 9.65 | 9.42 |
| spread_open_ps | ≥ 15 | 102.9 | 102.5 | 102.3 |
| kdco_error_pct | datasheet | −0.26 | −0.16 | −0.18 |

| Case | tt | ss | ff |
|---|---|---|---|
| Bandwidth, gains calibrated, MHz | 1.983 | 2.099 | 1.978 |
| Bandwidth, gain 4 % high, MHz | 2.118 | 2.084 | 2.027 |
| Bandwidth, gain 4 % low, MHz | 1.903 | 1.878 | 1.928 |
| Spread error, gains calibrated, ps | 2.92 | 2.07 | 2.46 |
| Spread error, gains 1 % high, ps | 3.50 | 2.53 | 3.40 |
| Spread error, gains 1 % low, ps | 3.24 | 3.22 | 2.88 |
| Spread error, worst fine sample, ps | 11.73 | 9.65 | 9.42 |
| Calibrated gain against the fitted gain, upper half, % | −0.26 | −0.16 | +0.09 |
| Calibrated gain against the fitted gain, lower half, % | +0.10 | −0.01 | −0.18 |

| Fit | tt | ss | ff |
|---|---|---|---|
| Band, preset code | 12, 95.37 | 24, 119.3 | 7, 144.2 |
| TDC step, ps | 61.77 | 84.63 | 47.87 |
| Dither step on the stage, mean (smallest, largest), stage | 0.0628 (0.0623, 0.0633) | 0.0661 (0.0647, 0.0671) | 0.0595 (0.0591, 0.0599) |

The spread error misses its row at every corner through the worst-sample case alone (+0.313 LSB at every hand-over, the lvt bank's worst sample). Without it the worst is 3.50 ps, at tt with the gains 1 % high ('Design failures', Spread error by source).

## Spread error by source

The same CI run. Each case turns one source off from the gains exact in the middle of each half, or changes the detector with the gains calibrated. The noise is the rms of the phase error that does not repeat with the profile, which the 16-period average leaves at about a quarter of its value.

| Case, spread error in ps | tt | ss | ff |
|---|---|---|---|
| Every edge, gains calibrated (the design) | 2.92 | 2.07 | 2.46 |
| Newest edge alone | 5.70 | 9.68 | 5.07 |
| Every edge, chain step 2 % longer / shorter | 3.94 / 2.25 | 2.02 / 5.21 | 2.06 / 2.28 |
| Newest edge, chain step 2 % longer / shorter | 6.83 / 8.67 | 8.49 / 8.00 | 5.37 / 3.96 |
| Exact fraction in place of the TDC | 1.67 | 1.55 | 1.69 |
| Exact fraction, bow off | 1.34 | 1.47 | 1.76 |
| Uniform quantiser of one stage, no dither | 11.71 | 14.64 | 8.53 |
| The same with the sampling dither | 5.54 | 7.06 | 3.40 |

The dither removes the lag of a uniform quantiser, which sees a slowly moving phase late in the direction of its motion, and halves its error. Every edge then halves what the newest edge leaves, and comes within about 1 ps of an exact fraction. What the two gains leave of the bow is within the noise. At ss a chain 2 % faster puts the 1 GHz half period on 6.02 stages, where the edges' errors are alike and every edge gains little ('TDC', Phase detector: every edge).

## Model against the transistors

The loop bench (`scripts/corner.py loop`) runs the model from the start of each of its two transistor runs, at
the same corner and for the same cycles. The model's DCO is laid through the fitted code's frequency with the
local slope there, its TDC takes the fitted stage delay and the dither stage's fitted delay of each code, and the
logic is the same RTL with the same preset (`model_parameters` in scripts/corner.py).

A run starts where the transistor run started: the same codes, the same first reading of the logic, the same
dither seed from reset, the phase where the transistor run's phase lay within the TDC step that the logic read
(`start_offset_stages`, in stages from the middle of the step), and the start cycle's own sampling instant
(`first_sample_delay`). The logic prints its 48 TDC samples and the dither code of each sampled edge on every
LOOP line, and the deck saves the chain input and one branch of the samplers' clock (clk_a). For each cycle the
bench takes the age of the chain input's newest rising edge at the samplers' clock, less the stage that the
samples show. Its mean over every cycle of both runs is the sampling offset, which the dither spreads evenly
over the step, and the first cycle's remainder is where the run's phase lay. A remainder beyond the step, from
the noise of the mean, is held 0.49 stage from the middle.

The start cycle's sample came 4.3 ps earlier than the later undithered ones in the step runs at tt and ss and
in the in-lock run at ss, and 0.1 ps or less in the other runs, a start-up of the whole deck from its operating
point. The model takes that
sample as early and places its phase against it, and samples the later cycles as usual. Before these two
changes the model started in the middle of the step with no early sample, and at ss the transistor run's phase
lay 0.49 stage from the middle, so the transistor's readings crossed into the next step at cycle 1 and the
model's did not ('Design failures', Loop and simulation).

The bench also prints a sampling trace of each run: the dither code of every cycle, the delay that it gave the
samplers' clock in the whole deck against the model's, the true phase error, the logic's reading, and the newest
rising edge as the transistor TDC read it and as the model TDC reads the same chain input at the undithered
instant plus the model's delay of the code. The trace times the samplers' clock and not fs, because the fs node
moves by up to 15 ps with the DCO's phase under the counter's clocked input, where the samplers' branches stay
within 0.7 ps (scratch deck of the TDC with the counter on fs, ideal ckv at ten phases, tt).

| Loop bench, commit 4583c57, schematic | tt | ss | ff |
|---|---|---|---|
| Fit: band, code | 12, 94 | 24, 119 | 6, 24 |
| Dither stage's fit, stage a code (logic: 0.0625) | 0.0644 | 0.0669 | 0.0620 |
| Sampling offset, stages | -1.356 | -1.379 | -1.335 |
| Step run's first phase from the middle of its step, stages | +0.326 | +0.49 (held) | -0.021 |
| Step run's start sample against the later ones, ps | -4.25 | -4.29 | -0.09 |
| In-lock run's first phase from the middle of its step, stages | +0.025 | +0.308 | -0.316 |
| TDC readings apart, step run's dithered cycles, stages | 0 | 0 | 0 |
| model_error_pct | 14.08 % | 8.23 % | 9.76 % |

What is left of model_error_pct comes from the true phases themselves. At tt they part by 0.02 UI between cycles
2 and 3, while the acquisition gear moves the code by tens of LSB, where the model's linear bank through the
preset code's local slope leaves out the bow, and one reading a step apart at cycle 4 follows. One reading a
step apart moves the figure by about 5 to 10 %.

### In lock

The in-lock run starts at the fitted integer code, whose frequency lies up to 200 ppm from 1 GHz, with the
integrator at zero and no phase error, and holds the tracking gear for 16 cycles. The model runs from the same
codes, first phase and dither seed, with the tracking gear from the first cycle. The figures are those of the
true phase error over the 17 logged cycles, about its mean, in TDC steps, and its drift over the run.

| Loop bench, commit 4583c57, schematic | tt | ss | ff |
|---|---|---|---|
| Start frequency of the transistor run | +38.5 ppm | -93.8 ppm | +86.0 ppm |
| rms, transistors and model, steps | 0.168, 0.097 | 0.461, 0.394 | 0.131, 0.072 |
| Peak, transistors and model, steps | 0.252, 0.190 | 0.759, 0.645 | 0.267, 0.137 |
| Drift, transistors and model, ppm | +92.3, +51.2 | +306.3, +275.1 | +50.5, +1.6 |

| Loop bench, commit 9437d55, extracted DCO core | tt | ss | ff |
|---|---|---|---|
| Fit: band, code | 13, 116 | 26, 103 | 6, 30 |
| Start frequency of the transistor run | -141.5 ppm | -145.0 ppm | -130.8 ppm |
| rms, transistors and model, steps | 0.249, 0.203 | 0.474, 0.413 | 0.227, 0.198 |
| Peak, transistors and model, steps | 0.405, 0.346 | 0.785, 0.678 | 0.446, 0.424 |
| Drift, transistors and model, ppm | +145.5, +117.9 | +314.9, +287.7 | +65.1, +64.9 |

With the extracted core in the loop every in-lock run starts 131 to 145 ppm slow, at the integer code that the
fit put 98 to 121 ppm below 1 GHz, and the model follows the transistors within 0.07 step rms and 28 ppm of
drift at every corner (`signoff sim signoff/pegspread.toml loop --corner tt,ss,ff -j 6`).

Started from the same state, the model wanders as the transistors do where the wander is largest (ss, where
the start is 94 ppm slow and the phase drifts by three quarters of a step while the integrator pulls the
frequency in), and within a quarter of a step elsewhere. The 282.7 ppm of the ss in-lock run, set against 22.4
ppm in the model's settling run (design review 48), compared two different runs: the settling run is read 0.8 us
after its step, when the integrator has long settled. The transistor runs drift 30 to 50 ppm more than the model
in 320 ns, which is 0.1 to 0.3 step of phase. We have not found where that comes from, and the settling run's
figures rest on the model.
