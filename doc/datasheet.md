# pegspread datasheet

pegspread makes an 800 to 1000 MHz clock from a 50 MHz reference on SKY130 at 1.8 V. It is an all-digital PLL with
a three-stage current-starved ring DCO, a 48-stage TDC and a 5-bit TSPC counter, and it applies a 0.5 % triangle
down-spread by two-point modulation. This first release holds the loop datapath with preset band and code. Band
search, gain calibration, the sequencer, the lock detector and the register block are not built yet, and the
signoff/pending list names every row that is not met.

Every figure below is from a schematic simulation (no layout is drawn yet) or from the real-number model, and says
which. The loop bench figures come from `signoff run signoff/pegspread.toml`; the block figures from
`signoff sim signoff/pegspread.toml BENCH --corner C`, with the crossings run by `make crossings`.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | input | 50 MHz reference from a 50 ohm source |
| clk_out | output | 796 to 1000 MHz clock, drives a clkbuf_16 input and 100 fF |
| en | input | bias and DCO enable |
| fast | input | closes the switch across the bias filter resistor |
| rst_n | input | logic reset, asynchronous, released on fs |
| vdd, vss | supply | 1.8 V, 5 % |

The register block of the plan (CONTROL, FCW, SPREAD, LOOP, STATUS, BAND, GAIN) is not built. The FCW, the preset
band and code, the spread enables and the normalisation gain are parameters of the logic's top for now.

## Loop

| Quantity | Value | Source |
|---|---|---|
| Reference | 50 MHz | |
| FCW | 5 integer and 16 fraction bits, 16 to 20 | |
| Tracking gains | alpha = 5/32, rho = 2^-8 | |
| Acquisition gains | alpha = 1/2, rho = 2^-5, 32 cycles | |
| Bandwidth, peaking | 1.97 MHz, 1.0 dB | discrete-loop calculation, scripts/loop_calc.py |
| Bandwidth over a 4 % gain error | 1.87 to 2.07 MHz | discrete-loop calculation |
| Latency | one reference cycle from the samples to the code | logic bench |
| Spread | 256 steps up and 256 down, depth FCW x 0.5 % | |

Closed loop at 1 GHz (FCW 20.0), from the clean-clone CI run of commit 10509b6. The settling run uses the
real-number DCO, counter and TDC fitted at the corner around the unchanged logic; the in-lock run has every block
on transistors (doc/run_plan.md).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Frequency error, 0.8 to 1.12 us (ppm) | 29 | 6 | 11 | settling run, model |
| Phase error, 0.8 to 1.12 us (TDC steps) | 0.79 | 1.47 | 1.62 | settling run, model |
| Reference spur over 16 cycles (dBc) | -54.1 | -47.1 | -52.0 | in-lock run, schematic |
| Count errors over 16 cycles | 0 | 0 | 0 | in-lock run, schematic |
| Sign of the correction | right | right | right | in-lock run, schematic |
| Supply power without the logic (mW) | 4.3 | 4.1 | 4.9 | in-lock run, schematic |

The in-lock runs of that CI run started 0.8 to 1.1 % off frequency and were still pulling in over their 16
cycles, so their spur figures were read during the pull-in. doc/failures.md tells what was found and what is
still open.

## DCO

Three current-starved stages, a 5-bit binary starving DAC with a base leg of 16 units mirrored from the bias, a
16-unit thermometer bank of switched MOS capacitors on one ring node, and a 4-bit sub-unit bank of the same finger.
A control line high switches capacitance in and lowers the frequency.

| Corner | Band 0, code 256 (MHz) | Band 31, code 0 (MHz) | Smallest band overlap (%) |
|---|---|---|---|
| tt | 628.8 | 1444.4 | 2.56 |
| ss | 548.4 | 1133.9 | 3.07 |
| ff | 713.0 | 1809.6 | 2.20 |
| ss, -40 C | 574.6 | 1215.1 | 1.56 |
| ff, 125 C, 1.71 V | 785.5 | 1460.7 | 3.69 |

- The fine range is about 8 % of f at tt, ss and ff, and the fine LSB about 300 kHz at 1 GHz (tt).
- At a fixed code (band 11, code 96, tt) the frequency moves -0.019 %/K from -40 to 125 C.
- The DCO draws 1.57 mA (2.8 mW) at 998 MHz, tt.
- The hand-over from 15 sub-units to one unit steps by 0.017 LSB without mismatch, and by 0.11 to 0.47 LSB in
  seven of eight mismatch samples (the eighth was voided by the bench's repeat check). This misses the
  fine_matching row (0.1 LSB).

## TDC

| Corner | Step (ps) | Span (ps) | fref to fs (ps) | Window margin (ps) | Power (mW) |
|---|---|---|---|---|---|
| tt | 60.3 | 2895 | 3545 | 415 | 0.34 |
| ss | 83.7 | 4015 | 4835 | 483 | 0.40 |
| ff | 45.9 | 2204 | 2719 | 360 | 0.35 |
| ss, -40 C | 83.2 | 3993 | 4878 | 537 | 0.37 |
| ff, 125 C, 1.71 V | 53.9 | 2588 | 3163 | 359 | 0.34 |

The chain is gated open from fref until just after fs, so it idles through most of the reference period.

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

| Corner | Count errors at 1.0, 1.3 and 1.6 GHz | First flop resolves (ps) | fref delay (ps) | clk_out duty at 1 GHz (%) |
|---|---|---|---|---|
| tt | 0 | 340 | 270 | 50.4 |
| ss | 0 | 491 | 321 | 50.0 |
| ff | 0 | 225 | 231 | 51.1 |
| ss, -40 C | 0 | 589 | 417 | 50.7 |
| ff, 125 C, 1.71 V | 0 | 276 | 243 | 50.5 |

At ss and -40 C the first resampling flop settles past half a 1 GHz cycle when fs lands within about 1.3 ps of a
ckv edge. This case is on the pending list.

## Not yet characterised

Power with spread on, random jitter, the reference spur at every corner, cold start, calibrated gain accuracy and
the spread profile's phase error on a fitted model are not measured yet. Their rows stand on the pending list.
