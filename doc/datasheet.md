# pegspread datasheet

pegspread makes an 800 to 1000 MHz clock from a 50 MHz reference on SKY130 at 1.8 V. It is an all-digital PLL with
a three-stage current-starved ring DCO, a 48-stage TDC and a 5-bit TSPC counter, and it applies a 0.5 % triangle
down-spread by two-point modulation. From reset the logic starts the bias, searches the band, calibrates the
normalisation gain, locks and turns the spread on. A command word that no band reaches raises cal_fail.

Every figure below names its run and says whether it comes from the schematic or the real-number model. No block
is drawn yet. Unless a table says otherwise, figures at tt, ss and ff are from the clean-clone CI run named in
the README (`bash .ci/run`, which runs `signoff run signoff/pegspread.toml`), and the crossings (ss at -40 C, ff
at 125 C and 1.71 V) from `make crossings` ('Crossings', Results).

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | input | 50 MHz reference from a 50 ohm source |
| clk_out | output | 796 to 1000 MHz clock, drives a clkbuf_16 input and 100 fF |
| rst_n | input | asynchronous reset of the logic, released through a synchroniser in each clock domain |
| reg_addr[3:0], reg_wdata[15:0], reg_we | input | register write on the rising edge of the buffered reference |
| reg_rdata[15:0] | output | register read, combinational from reg_addr |
| lock | output | high in TRACK and SPREAD after 16 cycles within 4 TDC steps |
| cal_fail | output | the FCW is outside 16 to 20, or no band brackets it |
| vdd, vss | supply | 1.8 V, 5 % |

The logic's top (rtl/pll_top.sv) drives the bias filter switch (bias_fast), the DCO enable and the DCO codes, and
takes the TDC samples and the retimed count. 'Loop logic' lists its ports, modules and clock domains.

## Registers

All registers are 16 bits, written on the rising reference edge while reg_we is high. Unused bits read 0.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] spread, [2] direct point, [3] calibration | 4'b1101 |
| 1 | FCW_FRACTION | [15:0] fraction, held until the integer write | 0 |
| 2 | FCW_INTEGER | [4:0] integer; the write commits both parts at one edge | 20 |
| 3 | SPREAD | depth in 0.01 % of the FCW, taken at the top of the profile | 50 |
| 4 | LOOP | tracking α and ρ as mantissa and shift | 16'h20ad (α = 5/32, ρ = 2^-8) |
| 5 | STATUS | read only: [0] lock, [1] cal_fail, [7:4] sequencer state | |
| 6 | BAND | read [4:0] band in use; write [4:0] band and [8] override | override 0, band 16 |
| 7 | GAIN | read only: normalisation gain, 10 integer and 6 fraction bits | 13312 |
| 8 to 15 | | writes change nothing, reads return 0 | |

## Start-up

After reset the sequencer waits 2 µs for the bias with its filter bypassed and enables the DCO halfway through
that wait. It then searches the band with five binary counts and one on the neighbouring band, 32 cycles each,
seeds the normalisation gain by counting, acquires, trains the gain by LMS, tracks, and turns the spread on.
Lock came 31.38 µs after reset at tt, ss and ff in the model bench, and 31.45 to 32.19 µs in the logic bench's
cold starts on the five recorded DCO tables, against 50 µs.

## Results

Closed loop at 1 GHz (FCW 20.0) and the model, from the clean-clone CI run of commit f5c8999. The settling run
uses the real-number DCO, counter and TDC fitted at the corner around the logic; the in-lock and step runs have
every block on transistors ('Loop run plan').

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Frequency error, 0.8 to 1.12 us (ppm) | 32.7 | 1.5 | 25.7 | settling run, model |
| Phase error, 0.8 to 1.12 us (TDC steps) | 0.21 | 0.53 | 0.62 | settling run, model |
| Start frequency of the in-lock run (ppm) | -152.6 | -116.3 | +55.7 | in-lock run, schematic |
| Reference spur over 16 cycles (dBc) | -77.7 | -55.1 | -68.4 | in-lock run, schematic |
| Count errors over 16 cycles | 0 | 0 | 0 | in-lock run, schematic |
| Sign of the correction | right | right | right | in-lock run, schematic |
| Supply power without the logic (mW) | 4.43 | 4.11 | 4.95 | in-lock run, schematic |
| Step response, model against transistors (%) | 13.5 | 11.4 | 13.6 | step run, schematic, and model |
| Reset to lock with search and calibration (us) | 31.38 | 31.38 | 31.38 | model bench |
| Loop bandwidth, worst of calibrated and ±4 % (MHz) | 1.862 | 2.073 | 1.890 | model bench |
| Peaking, worst of the same (dB) | 1.041 | 1.088 | 1.066 | model bench |
| Calibrated gain against the fitted gain mid-profile (%) | -0.39 | -0.48 | -0.11 | model bench |
| Spread phase error, 16 periods averaged (ps) | 15.64 | 19.78 | 15.86 | model bench, limit 4 (not met) |
| The same with the direct point off (ps) | 106.5 | 115.5 | 106.5 | model bench |

