# pegspread datasheet

pegspread makes an 800 to 1000 MHz clock from a 50 MHz reference on SKY130 at 1.8 V. It is an all-digital PLL with
a three-stage current-starved ring DCO, a 48-stage TDC and a 5-bit TSPC counter, and it applies a 0.5 % triangle
down-spread by two-point modulation. From reset the logic starts the bias, searches the band, calibrates the
normalisation gain, locks and turns the spread on. clk_out stays low until the first lock. A command word
outside 16.0 to 20.0, or one that no band reaches, raises cal_fail and stops the DCO.

Every figure below names its run and says whether it comes from the schematic, the extracted layout or the
real-number model. The DCO core is drawn, and every bench and transistor run simulates its extracted netlist; the
other blocks are schematics. Unless a table says otherwise, figures at tt, ss and ff are from the clean-clone CI run named in
the README (`bash .ci/run`, which runs `signoff run signoff/pegspread.toml`), and the crossings (ss at -40 C, ff
at 125 C and 1.71 V) from `make crossings` ('Crossings', Results).

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | input | 50 MHz reference from a 50 ohm source |
| clk_out | output | 796 to 1000 MHz clock, drives a clkbuf_16 input and 100 fF; held low from reset until the first lock, whenever the loop returns to the band search and in the failure state, and gated only while ckv is low, so it starts and stops on whole pulses |
| rst_n | input | asynchronous reset of the logic, released through a synchroniser in each clock domain |
| reg_addr[3:0], reg_wdata[15:0], reg_we | input | register write on the rising edge of the buffered reference |
| reg_rdata[15:0] | output | register read, combinational from reg_addr |
| lock | output | high in TRACK and SPREAD after 16 cycles within 4 TDC steps |
| cal_fail | output | the committed FCW is outside 16.0 to 20.0 inclusive, fraction included, or no band brackets it; the DCO is then off until a good word is written |
| vdd, vss | supply | 1.8 V, 5 % |

The logic's top (rtl/pll_top.sv) drives the bias filter switch (bias_fast), the DCO enable, the output enable (clk_en) and the DCO codes, and
takes the TDC samples and the retimed count. 'Loop logic' lists its ports, modules and clock domains.

## Registers

All registers are 16 bits, written on the rising reference edge while reg_we is high. Unused bits read 0.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] spread, [2] direct point, [3] calibration | 4'b1101 |
| 1 | FCW_FRACTION | [15:0] fraction, held until the integer write | 0 |
| 2 | FCW_INTEGER | [7:0] integer; the write commits both parts at one edge, and a word outside 16.0 to 20.0 is refused (the loop keeps the last good word) | 20 |
| 3 | SPREAD | depth in 0.01 % of the FCW, taken at the top of the profile | 50 |
| 4 | LOOP | tracking α and ρ as 4-bit mantissa and shift | 16'hdd7f (α = 15/128, ρ = 13/8192, the tracking pair for the loop's four cycles of latency) |
| 5 | STATUS | read only: [0] lock, [1] cal_fail, [7:4] sequencer state | |
| 6 | BAND | read [4:0] band in use; write [4:0] band and [8] override | override 0, band 16 |
| 7 | GAIN | read only: normalisation gain, 10 integer and 6 fraction bits | 13312 |
| 8 to 15 | | writes change nothing, reads return 0 | |

## Start-up

After reset the sequencer waits 2 µs for the bias with its filter bypassed and enables the DCO halfway through
that wait. It then searches the band with five binary counts and one on the neighbouring band, 32 cycles each,
seeds the normalisation gain by counting, acquires, trains the gain by LMS, tracks, and turns the spread on. The
loop is closed only on a TDC period that the logic has measured on the searched band, which the seed's counts
always give time for. Lock came 31.4 µs after reset at tt, ss and ff in the model bench (clean-clone CI of commit
bd5f8a2), and 31.47 to 32.21 µs in the logic bench's cold starts on the five recorded DCO tables, against 50 µs.

## Results

