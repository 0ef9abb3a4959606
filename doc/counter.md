# Counter, reference buffer and output buffer

## Counter

The counter is a 5-bit synchronous binary counter built from TSPC flops on a local copy of ckv. A bit toggles when every lower bit is high. The carries are a NAND and NOR tree, and each toggle is a pair of pass gates that selects the bit or its complement. The pass gates take their data from static inverters and never from the TSPC output node, which floats while the clock is low. The whole next-state path is a full ckv cycle long, so the count settles a TSPC clock-to-output delay after each rising edge.

ckv drives only one small inverter, which starts a two-inverter local clock buffer. Every flop in the block, including the resampler, runs on this buffered clock, so the count and the sampling instant share one delay.

fs is resampled by two static master-slave flops with clocked feedback. The first samples fs on the rising ckv edge and the second on the falling edge, and a two-inverter buffer turns the second flop's output into ckr. Five static flops capture the count on the rising edge of ckr. They hold count[4:0] for a whole reference cycle, which dynamic flops could not do at 125 °C. fs enters the first flop's pass gate with no buffer in front. A buffer there moved the sampling instant about 70 ps ahead of the ckv edge in the first cut.

| Port | Direction | Description |
|---|---|---|
| ckv | input | DCO clock, one inverter input |
| fs | input | sampling clock from the TDC window delay |
| count4 .. count0 | output | ckv rising edges up to and including the first one after fs, mod 32 |
| ckr | output | fs resampled, rises half a ckv cycle after that edge |

The block has 221 MOSFETs (45 in the count flops, 112 in the seven static flops).

### Timing

The count is stable from the ckv edge plus one TSPC delay until the next ckv edge plus one TSPC delay. ckr rises after the falling ckv edge, the second flop's delay and the ckr buffer, which places the capture near the middle of that window. At ss the capture lands close to the next rising edge at 1.3 GHz, and the local clock buffer and the TSPC delay still keep it ahead of the next count change.

When fs lands near a ckv edge the first flop can go metastable. Its master loop then resolves while the second flop waits half a ckv cycle. A late resolution moves the capture by one ckv edge, so the count is one of its two neighbours. The logic resolves that case with the TDC fraction.

### Results

Every figure below is from the schematic and benches/counter.sp. The ff row was run by `signoff sim` with a scratch configuration that lists the bench, and the others by plain ngspice with the development model headers of each corner, with the temperature and supply changed for the crossings.

| Corner | count_errors | count_errors_1600 | count_ambiguous | count_ambiguous_wrong | sync_resolve_ps | sync_aperture_ps | sync_bad_levels | power_mw | ckv_load_ff |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0 | 0 | 3 | 0 | 340 | −2.4 | 0 | 0.26 | 2.3 |
| ss, 1.71 V, 125 °C | 0 | 0 | 3 | 0 | 491 | 2.9 | 0 | 0.25 | 2.3 |
| ff, 1.89 V, −40 °C | 0 | 0 | 3 | 0 | 225 | −3.7 | 0 | 0.28 | 2.3 |
| ss, 1.71 V, −40 °C | 0 | 0 | 3 | 0 | 589 | −14.6 | 0 | 0.23 | 2.2 |
| ff, 1.71 V, 125 °C | 0 | 0 | 3 | 0 | 276 | 4.8 | 0 | 0.26 | 2.5 |

count_errors counts the reference cycles at 1.0 and 1.3 GHz, away from the ±30 ps zone around a ckv edge, whose count differs from the ideal count or changes before the next fs. The ideal count starts from the first capture and adds the ckv edges counted between the first edges after each fs. count_ambiguous counts the cycles inside the zone, and count_ambiguous_wrong those whose count is neither neighbour. The 1.6 GHz figure is not required at ss. fs runs at 47.6 to 48.4 MHz in this bench, an odd number of ckv periods plus a fraction, so that its phase walks across the ckv period and every count bit toggles between captures. The sync figures come from a bisection of the fs delay onto a ckv edge at 1 GHz, down to 0.25 ps. sync_resolve_ps is the slowest first-flop output seen, from the ckv edge at the pin, sync_aperture_ps is where fs then crosses, and sync_bad_levels counts ckr and count levels that are not at a rail 2.5 and 3 cycles later. power_mw is the block's supply at 1 GHz, and ckv_load_ff is the charge that ckv delivers over a rising edge divided by the supply.