The calibrated gain is within 0.5 % of the local gain in the middle of the spread at every corner, inside the
1 % that the spread budget takes. The spread phase error misses its limit at every corner. TDC quantisation is
the largest term of that error ('Design failures', Spread error by source).

## Spread

The profile is a triangle of 256 steps down and 256 up, FCW × 0.5 % deep, at 97.7 kHz with a 50 MHz reference.
The plot shows the DCO's frequency and the true phase error over one period, averaged over 16 periods, with the
direct point on (calibrated gain) and off, from the model bench at tt in the same CI run (model fitted to the
schematic).

![Spread profile](plots/spread_tt.png)

![Lock transient at tt](plots/lock_tt.png)

## DCO

Three current-starved stages, a 5-bit starving DAC with a base leg of 16 units mirrored from the bias, a 16-unit
thermometer bank of switched MOS capacitors on one ring node, and a 4-bit sub-unit bank of the same finger. A
control line high switches capacitance in and lowers the frequency. The DAC legs are steered between the ring's
mirror and a dump node, so a band change or the enable leaves the bias undisturbed.

| Corner | Band 0, code 256 (MHz) | Band 31, code 0 (MHz) | Smallest band overlap (%) | Run |
|---|---|---|---|---|
| tt | 616.9 | 1401.6 | 2.73 | CI, dco bench, schematic |
| ss | 540.2 | 1108.9 | 3.25 | CI, dco bench, schematic |
| ff | 698.2 | 1744.5 | 2.35 | CI, dco bench, schematic |
| ss, -40 C | 565 | 1173 | 1.63 | `make crossings`, schematic |
| ff, 125 C, 1.71 V | 775 | 1443 | 3.70 | `make crossings`, schematic |

| Band change, frequency from 0.1 µs against the held codes | tt | ss | ff |
|---|---|---|---|
| Band 0, code 0 to band 12, code 79 | +0.0048 % | +0.0038 % | +0.0057 % |
| Band 15 to 16 at code 128 | -0.0019 % | -0.0016 % | -0.0023 % |
| Enable raised at band 12, code 79 | +0.048 % | +0.038 % | +0.060 % |
| Bias filter released (fast falls) at band 12, code 79 | +0.0073 % | +0.052 % | -0.048 % |

The band-change figures are from `signoff sim signoff/pegspread.toml band_step --corner C` (schematic). The
bench has no row of its own, so `signoff run` does not run it; it fails itself beyond 0.1 %.

- The fine LSB is about 300 kHz at 1 GHz (308 kHz at band 13, tt), and the fine range about 8 % of f.
- The DCO draws 2.88 mW at 972 MHz (band 11, code 96, tt).
- With mismatch the hand-over from 15 sub-units to one unit steps by 0.17 to 0.57 LSB in the eight samples at
  tt (CI, fine bench). This misses the fine_matching row (0.1 LSB), and the partial filling that mends it is
  the next DCO work.

## TDC

Step, span and window at each corner (CI run for tt, ss and ff; `make crossings` for the two crossings, schematic).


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

The counter resamples fs with two flops on the rising ckv edge and captures the count on the falling edge.
With fs on a ckv edge at ss and -40 C the first flop settles 628 ps after it, with 372 ps of the 1 GHz cycle
left, and the count is right (counter bench, schematic). 'Counter, reference buffer and output buffer' gives the retiming margins at every
corner; the counter bench has no row, so `signoff run` does not run it.

## Not yet characterised

Power with spread on and the logic, the random jitter estimate and the logic's timing after the flow are not
measured yet. The DCO is not drawn, so no figure comes from an extracted layout. Their rows stand on the pending
list.
