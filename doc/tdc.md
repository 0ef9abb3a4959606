# TDC

The TDC measures where the DCO edges lie against the sampling clock fs. A gated input buffer feeds ckv into a chain of 48 non-inverting stages, each of two minimum inverters. Every stage output and its complement (the node between the two inverters) drive a sense-amplifier flip-flop, and all 48 flops are clocked by fs through a balanced tree. With the chain input at c0 and stage i driving c(i+1), the sample is

    q[i] = ckv(t_fs - d0 - (i+1) * step)

so a rising ckv edge shows as q[i] = 1, q[i+1] = 0, and a larger i looks further back in time. Here d0 is the delay from ckv to c0 through the gate, 58 ps at tt, 75 ps at ss and 45 ps at ff (cycle 2 of the bench, measured from the source with its 500 ohm).

## Window

The input gate is a three-input NAND of ckv, the buffered fref and the release signal lateb, followed by an inverter. It opens on fref rising and closes shortly after fs, so the chain is still for most of the 20 ns reference period. fs is fref delayed by a window line of 27 stages, the first of which carries the sampling dither (below). Each window stage is the chain's inverter pair with a 2.5 um nfet gate on each node, which makes it close to two chain steps at every corner (1.92 at ss, 1.96 at tt and 1.99 at ff in a 12-stage scratch deck), so the window follows the chain over process, supply and temperature.

Opening the gate while ckv is high launches an edge into the chain that belongs to no DCO edge. The window must let that edge leave stage 47 before the flops sample, so the margin is taken as the time from that edge at c48 to fs. The gate closes four inverter delays after the root of the clock tree switches. The edge made by closing must reach stage 0's output after the flops have decided, and the bench prints that time as close_after_fs_ps.

## Sampling dither

The logic sets a code d from 0 to 15 on dither3..dither0 after each fs edge, and the first window stage delays the next fs edge by about d/16 of a chain stage. The phase detector takes d/16 of a stage back out of that edge's fraction, so the quantisation error turns into white noise.

The delay comes from switched loads on the stage's inner node, which falls when fref rises. There are 15 equal units: one on dither0, two on dither1, four on dither2 and eight on dither3. A unit is an nfet of 0.84 by 0.15 um with its gate on the node and its source and drain on its bit's control. With the control low, the unit's channel is present while the node falls through the upper part of its swing, as for the flop inputs that load the chain, so the step follows the chain stage over process, supply and temperature (0.88 to 1.11 of 1/16 stage over the corners and crossings below). With the control high the channel never forms. The off units still load the node, which makes fs 56 to 113 ps later than without them at code 0 and widens the window margin by as much.

Each control is driven by an inverter from its dither input, with 0.42 um of nfet and 0.42 um of pfet for every unit on that bit. The channel charge then moves every bit's control alike, and the units keep their binary weights. A dither input therefore loads the logic's buf_2 with 0.84 um (dither0) to 6.72 um (dither3) of gate.

The code changes about 1 ns after fs, while fref is high and the loaded node is low, where no unit has a channel. In a scratch deck of the stage at tt, ss and ff, a change of all four bits at once moved the node by 0.36 V at most and the stage's output by less than 20 mV. The code moves fs, the clock tree and the gate release together, so the release after fs is the same at codes 0 and 15 (close_after_fs_ps and dither_close_after_fs_ps in the table below), and the window margin grows with the code.

### Planted fault

The patch tests/faults/tdc_dither_msb_width.patch is a deliberate test bug that draws the eight units of dither3 at 3.36 um, the width of that bit's driver devices, in place of 0.84 um. The model bench's dither fit then measures the step from code 7 to 8 as 1.276, 1.161 and 1.315 stages at tt, ss and ff, against about 1/16 stage with the right units, while the phase detector still takes out half a stage for bit 3. The rest reaches the loop as a random sampling error of about one stage on every cycle whose code has bit 3 set. The bandwidth runs read the closed-loop response from four 0.2 UI offset steps, and that response carries the error, so the magnitude falls through 3 dB early. The fault is planted as tdc_dither_msb_width in signoff/pegspread.toml against the bandwidth row, and reruns only the model bench.

| Model bench, extracted DCO core, schematic TDC and counter | tt | ss | ff |
|---|---|---|---|
| bandwidth_mhz, clean | 2.091 | 1.884 | 1.808 |
| bandwidth_mhz, with the patch | 1.151 | 1.129 | 1.869 |
| peaking_db, clean | 1.038 | 1.053 | 1.122 |
| peaking_db, with the patch | 1.250 | 1.281 | 1.183 |