The first flop is the weak point at ss. Its output normally follows the ckv edge by about 270 ps there, and its regeneration adds about 20 ps at tt and 30 ps at ss for every halving of the distance between fs and the balance point. The same bisection run at 1.3 GHz at ss (a scratch copy of the bench) found the output later than half a cycle (385 ps) only for fs within a band of about 1.3 ps, between 2.0 and 3.3 ps after the ckv edge. ckr and the count were at a rail three cycles later in all 12 steps of that run. At ss and −40 °C the slowest output in the 1 GHz bisection came 589 ps after the edge, past half a 1 GHz cycle, and the balance point moved to 15 ps before the edge. A stronger master loop in the first flop was tried and gave the same regeneration rate, because the loop's own capacitance grows with it. Clocking the first flop one inverter earlier, with fs delayed to match, would give it about 50 ps more and has not been tried.

## Reference buffer

The reference buffer is a chain of four inverters tapered by about three. The first stage is small because it sees the 1 ns edge from the 50 Ω source and would otherwise draw a large crowbar current. The last stage keeps the fref edges well under 100 ps at ss into the TDC's gate logic and window delay, which the bench models as 30 fF, and a kit buf_2 input that stands for the logic's register clock.

| Corner | fref_delay_ps | fref_rise_ps | fref_fall_ps | power_mw |
|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 270 | 51 | 39 | 0.016 |
| ss, 1.71 V, 125 °C | 321 | 63 | 51 | 0.015 |
| ff, 1.89 V, −40 °C | 231 | 42 | 30 | 0.017 |
| ss, 1.71 V, −40 °C | 417 | 61 | 42 | 0.014 |
| ff, 1.71 V, 125 °C | 243 | 53 | 45 | 0.017 |

All figures are from the schematic and benches/refbuf.sp, run by plain ngspice with the development model headers of each corner. The tt figures were also reproduced by `signoff sim` with a scratch configuration that lists the bench.

The delay is mostly the time that the 1 ns input edge takes to reach the first stage's threshold. The added jitter was not simulated.

## Output buffer

The output buffer is a chain of four inverters tapered by about 2.5, which drives a kit clkbuf_16 input and 100 fF of wire. Every stage has the same 2:1 width ratio, so the rise and fall skews of alternate stages cancel and the output duty cycle follows ckv. The bench drives ckv through 100 Ω with 80 ps edges (0 to 100 %). That is an estimate of the DCO squaring buffer's edges, which were not measured here.

| Corner | duty_pct, 1000 MHz | duty_pct, 796 MHz | 45 % input | 55 % input | power_mw, 1000 MHz |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 50.44 | 50.35 | 45.44 | 55.44 | 0.70 |
| ss, 1.71 V, 125 °C | 49.99 | 49.99 | 44.99 | 54.99 | 0.65 |
| ff, 1.89 V, −40 °C | 51.06 | 50.84 | 46.06 | 56.06 | 0.76 |
| ss, 1.71 V, −40 °C | 50.67 | 50.53 | 45.67 | 55.67 | 0.62 |
| ff, 1.71 V, 125 °C | 50.46 | 50.37 | 45.46 | 55.46 | 0.66 |

All figures are from the schematic and benches/outbuf.sp, run by plain ngspice with the development model headers of each corner. The ss figures were also reproduced by `signoff sim` with a scratch configuration that lists the bench. The input duty cycle at the ckv pin was within 0.01 points of the source setting in every run.

The output duty cycle moves one for one with the input duty cycle, offset by 0 to 1.1 points. clk_out therefore stays within 50 ± 5 % only while the DCO's own ckv lies within about 46 to 54 %.
