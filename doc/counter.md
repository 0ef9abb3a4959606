# Counter, reference buffer and output buffer

## Counter

The counter is a 5-bit synchronous binary counter built from TSPC flops on a local copy of ckv. A bit toggles when every lower bit is high. The carries are a NAND and NOR tree, and each toggle is a pair of pass gates that selects the bit or its complement. The pass gates take their data from static inverters and never from the TSPC output node, which floats while the clock is low. The whole next-state path is a full ckv cycle long, so the count settles a TSPC clock-to-output delay after each rising edge.

ckv drives only one small inverter, which starts a two-inverter local clock buffer. Every flop in the block, including the resampler, runs on this buffered clock, so the count and the sampling instant share one delay.

fs is resampled by three static master-slave flops with clocked feedback. The first two sample on the rising ckv edge, so the first flop has a whole ckv cycle to resolve before the second takes its output. The third samples on the falling edge, and a two-inverter buffer turns its output into ckr. Five static flops capture the count on the rising edge of ckr. They hold count[4:0] for a whole reference cycle, which dynamic flops could not do at 125 °C. fs enters the first flop's pass gate with no buffer in front. A buffer there moved the sampling instant about 70 ps ahead of the ckv edge in the first cut.

| Port | Direction | Description |
|---|---|---|
| ckv | input | DCO clock, one inverter input |
| fs | input | sampling clock from the TDC window delay |
| count4 .. count0 | output | ckv rising edges up to and including the second one after fs, mod 32 |
| ckr | output | fs resampled, rises half a ckv cycle after that edge |

The block has 237 MOSFETs (45 in the count flops, 128 in the eight static flops).

### Timing

The count is stable from a ckv edge plus one TSPC delay until the next ckv edge plus one TSPC delay. ckr rises after the falling ckv edge, the third flop's delay and the ckr buffer, which places the capture near the middle of that window. With both resampling flops on the rising edge, ckr would follow the same edge that changes the count by one flop delay against one TSPC delay, and a lost race at a carry such as 15 to 16 could capture any value. The falling-edge flop keeps the capture half a cycle away from either change.

The third flop makes the count one ckv edge later than the first cut, whose second flop sampled on the falling edge. The logic loads the reference phase from the count in the loop's first cycle and works on count differences after it, so a fixed offset of whole counts does not move the lock point.

The bench measures the capture window at every reference cycle. retime_setup_ps runs from the last change of any count bit to the ckr edge and retime_hold_ps from the ckr edge to the next change, both at mid-supply on the internal nets. resample_setup_ps runs from the second flop's output to the falling edge on which the third flop samples it. Each is the least seen at 1.0 and 1.3 GHz, and the same figures at 1.6 GHz are printed apart.

### Metastability

When fs lands near a ckv edge the first flop can go metastable. Its master loop then resolves while the second flop waits for the next rising edge. A late resolution moves the capture by one ckv edge, so the count is one of its two neighbours. The logic resolves that case with the TDC fraction.

The bench runs fs well before and well after the ckv edge at 9 ns, which gives the two neighbouring counts, and then moves fs onto the first flop's balance point by bisection down to 0.25 ps. A last run places fs on the ckv edge at the pin. Every run must give one of the two neighbours (sync_count_wrong), and ckr, the second flop's output and the count must be at a rail four cycles after the edge (sync_bad_levels). sync_resolve_ps is the slowest first-flop output seen, from the ckv edge at the pin, and sync_slack_ps is what is left of the 1 GHz cycle until the next edge at the pin. sync_aperture_ps is where fs crossed in the last bisection step and sync_edge_ps where it crossed in the run on the edge, both from the ckv edge.

### Results

Every figure below is from the schematic and benches/counter.sp. The corner rows were run by `signoff sim signoff/pegspread.toml counter --corner C --out build/runs/counter/C`, and the ss row at −40 °C by the same command with `--corner ss --at temp=-40`. The ff row at 125 °C and 1.71 V comes from the crossings run of `make crossings` (Crossings, section Results).

| Corner | count_errors | count_ambiguous | count_ambiguous_wrong | sync_resolve_ps | sync_slack_ps | sync_aperture_ps | sync_edge_ps | sync_count_wrong | sync_bad_levels | power_mw | ckv_load_ff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0 | 3 | 0 | 358 | 642 | 5.0 | 0.00 | 0 | 0 | 0.27 | 2.3 |
| ss, 1.71 V, 125 °C | 0 | 3 | 0 | 483 | 517 | 13.1 | 0.00 | 0 | 0 | 0.26 | 2.3 |
| ff, 1.89 V, −40 °C | 0 | 3 | 0 | 220 | 780 | 1.3 | −0.05 | 0 | 0 | 0.30 | 2.3 |
| ss, 1.71 V, −40 °C | 0 | 3 | 0 | 628 | 372 | −5.3 | 0.00 | 0 | 0 | 0.24 | 2.2 |
| ff, 1.71 V, 125 °C | 0 | 3 | 0 | 305 | 695 | 12.0 | −0.01 | 0 | 0 | 0.27 | 2.5 |