Both rows of figures come from `signoff sim signoff/pegspread.toml model --corner tt,ss,ff -j 2`, the clean one in the worktree of branch fault21 and the other in a scratch copy with the patch applied. The bandwidth row (1.5 to 2.5 MHz) is missed at tt and ss, and the cold start still locked in 31.38 us at every corner. The faulted run took 9.3 CPU minutes and 6.3 minutes of wall time on two cores.

Units of 2.5 um on every bit did not catch it, because the stage's delay saturates near twice its nominal code-15 delay however wide the units are. In scratch runs of the dither deck, units of 1.68 and 3.36 um on every bit both gave 107 ps at code 15 at tt, and at 4.2 and 8.4 um the delay no longer rose with the code at ss. An error spread over every bit therefore stays below about 1/16 stage a code, and with 2.5 um units the model bench read bandwidth_mhz of 1.550 at tt and 1.571 at ss, within the row.

## Phase detector: every edge

The logic averages every edge in the chain. The chain holds 4.4 (ff), 5.8 (tt) and 8.0 (ss) DCO edges at 1 GHz,
and where the half period is not close to a whole number of stages their quantisation errors differ, so their
mean is finer than one stage. The sampling dither keeps each edge's error uniform, whatever the phase. The
formula and the period filter it needs are in the logic notes (TDC normalisation).

We modelled it before it went into the logic. A stand-in for the detector in the model testbench, in real
numbers, averaged every complete edge with the reference period in stages filtered per cycle, and was compared
with the newest edge alone through the logic's dither. Both ran on parameter files fitted to the schematic by the
model bench at each corner, with the gain exact at the middle of the profile (one gain), in scratch runs of the
loop testbench:

| Corner | newest edge | every edge, stand-in |
|---|---|---|
| tt | 6.20 ps | 2.91 ps |
| ss | 7.08 ps | 2.53 ps |
| ff | 5.20 ps | 2.85 ps |

Every edge lowered the spread error at every corner, so it went into the logic as an adder tree and popcounts
over the edge vector. With the logic's own detector and the two direct-point gains exact in each half, the same
runs read 3.09, 1.83 and 2.03 ps (tt, ss, ff), against 5.57, 10.30 and 5.03 ps with the newest edge alone. The
model bench now prints both detectors with the gains calibrated, and with the chain's step moved by 2 % either
way (clean-clone CI of commit 4fa2df7, model fitted to the schematic):

| Spread error (ps) | tt | ss | ff |
|---|---|---|---|
| every edge | 3.01 | 1.97 | 1.89 |
| every edge, step 2 % longer | 3.67 | 1.92 | 1.69 |
| every edge, step 2 % shorter | 1.89 | 4.55 | 2.07 |
| newest edge | 5.44 | 7.97 | 4.19 |
| newest edge, step 2 % longer | 4.84 | 7.89 | 4.96 |
| newest edge, step 2 % shorter | 7.54 | 7.44 | 4.25 |
| noise that does not repeat, every edge / newest edge (ps rms) | 3.48 / 7.01 | 3.22 / 10.49 | 2.62 / 5.26 |

The gain depends on the half period's fraction of a stage (finding 41 of the design review). At tt the 1 GHz half
period is 8.08 stages, close to a whole number, and tt gains least. A chain 2 % faster puts ss's half period on
6.02 stages, where every edge gave 4.55 ps against 1.92 ps for a chain 2 % slower. A chain resized to move tt
away from 8 stages moves ff's 10.44 stages toward 11 by about as much, and every edge stays ahead of the newest
edge in every case above, so we kept the chain's inverters as they are.

## Sampling flip-flop

The flop (saff) is a StrongARM latch followed by a NAND SR latch, so q holds while clk is low and the latch precharges. The inner nodes of the StrongARM are not precharged. The cross-coupled nfets pull them to about vdd - vt while both outputs are high, which is enough because d and db always swing rail to rail. The q output drives a buf_2-sized input and a 2 fF wire estimate.

