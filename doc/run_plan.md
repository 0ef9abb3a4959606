# Loop run plan

The lock rows ask for the closed loop on transistors from preset codes and a 0.4 UI phase error, read over the
16 reference cycles from 0.8 to 1.12 us. A whole transistor run of that length takes two to three hours a
corner, so the loop bench (`scripts/corner.py loop`) takes the specification's fallback at every corner. It fits
the blocks on transistors, runs the lock on the fitted real-number model, and makes two short transistor runs
side by side, one in lock and one from the step.

## Runs at each corner

| Run | Blocks | Simulated | Figures |
|---|---|---|---|
| DCO fit | DCO with its bias, output buffer and load, codes held by sources | 50 ns a point, about 10 points | band, fine code, LSB (edges 20 to 40), time of the 20th ckv edge |
| TDC fit | TDC bench with the reference buffer in front | 42 ns | stage delay, fref to fs delay, input delay, sampler offset |
| Settling runs | real-number DCO, counter and TDC fitted above, logic in Icarus, the loop held 100 cycles at the preset codes while the logic measures the period, then released from +0.4 and from -0.4 UI | 2 us and 1.12 us each | `freq_error_ppm`, `phase_error_steps` (the worse run), the period held at the release |
| In-lock run | every block on transistors, logic in Verilator through d_cosim, tracking gear | 17 loop cycles, about 355 ns | start frequency, count, sign, spur, transistor lock figures |
| Step run | as the in-lock run, acquisition gear, 0.4 UI error | 8 loop cycles, about 175 ns | the transistor side of `model_error_pct` |
| Model step | the settling run's model from the step run's first phase error | 1.12 us | the model side of `model_error_pct` |

The in-lock and step runs start the logic at once, with the period that it held at the release of the settling
run from +0.4 UI as its preset, because 100 cycles of transistors before the release would take two to three CPU
hours. They are independent decks, so the bench starts them together and each holds one core.
Each stops 3 ns after the fitted time of its last logged fs edge, the reference ramp's start plus the fs delay of
the TDC fit. The logic's reset synchroniser takes two fs edges, and its first loop cycle takes its reference
phase from the samples of the edge before it, which must therefore lie one reference period earlier. So the
deck gives one short wake pulse (ramp from 0.3 ns, 3 ns high) ahead of the 50 MHz train, which starts between 7
and 8 ns; the wake pulse and the train's first edge clock the synchroniser, and the loop's first cycle is the
train's second edge, about 31 ns into the run in place of 45.

## Start in place

Both transistor runs start at the fitted band and integer fine code from the operating point. d_cosim holds its
outputs at 0 until its first evaluation, so every code line that is 1 at the preset leaves the logic through an
inverting kit cell (inv_2) in place of a buf_2, and the wrapper inverts the same lines (`INVERTED_LINES`). No
code line moves before the logic drives it, so the DCO runs at the fitted code from the first cycle. There is no
probe run and no code correction.

The reference edge is placed from the fits alone. The fit deck starts from the same operating point as the
whole deck, so the ckv edges follow the fit deck's 20th edge at one fitted period each, and fs follows the
reference ramp by the TDC fit's delay. The ramp is placed so that the logic reads a fraction of 0.5 UI
(in-lock run, no phase error) or 0.1 UI (step run, 0.4 UI error) at its first cycle. The logic takes an edge
between samples i and i + 1 as i + 1.5 stages old, which the placement includes.

A transistor run that starts more than 200 ppm from 1 GHz fails the bench, because it shows neither lock nor the
model's step. The start frequency is read from the ckv edges from 20 ns to the first loop cycle, where the fit
reads its edges. The drawn core runs fast for about 20 ns after the .ic that starts it: in the first loop bench on
the extracted core (ff, band 6, code 22) the in-lock deck read +350 ppm over 10 to 20 ns and +119 ppm over 20 to
40 ns, against +138.5 ppm in the fit and +137 to +141 ppm in every 40-edge window of a 300 ns copy of the fit
deck, so the window from 10 ns read +244 ppm and failed the bench, where the schematic had started within 62 ppm
of its fit.

Both decks depend on the maximum step, and by about the same amount. At tt, band 12, code 85 the fit deck read
999.8745 MHz with a 10 ps maximum step and 1000.1905 MHz with 2 ps (+316 ppm), and the in-lock deck of the run
under Wall time, stopped at 45 ns, read the DCO from 10 to 43 ns at -163, +159 and +229 ppm from 1 GHz with
10, 5 and 2 ps (+392 ppm from 10 to 2 ps). Both are within 0.05 % of their 2 ps figure at 10 ps, and the whole
deck runs 38 ppm slower than the fit at 10 ps and 38 ppm faster at 2 ps. The fit's 25 fF estimate on ckv
is not what separates them: 0, 10 and 25 fF read within 1.5 ppm at 2 ps (ngspice on copies of the bench's
decks).

## Model agreement

The step run's first 8 loop cycles are compared with the model run from the step run's own first phase error.
The logic's phase error is quantised to whole TDC steps on both sides, so the row compares the true phase
error, taken from the fs and ckv edges of the transistor run and from the model's own phase, each aligned to
the logic's first error. The sampling dither moves each fs edge by its own code, so the transistor run's phase
is read on an exact grid of the reference period through the fs edges of the reference train, which is where
the model reads its own. Read at the dithered edges it differed from the model by up to 0.09 UI a cycle. `model_error_pct` is the rms difference over the rms transistor response. The bench
also prints the same figure on the logic's errors as `model_logic_error_pct`.

The model starts where the transistor run started: its codes, its first reading, its dither seed, and where
its phase lay within the TDC step that the logic read ('Real-number model', Model against the transistors). The
model takes the dither stage's fitted delay of each code. The in-lock run is compared in the same way, with the
model from the in-lock run's own start, and the bench prints the phase error's rms, peak and drift on both.