| Corner | retime_setup_ps | retime_hold_ps | resample_setup_ps | count_errors_1600 | retime_setup_1600_ps | retime_hold_1600_ps | resample_setup_1600_ps |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 433 | 289 | 245 | 0 | 359 | 204 | 175 |
| ss, 1.71 V, 125 °C | 436 | 256 | 182 | 0 | 472 | 69 | 110 |
| ff, 1.89 V, −40 °C | 437 | 299 | 290 | 0 | 363 | 216 | 220 |
| ss, 1.71 V, −40 °C | 459 | 241 | 203 | 0 | 500 | 56 | 131 |
| ff, 1.71 V, 125 °C | 423 | 297 | 258 | 0 | 347 | 215 | 187 |

count_errors counts the reference cycles at 1.0 and 1.3 GHz, away from the ±30 ps zone around a ckv edge, whose count differs from the ideal count or changes before the next fs. The ideal count starts from the first capture and adds the ckv edges counted between the first edges after each fs. count_ambiguous counts the cycles inside the zone, and count_ambiguous_wrong those whose count is neither neighbour. fs runs at 47.6 to 48.4 MHz in this bench, an odd number of ckv periods plus a fraction, so that its phase walks across the ckv period and every count bit toggles between captures. power_mw is the block's supply at 1 GHz, and ckv_load_ff is the charge that ckv delivers over a rising edge divided by the supply. The bench took 6.0 to 6.7 CPU minutes a corner (user time of the `signoff sim` runs above).

At ss and −40 °C the slowest first-flop output came 628 ps after the ckv edge, 0.25 ps or less from the balance point, which leaves 372 ps of the 1 GHz cycle. The first cut, with its second flop on the falling edge, gave 589 ps at the same corner against half a cycle. Near the balance point the output moved later by about 35 to 50 ps for each halving of the distance, so an output a whole cycle late would need fs within about 0.001 ps of the balance point or closer. That is an extrapolation of the bisection steps, not a simulation. The hold margin at 1.6 GHz is smallest at ss (56 ps at −40 °C) and stays positive at every corner and crossing.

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

The output buffer gates ckv with the sequencer's enable and drives a kit clkbuf_16 input and 100 fF of wire. Its first stage is a NAND of ckv and the latched enable (gate), followed by three inverters tapered by about 3.3. The NAND and the inverters have about the same p to n strength ratio and there are four inversions, so the rise and fall skews cancel in pairs and the output duty cycle follows ckv.

clk_en is registered on the reference clock and is asynchronous to ckv. It passes through two static master-slave flops on the falling ckv edge. The first is a synchroniser. When clk_en changes right as ckv falls, its first latch can go metastable, and it then has a whole ckv period to resolve before the second flop samples it. The second flop's slave is the usual gating latch, transparent while ckv is low and holding while ckv is high, so gate changes only while ckv holds the NAND's output high and clk_out carries whole pulses. An enable edge reaches gate at the second falling ckv edge after it, and clk_out starts or stops at the next rising edge, 1.5 to 2.5 ckv periods after clk_en. With clk_en low, clk_out sits low.

ckv drives only the NAND's ckv pair (0.68 and 0.42 µm) and one minimum inverter (0.42 and 0.42 µm) that starts the latches' local clock, 1.94 µm of gate against the 1.89 µm of the first inverter before the enable was added.

| Port | Direction | Description |
|---|---|---|
| ckv | input | DCO clock, the NAND's ckv pair and one minimum inverter |
| clk_en | input | enable from the sequencer, asynchronous to ckv, high to pass ckv |
| clk_out | output | gated ckv, whole pulses only, low while disabled |
| vdd, vss | supply | 1.8 V |

The block has 46 MOSFETs.

The latches have no reset, and the DCO parks ckv low while it is disabled. Until two ckv periods have passed with clk_en low, the latches can still hold a one, from power-up or from a DCO that was stopped within that time, and up to two pulses then leave when the DCO starts again. The sequencer therefore stops the DCO one reference cycle (about 20 ckv periods) after clk_en falls. At power-up the latches start in any state, so up to two pulses can leave when the DCO first starts, before the first lock; a reset of the latches would need a port that the buffer does not have yet.