Closed loop at 1 GHz (FCW 20.0) and the model, from the clean-clone CI run of commit bd5f8a2 (README, Results), with the loop logic as a pipeline of four fs cycles; rows marked 26896e1 are from that commit's CI, with the single-cycle logic, and were not read again.
The settling runs use the real-number DCO, counter and TDC fitted at the corner around the logic. They hold the
loop at the preset codes for 100 cycles while the logic measures the TDC period, as the chip does, and then
start it from +0.4 and -0.4 UI; the table gives the worse of the two. The in-lock and step runs have every block
on transistors, the DCO core from its extracted layout, the output buffer enabled, and start from the period that
the logic held at the settling run's release ('Loop run plan').

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Frequency error, 0.8 to 1.12 us (ppm) | 57.59 | 101.8 | 41.79 | settling runs, model |
| Phase error, 0.8 to 1.12 us (TDC steps) | 0.599 | 0.596 | 0.936 | settling runs, model |
| TDC period held at the release (stages) | 16.61 | 11.97 | 21.77 | settling run from +0.4 UI, model |
| Start frequency of the step run (ppm) | -139.1 | -146.1 | -147.2 | step run, transistors |
| Reference spur over 16 cycles (dBc) | -72.21 | -55.05 | -65.89 | in-lock run, transistors |
| Count errors over 16 cycles | 0 | 0 | 0 | in-lock run, transistors |
| Sign of the regression of the code's step on the error's step | -1 | +1 | +1 | in-lock run, transistors; the code answers an error four cycles later, so in lock this no longer tells the correction's sign |
| Supply power without the logic (mW) | 4.60 | 4.25 | 5.12 | in-lock run, transistors, spread off |
| Phase error's rms in lock, transistors and model (TDC steps) | 0.24, 0.20 | 0.51, 0.45 | 0.30, 0.32 | in-lock run, transistors, and the model from its start |
| Step response, model against transistors (%) | 0.21 | 1.67 | 4.14 | step run, transistors, and model |
| Reset to lock with search and calibration (us) | 31.4 | 31.4 | 31.4 | model bench |
| Loop bandwidth, calibrated and ±4 % (MHz) | 2.133 to 2.283 | 2.092 to 2.300 | 2.098 to 2.327 | model bench |
| Peaking, worst of the same (dB) | 1.228 | 1.245 | 1.254 | model bench |
| Calibrated gains against the fitted gains of their halves (%) | +0.24, -0.38 | -0.18, -0.11 | -0.13, -0.04 | model bench, upper and lower half |
| Spread phase error, 16 periods averaged, gains calibrated (ps) | 2.76 | 2.06 | 1.99 | model bench |
| The same, gains 1 % high and low (ps) | 4.55, 4.89 | 4.14, 4.82 | 4.62, 3.91 | model bench |
| The same, worst fine-bench sample at every hand-over (ps) | 16.09 | 16.27 | 16.41 | model bench, the row's figure, limit 4 (not met) |
| The same with the direct point off (ps) | 239.5 | 238.0 | 238.8 | model bench |

The model is fitted to the extracted DCO core, and the loop has four cycles of latency (the one-cycle loop of
the CI of commit 6998219 read 3.44, 2.78 and 2.05 ps with the gains calibrated and 11.46, 10.05 and 10.36 ps
with the worst sample). The calibrated gains are within 0.38 % of the local gain in the middle of each half of the
spread at every corner. The spread phase error meets 4 ps with the gains calibrated at every corner, but with them
1 % off it reads up to 4.89 ps, because terms that repeat with the profile grow with the latency, and the row
takes the schematic's worst fine-bench sample's hand-over error (+0.313 LSB) at every hand-over, and misses there
by about four times. The fine bench on the extracted core
reads 0.184 LSB on its worst sample. That error is the fine bank's ('Design failures', Spread error by source).