The flop decides well after the clock edge. In a scratch sweep at tt (48 flops on four clock branches like the TDC's, data through a chain stage, q loaded by a buf_2), a rising d was still taken as a 1 when it crossed 76 ps after clk, and a falling d was taken as a 0 when it crossed 60 ps after clk. All 48 flops share this offset, so it only moves the lock point, but it means the effective sampling instant is about 70 ps after fs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ckv | input | DCO clock, one NAND input of load |
| fref | input | reference, one minimum inverter of load |
| dither3 .. dither0 | input | sampling dither code d for the next fs edge, each step delays fs by about 1/16 stage, 0.84 um (dither0) to 6.72 um (dither3) of gate load |
| fs | output | sampling clock, drives the logic clock and the counter's resampling flop |
| q47 .. q0 | output | samples, held from one fs rising edge to the next |

## Results

All figures are from the schematic, with the bench benches/tdc.sp run by `signoff sim signoff/pegspread.toml tdc --corner C`, and the crossings with `--at temp=-40` (ss) and `--at temp=125 --at vdd=1.71` (ff). The bench drives fref through 50 ohm with 1 ns edges and ckv through 500 ohm with 50 ps edges, drives each dither line through a buf_2 (standing for the logic's output cell) from a source with 100 ps edges, loads fs with a buf_2 and an inv_2 (standing for the counter's TSPC clock input), and loads every q with a buf_2.

| Corner | step (ps) | span (ps) | fref to fs (ps) | input delay (ps) | window margin (ps) | power (mW) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 60.3 | 2895 | 3623 | 235 | 493 | 0.38 |
| ss, 1.71 V, 125 C | 83.6 | 4014 | 4948 | 337 | 595 | 0.40 |
| ff, 1.89 V, -40 C | 45.9 | 2204 | 2775 | 155 | 416 | 0.35 |
| ss, 1.71 V, -40 C | 83.2 | 3993 | 4986 | 348 | 645 | 0.38 |
| ff, 1.71 V, 125 C | 53.9 | 2588 | 3232 | 217 | 428 | 0.33 |

The span is the delay of one edge from c0 to c48 under the real flop loads, and the smaller of the rising and falling edge is reported (they differ by 1 % at most). The step is the span over 48. fref to fs and the window margin are taken at code 0. Power is the average from vdd over one reference period with ckv at 1 GHz and fref at 50 MHz.

The bench also checks the samples against known answers. Cycles 2 and 3 send a single rising ckv edge and cycle 4 a single falling edge at a known time after fref. The number of ones (or zeros) must match (t_fs - t_c0) / step within 2.5 stages, and the pattern must be a thermometer starting at q0. The errors were 0.1 to 1.6 stages at every corner and crossing, positive because of the late decision of the flop. Cycles 3 and 4 run at code 15, so two of the three checks are made with a dithered fs. The samples are read while fs is low, so the check also shows that q holds through the precharge. The edge made by closing the gate reached stage 0's output 215 ps after fs at tt and 185 ps after fs at ff, 125 C, 1.71 V, later than the hold time of the flop. The span row is printed as zero when a known answer is missed or the margin is negative at code 0 or 15.

The bench takes the mean dither step from the fref to fs delays of cycles 2 and 3, at codes 0 and 15 (20 ns apart), over the measured chain stage. Each code's own step is measured on the dither stage alone, in the model bench's fit (dither_delays in scripts/corner.py). There the stage is driven by the TDC's reference buffer and loaded by the next two window stages, its dither lines come through buf_2 cells, and fref carries 19 pulses 2 ns apart, three at code 0 and then one for each code from 0 to 15, each code set while fref is high. The rest of the window line and the clock tree add the same delay at every code. The fit fails when a code step does not rise, and prints the mean, smallest and largest step in stages. The same train on the whole TDC took 669 CPU s a corner against 5 to 8 s for the stage alone, and the table below comes from that first version, with the train at the end of the bench (scratch runs of `signoff sim signoff/pegspread.toml tdc --corner C`, schematic). The mean from cycles 2 and 3 read 1 to 5 % above the train's.

| Corner | dither step (stages) | smallest code step (stages) | largest code step (stages) | dither step (ps) | from cycles 2 and 3 (stages) | window margin at code 15 (ps) | release after fs, code 0 / 15 (ps) | DCO edges in the chain at 1 GHz |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.0652 | 0.0639 | 0.0691 | 3.93 | 0.0665 | 548 | 215 / 215 | 5.79 |
| ss, 1.71 V, 125 C | 0.0691 | 0.0677 | 0.0713 | 5.78 | 0.0702 | 675 | 306 / 306 | 8.03 |
| ff, 1.89 V, -40 C | 0.0620 | 0.0521 | 0.0709 | 2.85 | 0.0643 | 457 | 156 / 155 | 4.41 |
| ss, 1.71 V, -40 C | 0.0552 | 0.0518 | 0.0588 | 4.60 | 0.0578 | 709 | 307 / 307 | 7.99 |
| ff, 1.71 V, 125 C | 0.0650 | 0.0606 | 0.0683 | 3.50 | 0.0656 | 476 | 185 / 185 | 5.18 |

In the clean-clone CI run of commit 4fa2df7 (schematic), the tdc bench and the model bench's fit read:

| Corner | mean step, tdc bench (stages) | mean step on the stage alone (stages) | smallest and largest code step (stages) | DCO edges in the chain at 1 GHz |
|---|---|---|---|---|
| tt | 0.0665 | 0.0628 | 0.0623 / 0.0633 | 5.79 |
| ss | 0.0702 | 0.0661 | 0.0647 / 0.0671 | 8.03 |
| ff | 0.0643 | 0.0595 | 0.0591 / 0.0599 | 4.41 |

Every mean is within 13 % of 1/16 stage, and the code steps rise at every corner. The bench's mean, from two
cycles 20 ns apart with the chain and flops at work, reads 6 to 8 % above the stage's own.

The 10 ps maximum step leaves noise on the single steps, most at ff. The whole TDC with the train read the single steps at ff as 2.39 to 3.26 ps at a 10 ps maximum step, 2.78 to 2.92 ps at 5 ps and 2.84 to 2.88 ps at 2 ps, with means of 2.85, 2.86 and 2.86 ps (scratch runs). The mean is therefore sound at 10 ps, and dither_delays uses 5 ps for the single codes. On the stage alone at 5 ps the single steps were 3.85 to 3.91 ps at tt, 5.48 to 5.68 ps at ss and 2.83 to 2.87 ps at ff, with means of 3.88, 5.59 and 2.85 ps (scratch runs of dither_delays on the schematic).

| SAFF at tt (scratch sweep) | capture of a 1 | capture of a 0 |
|---|---|---|
| clk to q, data settled | 154 ps | 193 ps |
| setup, 10 % push-out of clk to q | data at most 24 ps after clk | data at most 38 ps after clk |
| hold, 10 % push-out of clk to q | data held 106 ps after clk | data held 117 ps after clk |
| decision point | 76 to 88 ps after clk | 60 to 83 ps after clk, depending on the old q |

A flop whose d reversed 300 ps after clk and stayed reversed for the 10 ns of evaluation kept its q at tt and at ff, 125 C, 1.71 V (scratch deck). This matters because the chain keeps moving after the decision, and the low StrongARM output then has no path to ground through its own input device.

The logic's hold check needs the samples' earliest change after fs. The bench counts the samples that are high at
every point and takes the first change of that count after each fs edge of cycles 2 to 4, which is the earliest
change of any sample, and prints the least of the three (q_earliest_ps). The count jumps between two time
points, so the figure is good to half the simulator's step there (tests/test_tdc_bench.py reads known
changes within 2 ps at a 2 ps step). The SDC times hold on q from 0.09 ns,
and the row tdc_q_arrival holds the bench to at least 90 ps at every corner.

| q_earliest_ps, schematic | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| earliest change of the samples after fs (ps) | 143.3 | 209.3 | 96.6 | 199.9 | 141.0 |

These come from `signoff sim signoff/pegspread.toml tdc --corner tt,ss,ff` and `make crossings
CROSSINGS_BENCHES=tdc` on commit 20bd830; the passives crossed against the transistors read as the corner of
the same transistors.

The setup and hold window is about 80 ps wide, but a pushed-out clock to q only matters to the logic 20 ns later. What sets the resolution is the decision point, which all flops share (mismatch was not simulated).

## Size

The TDC has 1225 MOSFETs: 816 in the 48 flops, 192 in the chain, 185 in the window line (23 of them in the dither's drivers and units) and 32 in the reference buffer, gate, clock tree and release.

## Notes

- The step is longer than the 27.5 ps minimum by a wide margin. Two minimum inverters in sky130 take about 40 ps at ff unloaded, and wider devices only load themselves (inverters 55 % wider gave 7 % less delay at tt). The span row holds easily, but the quantisation term of the jitter estimate has to use the measured 60 ps step at tt.
- The bench uses the KLU solver, which ran a 2 ns slice of it 2.4 times faster than the default sparse solver.