### Bench

The bench drives ckv through 100 Ω with 80 ps edges (0 to 100 %). That is an estimate of the DCO squaring buffer's edges, which were not measured here. The runs at 1000 and 796 MHz and on a 45 % and 55 % input hold clk_en high. The 1000 MHz run also gives the delay from ckv to clk_out at mid-supply and ckv_load_ff, the charge that ckv delivers over a rising edge divided by the supply.

The enable runs move clk_en (50 ps edges) across one 1 GHz ckv period. Its rising edge and, five periods later, its falling edge are first placed together at 19 positions from the midpoint of the ckv rising edge (0, 5, 15 and 40 ps, 250 ps, 460 to 600 ps around the falling edge at 500 ps, and 750, 960, 985 and 995 ps). Each edge is then bisected 12 times towards the position where the first pulse that it changes moves by one period, which is where the synchroniser's first latch decides. The last runs leave each edge within 4 to 37 fs of that point.

Every ckv period from the third is a window that holds the pulse its rising edge launches. A pulse is absent when clk_out stays below 10 % of the supply, and whole when it crosses mid-supply once, reaches 90 % of the supply and has a high time within 10 % of the high time with the enable held. At 1 GHz that limit is the output's 50 ± 5 % duty cycle. enable_runt_pulses counts the pulses that are neither. enable_stray_pulses counts pulses in the two periods before the enable can arrive and the two after it has surely left, and enable_missing_pulses counts the four periods in between that are not whole. All three must be 0, and each adds to failures, which is printed last. enable_rise_decision_ps and enable_fall_decision_ps are where the bisections ended.

### Results

All figures are from the schematic and benches/outbuf.sp. The corners were run by `signoff sim signoff/pegspread.toml outbuf --corner tt,ss,ff -j 3` and the two crossings by `python3 scripts/crossings.py --cores 2 outbuf`, each with a run folder of its own. A corner took 85 to 106 CPU seconds (user time of two runs of that command on a shared machine). The input duty cycle at the ckv pin was within 0.01 points of the source setting in every run.

| Corner | duty_pct, 1000 MHz | duty_pct, 796 MHz | 45 % input | 55 % input | power_mw, 1000 MHz | delay_rise_ps | delay_fall_ps | ckv_load_ff |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 50.22 | 50.18 | 45.22 | 55.22 | 0.71 | 217 | 219 | 2.52 |
| ss, 1.71 V, 125 °C | 49.15 | 49.32 | 44.14 | 54.15 | 0.65 | 283 | 275 | 2.51 |
| ff, 1.89 V, −40 °C | 50.00 | 50.00 | 45.00 | 55.00 | 0.77 | 172 | 172 | 2.57 |
| ss, 1.71 V, −40 °C | 50.93 | 50.74 | 45.93 | 55.93 | 0.63 | 273 | 282 | 2.34 |
| ff, 1.71 V, 125 °C | 49.82 | 49.86 | 44.82 | 54.82 | 0.66 | 211 | 209 | 2.67 |

| Corner | enable_runt_pulses | enable_stray_pulses | enable_missing_pulses | enable_high_min_ps | enable_high_max_ps | enable_rise_decision_ps | enable_fall_decision_ps |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0 | 0 | 0 | 502.5 | 505.0 | 525.1 | 589.2 |
| ss, 1.71 V, 125 °C | 0 | 0 | 0 | 487.6 | 492.5 | 519.8 | 607.3 |
| ff, 1.89 V, −40 °C | 0 | 0 | 0 | 500.0 | 502.5 | 528.8 | 571.1 |
| ss, 1.71 V, −40 °C | 0 | 0 | 0 | 505.2 | 511.3 | 517.5 | 635.3 |
| ff, 1.71 V, 125 °C | 0 | 0 | 0 | 497.5 | 500.0 | 523.1 | 569.8 |

The output duty cycle moves one for one with the input duty cycle, offset by −0.9 to +0.9 points. clk_out therefore stays within 50 ± 5 % only while the DCO's own ckv lies within about 46 to 54 %. Every pulse at the enable's edges was absent or whole, within 1 % of the high time with the enable held.

The same charge measurement on the buffer before the enable, in a scratch deck at 1 GHz through 100 Ω, read 2.40, 2.42 and 2.42 fF at tt, ss and ff, so ckv's load rose by 0.09 to 0.15 fF (4 to 6 %). With clk_en low it reads 2.16 to 2.19 fF. The ckv pin crossed mid-supply 0.23 to 0.26 ps after the 100 Ω source did, with either buffer.