| model_error_pct | tt | ss | ff |
|---|---|---|---|
| CI of commit e1ed2bf, model started in the middle of its step | 11.76 % | 18.46 % | 8.21 % |
| Loop bench of commit 9367324, nfet finger, model started where the transistor phase lay | 11.76 % | 10.57 % | 8.21 % |
| Loop bench of commit 7730772, lvt finger | 14.08 % | 17.09 % | 17.52 % |
| Loop bench of commit 4583c57, the start cycle's early sample in the model | 14.08 % | 8.23 % | 9.76 % |
| CI of commit 6e99e95 | 14.08 % | 8.23 % | 9.76 % |
| Loop bench of commit fd5c672, extracted core, mirrors at 12.5x and three load fingers | 14.41 % | 10.78 % | 5.78 %, start window failed |
| Loop bench of commit 9437d55, extracted core, mirrors at 12x and no fixed load | 14.02 % | 13.21 % | 16.10 % |

The loop bench runs are `signoff sim signoff/pegspread.toml loop --corner tt,ss,ff -j 6` on the whole 8-core
machine beside other benches, schematic netlists up to commit 6e99e95 and the extracted DCO core after it. On the
extracted core the fits moved to band 13, code 116 (tt), band 26, code 103 (ss) and band 6, code 30 (ff), with a
local LSB of 297 to 369 kHz, and the lock, spur and model rows hold at every corner, with 3.9 points of margin at
ff against the 5 that the row aims for. The ff run of commit fd5c672 failed its start check ('Start in
place'). The ss difference was the start. The transistor and model TDCs
read the same stage on every dithered cycle, and the transistor run's first phase lay 0.49 stage from the middle
of the step that its logic read, where the model had been placed, so its readings crossed into the next step
sooner and the loop's corrections parted ('Design failures', Loop and simulation). The lvt finger moved the fits
to other codes (94, 119 and 24 in place of 84, 106 and 18), where readings near a step boundary part, at
cycle 1 at ss, whose first phase lay at the edge of its step, and at cycle 2 at ff. One such reading moves the
figure by 5 to 10 %. Timed at the samplers' clock, the start cycle's sample came 4.3 ps early in the step runs at tt
and ss, a start-up of the deck from its operating point, and with the model taking that sample early as well its readings
at ss are the transistors' own on cycles 0 to 4.

## Measured at tt

Both runs used the schematic netlists with the band DAC that keeps nbias still through a band change, and the
same fits. The first, `signoff sim signoff/pegspread.toml loop --corner tt --out build/runs/loop/tt1`, was made
before the bench took the half stage into the reference placement and the true phase error into the row, so
its true-phase figure was computed afterwards from its own waveforms with the bench's code. The second is the
same command with `--out build/runs/loop/tt2`. Both ran on an 8-core machine shared with other simulations
(load about 6).

| Figure | First run | Second run |
|---|---|---|
| Fit: band, code, error at the code | 12, 85, -27.8 ppm | 12, 85, -27.8 ppm |
| In-lock run: start frequency | -164.6 ppm | -148.7 ppm |
| In-lock run: first phase error | -0.073 UI | -0.073 UI |
| In-lock run: count errors, correction sign | 0, +1 | 0, +1 |
| In-lock run: spur | -65.4 dBc | -58.6 dBc |
| In-lock run: phase error on transistors | 1.21 steps | 1.21 steps |
| In-lock run: frequency error on transistors | 330 ppm | 250 ppm |
| In-lock run: input delay, ckv to chain input | | 57.5 ps (TDC fit 56.3 ps) |
| Step run: start frequency | -166.5 ppm | -174.4 ppm |
| Step run: first phase error | 0.289 UI | 0.350 UI |
| model_error_pct (true phase) | 9.8 % | 13.9 % |
| model_logic_error_pct (logic's errors) | 0 % | 19.7 % |
| Settling run: frequency, phase error | 65.2 ppm, 2.22 steps | 65.2 ppm, 2.22 steps |
| In-lock run CPU | 1997 s, 5.20 s/ns | 2080 s, 5.42 s/ns |
| Step run CPU | 1058 s, 5.18 s/ns | 1118 s, 5.48 s/ns |
| Bench CPU | 3620 s | 3779 s |

Both transistor runs start within 200 ppm, with no probe and no code correction. The fit put code 85 at
-27.8 ppm, and the whole deck runs it about 140 ppm slower, so the margin is small. One fine LSB is 300 ppm,
and the nearest integer code can be 150 ppm off at another corner.

The logic reads its fraction in quanta of one stage, (i + 1.5)/16.58 UI at tt, so the start phase lands within
one quantum of its aim. The step run aimed at 0.1 UI and read 0.150. The deck's own input delay matches the
TDC fit's, so the fit's ideal ckv edge does not move the placement.

The step runs of the two runs differ by one quantum in their first reading, and the model follows the
transistors within 0.07 UI over the first 8 cycles of the second run:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Transistors (UI) | 0.350 | 0.354 | 0.170 | -0.040 | -0.184 | -0.188 | -0.100 | -0.007 |
| Model (UI) | 0.350 | 0.350 | 0.166 | -0.032 | -0.146 | -0.164 | -0.122 | -0.073 |

The settling run's phase error (2.22 steps) missed the lock_phase row at tt in both runs. The gear change had
moved one step of TDC quantisation into the integrator, which the loop filter no longer does for an error
within 1/8 UI ('Loop logic', Loop filter). With that change the same tt fit settles to 1.21 steps (model_loop lock case).

## Measured at ss and ff

`signoff sim signoff/pegspread.toml loop --corner ss` and `--corner ff`, schematic netlists, the two corners side
by side on the shared 8-core machine, with the loop filter change above.

| Figure | ss | ff |
|---|---|---|
| Fit: band, code, error at the code | 24, 106, +54.3 ppm | 6, 18, +71.8 ppm |
| Settling run: frequency, phase error | 19.2 ppm, 0.53 steps | 2.8 ppm, 0.62 steps |
| In-lock run: start frequency | +77.1 ppm | +45.3 ppm |
| In-lock run: count errors, correction sign | 0, +1 | 0, +1 |
| In-lock run: spur | -68.0 dBc | -72.5 dBc (window one cycle earlier, below) |
| In-lock run: CPU | 4.92 s/ns | 6.32 s/ns |
| Step run: start frequency, first phase error | +79.0 ppm, 0.374 UI | not printed |
| model_error_pct (true phase) | 4.0 % | not printed |
| Bench CPU | 3248 s | 4167 s |

The ff run stopped before its step comparison. Its last fs edge came 20 ps before the end of the in-lock deck, so
no ckv edge followed it and the clearance measure failed, as it must. The figures in the ff column above were
read afterwards from the same waveforms with the window one cycle earlier. The in-lock deck now runs 5 ns longer.

## Power

The power row is read at tt alone, so signoff runs the power bench (`scripts/corner.py power`) at tt only.
It fits the DCO and the TDC as the loop bench does, then runs the in-lock deck once more with the spread on
(`SPREAD_EN` = 1, the direct point on, the tracking gear and the gains of the in-lock run). In this deck every
block of the PLL, the logic's output cells and the SoC's clock buffer sit on a supply net of their own, each
driven by its own source, and ngspice averages each source's current over the 5 reference cycles (100 ns) from
the first loop cycle. vsupply keeps the bare vdd net, and its current must stay within 1 % of the total, which
shows that no device was left out of the parts. 0 V ties from vdd to each net were tried first and stopped the
deck at its first step ('Design failures', Loop and simulation). The spread's triangle runs at 97.7 kHz, so the
100 ns window sees the sigma-delta and the spread's code steps, and not the sweep itself.

The logic's power comes from OpenSTA (`report_power`) on the routed netlist of pll_top with its SPEF, at the
tt_025C_1v80 Liberty. Its activity comes from a simulation of that netlist itself in Icarus, with the kit's
functional cell models around the real-number DCO, TDC and counter of the tt DCO table (model/activity_tb.sv).
The logic locks from reset at FCW 20, the spread is switched on, and the VCD covers the next 512 reference
cycles, one whole period of the triangle. The d_cosim run can't give the VCD, because Verilator there can't
write files and its `$time` stays at zero. The functional models switch their flops 1 ns after the clock and
their gates in zero time, so glitches are not counted. The paths of the routed netlist and SPEF are set once at
the top of scripts/power.py. Where either is missing the bench fails before it simulates anything.

The bench prints each part, `supply_mw` (every source), `transistor_mw` (every source but the SoC's),
the logic's flops and clock gates in the routed netlist, its internal, switching and leakage power and
OpenSTA's sequential, combinational and clock groups, and `total_mw`, which is `transistor_mw` plus the logic. The
clkbuf_16 that stands for the SoC's clock input is printed as `soc_mw` and left out of the total, while the
charge that the output buffer delivers into its input and the 100 fF wire is in `outbuf_mw`. The buf_2 and
inv_2 cells that drive the code lines in the deck are the logic's output cells, and `codeline_mw` stays in the
total even though the routed netlist may hold output buffers of its own.

The figures below come from the power bench in the clean-clone CI of commit 6998219, on the routed netlist and
SPEF of that run's flow, with schematic blocks and the extracted DCO core, and the logic's also from those of
commit 8ec0dff, the four-stage pipeline with its slow banks clock-gated, whose transistor parts read the same.

| Part | mW |
|---|---|
| Bias | 0.142 |
| DCO | 2.992 |
| Reference buffer | 0.011 |
| TDC | 0.338 |
| Counter | 0.273 |
| Output buffer, with its load | 0.706 |
| Code-line cells (buf_2, inv_2) | 0.002 |
| Transistors, `transistor_mw` | 4.464 |
| SoC's clkbuf_16, not in the total | 0.130 |
| Logic, routed netlist with SPEF: internal, switching, leakage | 8.968, 7.321, 0.0002 |
| Logic, routed netlist | 16.29 |
| Sum, `total_mw` | 20.75 of 22 |
| Logic of commit 8ec0dff: internal, switching, leakage | 8.615, 7.197, 0.0002 |
| Logic of commit 8ec0dff: sequential, combinational, clock | 3.674, 7.286, 4.853 |
| Logic of commit 8ec0dff, 2702 flops and 25 clock gates | 15.81 |
| Sum of commit 8ec0dff, `total_mw` | 20.28 of 22 |
| Logic of commit bd5f8a2: sequential, combinational, clock | 3.651, 7.230, 4.772 |
| Logic of commit bd5f8a2, 2716 flops and 25 clock gates | 15.65 |
| Sum of commit bd5f8a2, `total_mw` (clean-clone CI) | 20.12 of 22 |

The fit put 1 GHz at band 13, code 116, and the deck started at -142.8 ppm with no count error over its 5 loop
cycles, while the code moved over 0.52 LSB. read_vcd annotated 110982 pins. The routed logic (33384 cells
without fill and taps, 7524 of them buffers that the flow's timing repair added, 'Loop logic', Place and route)
takes 16.3 mW against 7.86 mW for a Yosys netlist of the same RTL without parasitics and without those buffers,
in an earlier run by hand. The logic is five times the 3 mW of the power plan (architecture, Power and noise),
and it leaves 1.25 mW of margin to the row. A run of the bench alone (`signoff sim`, flow run of commit 97972e2)
read 20.67 mW. In CI the transistor deck took 375.2 CPU s and the whole bench 1338.7 CPU s (22.3 minutes), of
which the transistor part is within the 12 CPU minutes that it may take beside the in-lock runs.
An earlier run of the activity alone took 155 s, and OpenSTA 8 s.

## Slices and the maximum step

The transistor runs, the DCO fit that places them and the TDC fit share one maximum step (`LOOP_STEP` in
scripts/corner.py, 10 ps), because the ring's frequency and the chain's delay both move with it (the chain read
60.3, 62.6 and 69.7 ps a stage at tt with 10, 25 and 50 ps). The slice bench times the fit and the first 100 ns of
the in-lock deck at one step and prints the deck's start frequency beside the fit's error at the fitted code:
`signoff sim signoff/pegspread.toml slice --corner tt,ss,ff --at max_step_ps=10,20 -j 3`. The loop bench takes the
same `--at max_step_ps=N` for a comparison by hand. Neither runs in CI. The slices ran on the 8-core machine
beside other simulations (load 4 to 7), so their CPU rates sit above an idle machine's.

| Maximum step, fit window | Corner | Code | Fit, ppm | Deck start, ppm | Deck less fit, ppm | Fit CPU s | Deck CPU s/ns |
|---|---|---|---|---|---|---|---|
| 10 ps, edges 20 to 40 | tt | 85 | -131 | -166.9 | -36 | 306 | 5.10 |
| | ss | 106 | -113 | -115.1 | -2 | 311 | 4.73 |
| | ff | 18 | +63 | +45.5 | -18 | 420 | 5.13 |
| 20 ps, edges 20 to 40 | tt | 80 | -76.5 | -82.1 | -6 | 243 | 2.86 |
| | ss | 101 | +150.5 | +232.1 | +82 | 269 | 3.13 |
| | ff | 127 | +105 | +253.2 | +148 | 335 | 3.07 |
| 20 ps, edges 10 to 30 | tt | 80 | +2.6 | +97.4 | +95 | 185 | 2.71 |
| | ss | 102 | -99.2 | -89.8 | +9 | 177 | 2.70 |
| | ff | 128 | -169.6 | +24.4 | +194 | 202 | 3.08 |
| 15 ps, edges 10 to 30 | tt | 83 | -133.6 | -115.6 | +18 | 255 | 3.79 |
| | ss | 104 | +48.6 | +3.3 | -45 | 237 | 3.69 |
| | ff | 17 | +7.4 | -274.4 | -282 | 280 | 3.97 |

In the first two blocks the TDC fit ran at 10 ps, and in the last two at the run's step. The deck reads its
start from 10 ns to its first loop cycle near 31 ns. In the ss fit deck at 20 ps, edges 10 to 20 ran 110 ppm
above edges 20 to 40, which agreed within 6 ppm with edges 40 to 100, so the later blocks tried the fit on edges
10 to 30, the deck's own window.

A 20 ps step nearly halves the deck's CPU (2.7 to 3.1 CPU s/ns against 4.7 to 5.1), and 15 ps saves a quarter,
which meets the plan's rates. But at 10 ps the deck starts within 36 ppm of its fit at every corner, and at 15
and 20 ps up to 282 ppm away, in either direction. The fit deck holds the DCO alone, while in the whole deck the
chain's, the counter's and the logic's edges force short steps at times of their own, so the ring's error at a
coarse step is only partly the same in the two decks. One fine LSB is about 300 ppm, so the nearest code alone
may sit 150 ppm from the target, and a deck that moves 100 to 280 ppm from its fit misses the 200 ppm start.

### Figures of the whole loop bench at 20 and 10 ps

`signoff sim signoff/pegspread.toml loop --corner tt,ss,ff --at max_step_ps=20,10 -j 6`, schematic, the tree of
commit 0c87ad9 (output buffer with its enable, fit on edges 10 to 30), six benches side by side with two
transistor runs each on the 8-core machine, so the CPU is that of twelve runs on eight cores.

| Figure | tt, 20 ps | tt, 10 ps | ss, 20 ps | ss, 10 ps | ff, 20 ps | ff, 10 ps |
|---|---|---|---|---|---|---|
| Fit: band, code, error at the code | 12, 81, +90.2 ppm | 12, 85, -87.9 ppm | 24, 102, +16.7 ppm | 24, 106, -61.2 ppm | 7, 128, -51.6 ppm | 6, 18, +141.1 ppm |
| TDC fit step | 61.62 ps | 60.32 ps | 84.62 ps | 83.63 ps | 47.59 ps | 45.93 ps |
| In-lock start, ppm (less the fit) | -382.3 (-472.5) | -165.5 (-77.6) | -84.0 (-100.7) | -116.5 (-55.4) | +20.4 (+71.9) | +51.4 (-89.7) |
| Step run start, ppm | -335.0 | -162.6 | -98.9 | -115.4 | +8.1 | +49.7 |
| Count errors, correction sign | 0, +1 | 0, +1 | 0, +1 | 0, +1 | 0, +1 | 0, +1 |
| Spur | -81.9 dBc | -75.4 dBc | -62.6 dBc | -65.6 dBc | -60.3 dBc | -77.4 dBc |
| Transistor lock frequency, phase | 189 ppm, 1.06 steps | 138 ppm, 0.86 steps | 170 ppm, 0.72 steps | 283 ppm, 0.71 steps | 169 ppm, 1.07 steps | 35 ppm, 0.74 steps |
| model_error_pct | 15.07 % | 7.93 % | 11.91 % | 20.24 % | 8.50 % | 5.46 % |
| In-lock run CPU | 1024 s, 2.88 s/ns | 1837 s, 5.17 s/ns | 1031 s, 2.89 s/ns | 1859 s, 5.22 s/ns | 1161 s, 3.28 s/ns | 1946 s, 5.50 s/ns |
| Step run CPU | 523 s | 882 s | 520 s | 855 s | 569 s | 927 s |
| Bench CPU | 1817 s | 3161 s | 1813 s | 3125 s | 2015 s | 3306 s |

At 20 ps the tt bench failed its start check (-382 ppm), the ff spur moved by 17 dB and the ff transistor lock
frequency by 134 ppm, and the model agreement at tt doubled. The count and the sign held. So the coarser step
changes the figures that the transistor runs exist for, and the runs stay at 10 ps. The model agreement at ss
read 20.24 % at 10 ps in this run: the transistor TDC read one stage lower than the model at cycles 1 and 2, so
the loop corrected less and undershot 0.07 UI less. Giving the model the fitted offset and dither delays of
this TDC left the figure unchanged (20.21 %, recomputed from the run's own waveforms). The fit went back to
edges 20 to 40, its window before these runs, and a loop bench at tt, ss and ff on commit 6ca573a read 11.77,
18.47 and 8.22 % (model step recomputed from its step runs' waveforms after its in-lock runs were stopped).

The points are set by the maximum step alone (10,099 for the 100 ns slice at 10 ps), so only the cost of a point
can move at that step. The tt slice deck of the first table rerun in plain ngspice with `method=gear`, and with
gear and `trtol=20`, took 576 and 564 CPU s against 557 with the trapezoidal rule, for the same points, one run
a core beside the two-core CI run below.

With the step at 10 ps the budget does not close. The transistor runs take 3.4 to 4.0 CPU s/ns on an idle
machine and 5.2 to 5.5 under load, so three corners' 530 ns cost 90 to 146 CPU minutes against the plan's 60,
and the in-lock run alone 22 to 32 CPU minutes against 25. The rest of the sign-off run took 68 CPU minutes in
the run of commit f5c8999. The measured sum is under Wall time and stands on the pending list as cpu_budget.

## CPU

The whole deck ran at 3.3 to 3.8 CPU s per simulated ns in three loop benches side by side, and at 3.7 to 4.3
in CI (Wall time), against the plan's 3.5. It ran at 4.2 to 5.6 in CI until the deck's chgtol was loosened to
1e-12. With the default of 1e-14 the truncation check on the devices' charge cut
and rejected steps around the chain's fast edges. The first 22 ns of the ff step deck of CI's run of commit
f0be938, rerun five to seven at a time on the otherwise idle 8-core machine (ngspice 45, KLU):

| Deck option | Accepted points | Rejected points | Newton iterations | CPU s | Ring, 5 to 21 ns |
|---|---|---|---|---|---|
| Default chgtol (1e-14), 10 ps maximum step | 2558 | 381 | 11719 | 137 | 1000.7132 MHz |
| chgtol = 1e-13 | 2258 | 76 | 9684 | 113 | 1000.7112 MHz |
| chgtol = 1e-12 | 2231 | 0 | 9300 | 121 | 1000.7171 MHz |
| chgtol = 1e-12, reltol = 2e-3 | 2231 | 0 | 9150 | 112 | 1000.7907 MHz |
| Default chgtol, 2 ps maximum step | 11028 | 0 | 34780 | 341 | 1001.1834 MHz |
| chgtol = 1e-12, 2 ps maximum step | 11028 | 0 | 34780 | 346 | 1001.1834 MHz |

With chgtol at 1e-12 the maximum step alone sets the points, and the ring moved by 4 ppm. At 2 ps the option
changes nothing, because the step is already below what the charge check asks for. reltol = 2e-3 saved little
more and moved the ring by 78 ppm, so it is not used. The DCO decks with the DCO alone took their steps from the
maximum step already, and chgtol did not change their frequencies or time. The whole loop bench reruns after the
change are under Wall time below.

The logic's path was cut first, as the plan asks, in the 30 ns runs below of the step deck of the first run
(tt, before the chgtol change, run one after another on the same shared machine, so a few percent is noise).

| Deck, first 30 ns of the step run | Time points | CPU s | CPU s/ns |
|---|---|---|---|
| As run: bridges, Verilator, kit output cells, 10 ps maximum step | 3257 | 160 | 5.3 |
| The same with a 20 ps maximum step | 2533 | 172 | 5.7 |
| Bridges and Verilator driving the code lines, no output cells | 3255 | 148 | 4.9 |
| No logic, code lines held by sources at the preset | 3036 | 153 | 5.1 |

The logic's whole path costs at most about 5 %, so cutting it cannot bring the deck to 3.5 CPU s/ns. The plan's
2.9 CPU s/ns came from an unloaded core with a 20 ps step. The output cells stay, because they are the code
lines' real drivers.

A 20 ps maximum step saves points but not time, because each point then takes more iterations, and it moves
the DCO by 0.18 %. The 10 ps step stays, within 0.03 % of the 2 ps result.

The bench prints its own CPU (`# bench CPU: N s`), and `scripts/cpu_minutes.py` adds up every bench of a
sign-off run, which .ci/run prints. The budget below is the plan's, against the loop bench at tt before the
chgtol change.

| Bench | Budget, CPU minutes | Measured, tt alone |
|---|---|---|
| Transistor runs, three corners | 90 | 53.3 (in-lock 34.7, step 18.6) |
| DCO and TDC fits of the loop bench, three corners | part of 30 | 9.0 |
| Whole loop bench | | 63.0 |

At tt the loop bench alone takes close to a third of the whole 200-minute budget, and 54 and 69 CPU minutes at
ss and ff, so three corners exceed it. `scripts/cpu_minutes.py` prints the total against the budget, marks an
overrun OVER, and fails only when a run's CPU can't be read. The overrun stands on the pending list.
Since these runs, the TDC fit stops after the bench's second cycle (42 ns in place of 105 ns), which gave the
same stage delay, fs delay, input delay and sampler offset at tt in 145 CPU s in place of 360.

The loop bench's time-out (`minutes` in signoff/pegspread.toml) is 90, for a 2-core machine where the two
transistor runs may share their cores with another bench.

## Wall time

A clean clone of commit bd5f8a2, whose loop is released only on a measured TDC period and whose SDC times hold on
the TDC samples from their measured arrival, ran `bash .ci/run` with an empty HOME on the whole 8-core machine,
alone, in 71 minutes 50 seconds (4310 s by its own count). It ended SIGNOFF PASS for signoff/dco.toml and SIGNOFF
OPEN for signoff/pegspread.toml, all four planted faults caught. `make -j4 build` ran the flow: 1996 s and 132.6
CPU minutes. The sign-off run of pegspread then took 190.4 CPU minutes: loop 111.4, fine 24.6, tdc 12.6, power
11.2, dco 10.3, model 8.5, fault tdc_dither_msb_width 8.3, fault integrator_wrap 1.3, logic 1.1, the rest under 1.
The in-lock runs took 19.8 to 21.5 CPU minutes, within the per-run limit of 25, and the step runs 11.3 to 12.9.
The benches whose decks did not change took less CPU than in the run below (fine 24.6 against 28.2, dco 10.3
against 11.8 CPU minutes), so the machine ran faster than in that run. The clean-clone CI of commit 60ca025, the same logic
but for the reset of the loop filter's copy of the phase error, took 69 minutes 5 seconds and 181.5 CPU minutes.

A clean clone of commit 8ec0dff, the pipelined logic with its slow banks clock-gated, ran `bash .ci/run` with an
empty HOME on the whole 8-core machine, alone, in 83 minutes 47 seconds (5027 s by its own count). It ended
SIGNOFF PASS for signoff/dco.toml and SIGNOFF OPEN for signoff/pegspread.toml, all four planted faults caught.
`make -j4 build` ran the flow beside the RTL's synthesis and the DCO's extraction: 2007 s and 137.1 CPU minutes.
The sign-off run of pegspread then took 2518 s for its rows and 436 s for its faults, 246.3 CPU minutes in all:
loop 148.7, fine 28.2, power 15.6, tdc 15.3, model 12.1, dco 11.8, fault tdc_dither_msb_width 10.6, logic 1.6,
fault integrator_wrap 1.3, the rest under 1. The in-lock runs took 27.2 to 28.8 CPU minutes, over the per-run
limit of 25, and the step runs 15.3 to 16.6. The benches without logic, on the same decks as in the run below,
took 34 to 47 % longer (fine 28.2 against 20.9, tdc 15.3 against 10.4, dco 11.8 against 8.8 CPU minutes), and
the whole run went over the 80 minutes that CI aims at.

A clean clone of commit 717912b, the loop logic as a pipeline of four fs cycles, ran `bash .ci/run` with an empty
HOME on the whole 8-core machine, alone, in 76 minutes 38 seconds (from 23:56:48 to 01:13:26 by the clock). It
ended SIGNOFF PASS for signoff/dco.toml and SIGNOFF FAIL for signoff/pegspread.toml on the power row (26.5 mW,
listed as pending in the next commit) and on the planted fault tdc_dither_msb_width, whose model bench stopped on
its settling check (README, Results). `make build` ran the flow first, alone: 1932 s and 120.4 CPU minutes. The
sign-off run of pegspread then took 2037 s for its rows and 350 s for its faults, 192.7 CPU minutes in all: loop
121.1, fine 20.9, power 11.3, tdc 10.4, dco 8.8, model 8.5, fault tdc_dither_msb_width 8.0, fault
integrator_wrap 1.5, logic 1.2, the rest under 1. The in-lock runs took 22.6 to 24.6 CPU minutes and the step
runs 12.4 to 14.2, because every transistor run lasts three loop cycles more for the pipeline's lines. The run
below, of commit 6998219, had the single-cycle logic.

A clean clone of commit 6998219, the first with the logic's flow and the power bench on its routed netlist, ran
`bash .ci/run` with an empty HOME on the whole 8-core machine, alone. It took 68 minutes 19 seconds (4099 s by its
own count) and ended SIGNOFF PASS for signoff/dco.toml and SIGNOFF OPEN with exit 0 for signoff/pegspread.toml,
all four planted faults caught. `make build` ran the flow first, alone: 2101 s and 131.2 CPU minutes, most of them
in the flow's timing repair on the sample-to-code path ('Loop logic', Place and route). The sign-off run of
pegspread then took 1572 s for its rows and 326 s for its faults.

| Bench | Runs | CPU minutes, commit 6998219 |
|---|---|---|
| loop | 3 | 83.2 |
| power | 1 | 22.3 |
| fine | 8 | 21.4 |
| tdc | 3 | 10.7 |
| model | 3 | 9.4 |
| dco | 3 | 8.9 |
| fault tdc_dither_msb_width | 8 | 8.1 |
| logic | 1 | 1.5 |
| fault integrator_wrap | 3 | 1.3 |
| dco:dco, bias, fault bias_startup_rail, fault therm_short, signoff's drc and cells, flow | 26 | 0.9 |
| Sign-off total | 59 | 167.7 |
| Logic flow in `make build` | 1 | 131.2 |

The in-lock runs took 15.4 to 15.9 CPU minutes and the step runs 8.0 to 8.6. The sum of the sign-off runs is
over the budget of 130 and stays on the pending list. The flow runs before the sign-off run, because the power
bench reads its routed netlist, so the two wall times add; a clean clone of commit 1d26a04 on the same machine,
shared for most of its run with another synthesis and a second flow, took 90 minutes 2 seconds, and its CPU
line failed because the flow bench printed no CPU of its own (fixed in 6998219).

A clean clone of commit 8b3e7d7, which adds the power bench and the planted fault tdc_dither_msb_width, ran
`bash .ci/run` with an empty HOME on the 8-core machine while a flow run of the logic held four of its cores for
most of the time. It took 44 minutes 36 seconds (2676 s) and ended SIGNOFF PASS for signoff/dco.toml and SIGNOFF
OPEN with exit 0 for signoff/pegspread.toml, all four planted faults caught. Its sign-off runs took 186.8 CPU
minutes: loop 97.3, fine 33.9, tdc 16.4, dco 14.5, model 10.9, fault tdc_dither_msb_width 9.8 (eight runs),
logic 1.4, fault integrator_wrap 1.4, and the rest 1.0; the power bench stopped at once, as it must while the
routed netlist of the logic is missing. The in-lock runs took 18.1 to 19.0 CPU minutes and the step runs 9.0 to
9.8. The benches that did not change took 10 to 45 % more CPU than in the run below, which had the machine to
itself, so the load accounts for most of the rise, and the new fault for about 10 minutes.

A clean clone of commit 26896e1, the first with the extracted DCO core in both configurations, ran `bash .ci/run`
with an empty HOME on the whole 8-core machine, alone. It took 29 minutes 27 seconds (1767 s by its own count)
and ended SIGNOFF PASS for signoff/dco.toml (drc, lvs, pex, dco_reach and the therm_short fault) and SIGNOFF OPEN
with exit 0 for signoff/pegspread.toml, all three planted faults caught. Its sign-off runs took 147.0 CPU
minutes. The runs before it are those of commit 6e99e95 (27 minutes 45 seconds), 1d620e5 (26 minutes 22
seconds) and e1ed2bf (55 minutes 39 seconds), all on schematics.

| Bench | Runs | Commit 26896e1, extracted DCO | Commit 6e99e95 | Commit 1d620e5 | Commit e1ed2bf |
|---|---|---|---|---|---|
| loop | 3 | 89.2 | 86.7 | 77.0 | 178.4 |
| fine | 8 | 23.4 | 20.1 | 17.9 | 21.6 |
| tdc | 3 | 11.0 | 11.1 | 7.8 | 21.9 |
| model | 3 | 9.9 | 9.2 | 7.5 | 19.7 |
| dco | 3 | 9.5 | 8.7 | 7.9 | 18.3 |
| logic | 1 | 1.7 | 1.4 | 1.2 | 3.0 |
| fault integrator_wrap | 3 | 1.3 | 1.4 | 1.4 | 3.5 |
| dco:dco | 3 | 0.4 | 0.4 | 0.3 | 0.7 |
| bias | 3 | 0.2 | 0.2 | 0.2 | 0.4 |
| fault bias_startup_rail | 5 | 0.2 | 0.2 | 0.2 | 0.4 |
| fault therm_short, drc and cells (signoff's own tools) | 14 | 0.3 | | | |
| Total | | 147.0 | 139.3 | 121.4 | 267.9 |

The in-lock runs took 15.9 to 16.9 CPU minutes (2.7 to 2.9 CPU s/ns) and the step runs 8.6 to 9.1. The extracted
core, with its parallel transistors merged, costs the DCO decks little: the dco bench took 9.5 CPU minutes
against 8.7, and the in-lock runs are as before. Without the merge a DCO deck ran about ten times slower ('DCO',
Layout). The sum stays over the budget of 130 and on the pending list, while every in-lock run is within its
25. The whole run leaves about 50 minutes of the 80 for the power, jitter and flow benches and the fourth fault.

A clean clone of commit e1ed2bf ran `bash .ci/run` with an empty HOME on the whole 8-core machine, alone. It took 55 minutes 39 seconds (3339 s by its own count) and ended SIGNOFF OPEN with exit 0 for both configurations, both planted faults caught. Its sign-off runs took 267.9 CPU minutes: loop 178.4, tdc 21.9, fine 21.6, model 19.7, dco 18.3, fault integrator_wrap 3.5, logic 3.0, the DCO core alone (dco:dco) 0.7, fault bias_startup_rail 0.4 and bias 0.4. The in-lock runs took 32.9 to 36.3 CPU minutes and the step runs 16.3 to 17.9. Its circuits are those of commit 0923a0b, whose runs follow.

Two clean clones of commit 0923a0b ran `bash .ci/run` with an empty HOME at the same time on the 8-core machine,
one held to two cores (`taskset -c 0,1`, so signoff took two jobs) and the other to the remaining six (`taskset
-c 2-7`). The six-core run took 58 minutes 6 seconds and ended SIGNOFF OPEN with exit 0, both planted faults
caught. The two-core run is reported below the table. No run had all eight cores to itself this time; the last
8-core run, of commit 4fa2df7, took 51 minutes.

Its CPU summary, printed by .ci/run, against the plan's budget (architecture, Verification) and the runs before:

| Bench | Runs | Commit 0923a0b | Commit 4fa2df7 | Commit f5c8999 | Plan, every bench in |
|---|---|---|---|---|---|
| loop | 3 | 174.3 | 158.8 | 112.8 | 60 transistor runs, fits in the 25 below |
| model | 3 | 21.8 | 19.1 | 14.8 | 15 |
| fine | 8 | 20.0 | 23.1 | 14.9 | 25 with the dco and tdc benches and the fits |
| tdc | 3 | 19.2 | 23.5 | 15.8 | |
| dco | 3 | 16.6 | 19.5 | 13.4 | |
| fault integrator_wrap | 3 | 3.8 | 2.9 | 4.2 | 20, four faults |
| logic | 1 | 3.2 | 3.0 | 3.9 | 5 |
| fault bias_startup_rail | 5 | 0.5 | 0.3 | 0.3 | |
| bias | 3 | 0.3 | 0.4 | 0.3 | |
| power, jitter, flow, drawn DCO | | not built | | | 35 |
| Total | 32 | 259.5 | 250.8 | 180.4 | 160 |

The in-lock runs took 34.1, 32.1 and 34.9 CPU minutes at tt, ss and ff (5.4 to 5.9 CPU s/ns) and the step runs
16.2 to 17.5, so every in-lock run is over the 25 of the plan. The two clones together asked for about ten
threads on eight cores for most of the hour, and the fine and dco benches, which did not change since commit
f5c8999, took 34 and 24 % longer than in that run, so part of the rise is the load. The budget of 130 CPU
minutes is not met, and a 2-core machine cannot hold 120 minutes with the transistor runs at 10 ps ('Slices and
the maximum step').

The two-core run had not finished at 120 minutes, the limit of CI. By then it had run the setup, pytest, the
dco, fine, tdc and bias benches, the loop benches at tt and ss (3443 and 3374 CPU s) and the model benches at tt
and ss, and the ff loop bench's in-lock run, the ff model bench, the logic bench and both planted faults were
still to come. It ended after 140 minutes 22 seconds with SIGNOFF OPEN, both planted faults caught and 260.2 CPU
minutes (in-lock runs 31.8 to 34.5). The other clone shared the machine for its first 58 minutes. So CI on a
2-core machine does not fit 120 minutes with this sum.

### Earlier runs

The clean-clone `bash .ci/run` of commit 4fa2df7, with an empty HOME, took 51 minutes 3 seconds of wall time on
8 cores and ended SIGNOFF FAIL on model_agreement at ss (20.79 %), before .ci/run printed its CPU summary.
`python3 scripts/cpu_minutes.py build/signoff` on that run's folder gave 250.8 CPU minutes:

| Bench | Runs | Commit 4fa2df7 | Commit f5c8999 |
|---|---|---|---|
| loop | 3 | 158.8 | 112.8 |
| tdc | 3 | 23.5 | 15.8 |
| fine | 8 | 23.1 | 14.9 |
| dco | 3 | 19.5 | 13.4 |
| model | 3 | 19.1 | 14.8 |
| logic | 1 | 3.0 | 3.9 |
| fault integrator_wrap | 3 | 2.9 | 4.2 |
| bias | 3 | 0.4 | 0.3 |
| fault bias_startup_rail | 5 | 0.3 | 0.3 |
| Total | 32 | 250.8 | 180.4 |

The fine and dco benches did not change between the two commits and took 55 and 46 % longer, and the tdc bench's
own analysis time was 456 to 471 s a corner against 347 to 349 s in a scratch run of the same deck an hour
before, so the machine ran slower in this run. The transistor deck read 5.0 to 5.4 CPU s/ns (3.4 to 4.0 before).
Scaled by the unchanged benches the sum would be near 167, but that is an estimate, and the measured 250.8
stands on the pending list as cpu_budget. The model bench grew by its by-source cases and the logic bench
shrank by running its spread cases on the phase form. On 2 cores 250.8 CPU minutes would take more than the
120 minutes that CI allows, which the CPU work of design review 32 and 38 must bring back.

The clean-clone `bash .ci/run` of commit f5c8999, with an empty HOME, took 39 minutes 21 seconds of wall time
on 8 cores and ended SIGNOFF OPEN with both planted faults caught. Its CPU summary, printed by .ci/run, beside
the two runs before it (the fault rows of those count each fault's bench twice, as below):

| Bench | Runs | Commit f5c8999 | Commit a2b5255 | Commit 1078c81 |
|---|---|---|---|---|
| loop | 3 | 112.8 | 125.5 | 175.4 |
| tdc | 3 | 15.8 | 16.1 | 17.2 |
| fine | 8 | 14.9 | 14.3 | 11.4 |
| model | 3 | 14.8 | 14.2 | 16.0 |
| dco | 3 | 13.4 | 17.8 | 35.9 |
| fault integrator_wrap | 3 | 4.2 | 7.5 | 6.5 |
| logic | 1 | 3.9 | 4.0 | 4.2 |
| fault bias_startup_rail | 5 | 0.3 | 0.5 | 0.3 |
| bias | 3 | 0.3 | 0.2 | 0.2 |
| Total | 32 | 180.4 | 200.1 | 267.3 |

The sum is 19.6 minutes under the budget. The three corners' transistor runs took 98.3 CPU minutes (in-lock
1339, 1281 and 1404 s, step 625, 596 and 652 s at tt, ss and ff, 3.4 to 4.0 CPU s/ns) against the plan's 90,
and the loop bench's fits and model runs 14.5. The paragraphs below tell how the sum came down from the run of
commit a2b5255.

Commit 09be6ce, which changes two comments and the docs over f5c8999, ran twice from clean clones with an empty
HOME at the same time: under `taskset -c 0,1`, so that the run had two cores and signoff took two jobs (it
sets its default from the cores it may use), it took 100 minutes 7 seconds of wall time and 181.9 CPU minutes;
held to the other six cores, 44 minutes 18 seconds and 183.2 CPU minutes. Both ended SIGNOFF OPEN with exit 0,
both planted faults caught and the same figures as the run of f5c8999. On two cores the setup, pytest and the
logic bench took 4 minutes before the sign-off run, and the three loop benches 74 minutes from the first one's
start to the last one's end, sharing the two cores with each other and with the other benches. That leaves about 20 minutes of the 120 for the benches still to come.

In the run of commit a2b5255 the sum sat 0.1 minutes over the budget. The loop bench's transistor runs took
4 to 20 % more CPU in CI than in the three loop benches run side by side before it (`signoff sim
signoff/pegspread.toml loop --corner C`), which had fewer simulations beside them: at tt the in-lock run took
1433 s (3.90 CPU s/ns) and the step run 799 s (4.23), against 1334 and 667 s. The three corners' transistor
runs took 110.3 CPU minutes against the plan's 90. Of each corner's 556 simulated
ns, 88 were the two runs' 44 ns before the logic's first loop cycle, which its reset synchroniser sets. A
scratch copy of the tt step deck with one extra reference pulse 11 ns after the first (6 ns high, 2 ns low
before the second) gave the synchroniser its second edge early, and the loop started one period sooner, but
its second cycle read a 10.35 UI error. The loop takes its reference phase at its first cycle from the samples
of the fs edge before it, which was then the extra one, 8.8 ns and not 20 ns earlier. The extra pulse now comes
before the train instead (Runs at each corner): the edge before the loop's first cycle is then the train's own,
one period earlier. `signoff sim signoff/pegspread.toml loop --corner tt --out build/runs/loop_tt` (schematic,
8-core machine with five to seven other simulations) started the loop at 31.7 ns in place of 45 ns, with the
same first readings (0.350 UI in the step run, -0.073 UI in the in-lock run) and these figures against the CI
run of commit a2b5255 at tt: start frequency -152.6 and -168.9 ppm (in-lock, step) against -172.4 and -195.8,
model_error_pct 13.46 % against 13.6, lock 32.69 ppm and 0.21 steps on the model as before, spur -77.7 dBc
against -56.1. The runs stopped at 355 and 175 ns and took 1241 and 609 CPU s (3.49 CPU s/ns), and the bench
2136 CPU s in all.

Two other items came off the sum. The DCO bench measured fine code 128 of every band, which no row reads and
only the DCO tables of the logic bench need; it now does so only when asked (`--at mid=1`, which
scripts/dco_table.py passes), a third less of its band table. And `scripts/cpu_minutes.py` counted each planted
fault twice: the span of the fault's own sign-off run, which only waits for its bench, and that bench's CPU
(189 + 262 s for integrator_wrap in the run of commit a2b5255, 3.3 minutes too many over both faults). A
fault's sign-off run now counts nothing of its own, and the script fails when that run's folder holds no run.
`signoff run` skips the band_step, counter, refbuf and outbuf benches, because no row uses them.

Three more cuts were tried on copies of CI's tt decks and left. The TDC fit deck (42 ns) took its 4250 points
at the 10 ps maximum step with none rejected, so chgtol = 1e-12 changed neither its points nor its figures, and
saving only the measured vectors did not shorten it (118 and 120 CPU s). A longer maximum step in the DCO fit
deck with chgtol = 1e-12 (band 12, code 85) read 1000.1855, 1000.1355, 999.8690, 999.2770 and 998.4160 MHz at 2, 5,
10, 15 and 20 ps, so only 10 ps or less stays within 0.05 % of 2 ps. KLU in the DCO fit deck saved nothing
measurable (9.1 against 9.8 CPU s, with other runs beside it).

The clean-clone run of commit 1078c81 took 59 minutes 45 seconds on 8 cores.

## Earlier plans

The first plan timed 100 ns slices of the whole deck (`make slices`, since removed with its bench) at 7.8, 6.1
and 9.5 CPU s/ns at tt, ss and ff, three corners side by side on a loaded machine. With the logic in Icarus
through d_cosim, 20 ns took 702 s of wall time for 264 s of CPU, so the logic runs in Verilator. Device bypass
saved time but moved the DCO by 0.33 %, so it is off.

The in-lock run of the first plan began with a probe up to the first loop cycle and corrected its code by the
probe's frequency, because the DCO ran 1.23 % fast in the whole deck. The cause was the code lines stepping from
0 to the preset a few nanoseconds into the run, which kicked nbias through the band DAC. With the lines in
place from the operating point and the DAC mended, the probe and its correction were removed.