| Spread phase error by source (ps) | tt | ss | ff |
|---|---|---|---|
| Every edge, gains calibrated (the design) | 2.76 | 2.06 | 1.99 |
| Newest TDC edge alone | 5.23 | 7.27 | 4.94 |
| Exact fraction in place of the TDC | 1.59 | 1.74 | 1.87 |
| Exact fraction, fine-bank bow off | 1.36 | 1.40 | 1.58 |
| Uniform quantiser of one stage, no dither | 6.80 | 9.98 | 9.07 |
| The same with the sampling dither | 4.35 | 6.04 | 3.62 |

## Spread

The profile is a triangle of 256 steps down and 256 up, FCW × 0.5 % deep, at 97.7 kHz with a 50 MHz reference.
The plot shows the DCO's frequency and the true phase error over one period, averaged over 16 periods, with the
direct point on (calibrated gains) and off, from the model bench at tt in the same CI run (model fitted to the
extracted DCO core).

![Spread profile](plots/spread_tt.png)

![Lock transient at tt](plots/lock_tt.png)

## DCO

Three current-starved stages, a 5-bit starving DAC with a base leg of 16 units mirrored from the bias, a 16-unit
thermometer bank of switched MOS capacitors on one ring node, and a 4-bit sub-unit bank of the same finger. A
control line high switches capacitance in and lowers the frequency. The DAC legs are steered between the ring's
mirror and a dump node, so a band change or the enable leaves the bias undisturbed.

| Corner | Band 0, code 256 (MHz) | Band 31, code 0 (MHz) | Smallest band overlap (%) | Run |
|---|---|---|---|---|
| tt | 605.0 | 1384.0 | 2.96 | CI, dco bench, extracted layout |
| ss | 523.3 | 1082.2 | 3.24 | CI, dco bench, extracted layout |
| ff | 698.9 | 1744.2 | 2.80 | CI, dco bench, extracted layout |
| ss, -40 C | 524.8 | 1133.6 | 1.44 | `scripts/dco_table.py` on commit 9437d55, extracted layout |
| ff, 125 C, 1.71 V | 777.0 | 1420.0 | 3.75 | `scripts/dco_table.py` on commit 9437d55, extracted layout |

The DCO core alone reaches 1103.1 MHz at band 31, code 0 at ss from its extracted layout (CI, signoff/dco.toml,
with drc, lvs and pex), and runs at 0.84 to 0.87 of its schematic ('DCO', Range of the drawn core).

| Band change, frequency from 0.1 µs against the held codes | tt | ss | ff |
|---|---|---|---|
| Band 0, code 0 to band 12, code 79 | +0.0048 % | +0.0038 % | +0.0057 % |
| Band 15 to 16 at code 128 | -0.0019 % | -0.0016 % | -0.0023 % |
| Enable raised at band 12, code 79 | +0.048 % | +0.038 % | +0.060 % |
| Bias filter released (fast falls) at band 12, code 79 | +0.0073 % | +0.052 % | -0.048 % |

The band-change figures are from `signoff sim signoff/pegspread.toml band_step --corner C` on the schematic
before the drawing, with the first cut's nfet finger and ring; they have not been rerun on the extracted core. Rerun on commit 7730772 with the lvt finger, the bench's largest band step read
0.0043, 0.0038 and 0.0057 %, the enable 0.048, 0.038 and 0.060 % and the release 0.0073, 0.052 and 0.048 %
(magnitudes, tt, ss, ff). The bench has no row of its own, so `signoff run` does not run it; it fails itself
beyond 0.1 %.

- The fine LSB is about 300 kHz at 1 GHz (313.3 kHz at band 13, tt, 294.2 kHz at band 27, ss, 329.8 kHz at
  band 7, ff), and the fine range 7.4 to 8.5 % of f (DCO tables of commit 9437d55, extracted layout).
- Every finger of the fine bank is an lvt nfet of W = 0.55, L = 0.15.
- With mismatch the worst hand-over of each of the eight samples at tt steps by 0.05 to 0.18 LSB (CI, fine
  bench, extracted layout). This misses the fine_matching row (0.1 LSB), and the logic's learned map of the bank's weights is to
  carry the spread row.

## TDC

Step, span, window and sampling dither at each corner (CI run for tt, ss and ff, schematic; the crossings from
scratch runs of the tdc bench with the dither in place, 'TDC', Results).

| Corner | Step (ps) | Span (ps) | DCO edges in the chain at 1 GHz | fref to fs (ps) | Window margin, code 0 / 15 (ps) | Power (mW) |
|---|---|---|---|---|---|---|
| tt | 60.3 | 2895 | 5.79 | 3623 | 493 / 548 | 0.38 |
| ss | 83.6 | 4014 | 8.03 | 4948 | 595 / 675 | 0.40 |
| ff | 45.9 | 2204 | 4.41 | 2775 | 416 / 457 | 0.35 |
| ss, -40 C | 83.2 | 3993 | 7.99 | 4986 | 645 / 709 | 0.38 |
| ff, 125 C, 1.71 V | 53.9 | 2588 | 5.18 | 3232 | 428 / 476 | 0.33 |

| Sampling dither, stages of the chain a code | tt | ss | ff |
|---|---|---|---|
| Mean step, tdc bench (codes 0 and 15) | 0.0665 | 0.0702 | 0.0643 |
| Mean step on the dither stage, model bench's fit | 0.0628 | 0.0661 | 0.0595 |
| Smallest and largest code step, the same fit | 0.0623 / 0.0633 | 0.0647 / 0.0671 | 0.0591 / 0.0599 |

The chain is gated open from fref until just after fs, so it idles through most of the reference period. The
logic sets a dither code of 0 to 15 after each fs edge, which delays the next fs edge by about 1/16 of a stage a
code, and takes the same amount back out of that edge's fraction. Once the period is measured on the band in use,
the phase detector averages every edge in the chain.

## Bias

| Corner | Settling from the supply ramp (us) | Reference current (uA) | Power (uW) |
|---|---|---|---|
| tt | 0.68 | 14.7 | 142 |
| ss | 0.86 | 14.1 | 132 |
| ff | 0.52 | 16.0 | 159 |
| ss, -40 C | 0.84 | 11.3 | 101 |
| ff, 125 C, 1.71 V | 0.64 | 20.5 | 194 |

The reference is a beta multiplier plus a VGS/R current, balanced to rise about 0.14 %/K so that the ring holds
its frequency. Settling includes the release of the filter switch.

## Counter and buffers

The counter resamples fs with two flops on the rising ckv edge and captures the count on the falling edge.
With fs on a ckv edge at ss and -40 C the first flop settles 628 ps after it, with 372 ps of the 1 GHz cycle
left, and the count is right (counter bench, schematic). 'Counter, reference buffer and output buffer' gives the retiming margins at every
corner; the counter bench has no row, so `signoff run` does not run it.

## Power

Supply power at tt and 1 GHz with the spread on, from the power bench in the clean-clone CI of commit bd5f8a2,
on the routed logic of that run's flow ('Loop run plan', Power). The blocks are transistors in the whole deck
(schematics, extracted DCO core), averaged over 100 ns in lock. The logic's figure is OpenSTA's, on the routed
netlist with its SPEF, with that netlist's own activity over one spread period in Icarus.

| Part | Power (mW) |
|---|---|
| DCO | 2.99 |
| Output buffer, with the SoC's input and 100 fF of wire | 0.71 |
| TDC | 0.34 |
| Counter | 0.27 |
| Bias | 0.14 |
| Reference buffer | 0.01 |
| Logic's code-line output cells | 0.002 |
| Transistors | 4.46 |
| Logic, routed netlist with parasitics: flops 3.65, gates 7.23, clock tree 4.77 | 15.65 |
| Total | 20.12 (limit 22) |

The logic has 2716 flops, 1353 of them behind 25 clock gates that open only when their bank loads ('Loop
logic', Clock gating). Without the gates the same pipeline read 22.04 mW (clean-clone CI of commit 717912b).

## Not yet characterised

The random jitter estimate is not built yet, and its row stands on the pending list.
