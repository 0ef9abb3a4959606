# TDC

The TDC measures where the DCO edges lie against the sampling clock fs. A gated input buffer feeds ckv into a chain of 48 non-inverting stages, each of two minimum inverters. Every stage output and its complement (the node between the two inverters) drive a sense-amplifier flip-flop, and all 48 flops are clocked by fs through a balanced tree. With the chain input at c0 and stage i driving c(i+1), the sample is

    q[i] = ckv(t_fs - d0 - (i+1) * step)

so a rising ckv edge shows as q[i] = 1, q[i+1] = 0, and a larger i looks further back in time. Here d0 is the delay from ckv to c0 through the gate, 58 ps at tt, 75 ps at ss and 45 ps at ff (cycle 2 of the bench, measured from the source with its 500 ohm).

## Window

The input gate is a three-input NAND of ckv, the buffered fref and the release signal lateb, followed by an inverter. It opens on fref rising and closes shortly after fs, so the chain is still for most of the 20 ns reference period. fs is fref delayed by a window line of 27 stages. Each window stage is the chain's inverter pair with a 2.5 um nfet gate on each node, which makes it close to two chain steps at every corner (1.92 at ss, 1.96 at tt and 1.99 at ff in a 12-stage scratch deck), so the window follows the chain over process, supply and temperature.

Opening the gate while ckv is high launches an edge into the chain that belongs to no DCO edge. The window must let that edge leave stage 47 before the flops sample, so the margin is taken as the time from that edge at c48 to fs. The gate closes four inverter delays after the root of the clock tree switches. The edge made by closing must reach stage 0's output after the flops have decided, and the bench prints that time as close_after_fs_ps.

## Sampling flip-flop

The flop (saff) is a StrongARM latch followed by a NAND SR latch, so q holds while clk is low and the latch precharges. The inner nodes of the StrongARM are not precharged. The cross-coupled nfets pull them to about vdd - vt while both outputs are high, which is enough because d and db always swing rail to rail. The q output drives a buf_2-sized input and a 2 fF wire estimate.

The flop decides well after the clock edge. In a scratch sweep at tt (48 flops on four clock branches like the TDC's, data through a chain stage, q loaded by a buf_2), a rising d was still taken as a 1 when it crossed 76 ps after clk, and a falling d was taken as a 0 when it crossed 60 ps after clk. All 48 flops share this offset, so it only moves the lock point, but it means the effective sampling instant is about 70 ps after fs.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ckv | input | DCO clock, one NAND input of load |
| fref | input | reference, one minimum inverter of load |
| fs | output | sampling clock, drives the logic clock and the counter's resampling flop |
| q47 .. q0 | output | samples, held from one fs rising edge to the next |

## Results

All figures are from the schematic, with the bench benches/tdc.sp run by `signoff sim signoff/pegspread.toml tdc --corner C`, and the crossings with `--at temp=-40` (ss) and `--at temp=125 --at vdd=1.71` (ff). The bench drives fref through 50 ohm with 1 ns edges and ckv through 500 ohm with 50 ps edges, loads fs with a buf_2 and an inv_2 (standing for the counter's TSPC clock input), and loads every q with a buf_2.

| Corner | step (ps) | span (ps) | fref to fs (ps) | input delay (ps) | window margin (ps) | power (mW) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 60.3 | 2895 | 3545 | 235 | 415 | 0.34 |
| ss, 1.71 V, 125 C | 83.7 | 4015 | 4835 | 337 | 483 | 0.40 |
| ff, 1.89 V, -40 C | 45.9 | 2204 | 2719 | 155 | 360 | 0.35 |
| ss, 1.71 V, -40 C | 83.2 | 3993 | 4878 | 348 | 537 | 0.37 |
| ff, 1.71 V, 125 C | 53.9 | 2588 | 3163 | 217 | 359 | 0.34 |

The span is the delay of one edge from c0 to c48 under the real flop loads, and the smaller of the rising and falling edge is reported (they differ by 1 % at most). The step is the span over 48. Power is the average from vdd over one reference period with ckv at 1 GHz and fref at 50 MHz.

The bench also checks the samples against known answers. Cycles 2 and 3 send a single rising ckv edge and cycle 4 a single falling edge at a known time after fref. The number of ones (or zeros) must match (t_fs - t_c0) / step within 2.5 stages, and the pattern must be a thermometer starting at q0. The errors were 0.2 to 1.3 stages at every corner and crossing, positive because of the late decision of the flop. The samples are read while fs is low, so the check also shows that q holds through the precharge. The edge made by closing the gate reached stage 0's output 215 ps after fs at tt and 185 ps after fs at ff, 125 C, 1.71 V, later than the hold time of the flop. The span row is printed as zero when a known answer is missed or the margin is negative.

| SAFF at tt (scratch sweep) | capture of a 1 | capture of a 0 |
|---|---|---|
| clk to q, data settled | 154 ps | 193 ps |
| setup, 10 % push-out of clk to q | data at most 24 ps after clk | data at most 38 ps after clk |
| hold, 10 % push-out of clk to q | data held 106 ps after clk | data held 117 ps after clk |
| decision point | 76 to 88 ps after clk | 60 to 83 ps after clk, depending on the old q |

A flop whose d reversed 300 ps after clk and stayed reversed for the 10 ns of evaluation kept its q at tt and at ff, 125 C, 1.71 V (scratch deck). This matters because the chain keeps moving after the decision, and the low StrongARM output then has no path to ground through its own input device.

The setup and hold window is about 80 ps wide, but a pushed-out clock to q only matters to the logic 20 ns later. What sets the resolution is the decision point, which all flops share (mismatch was not simulated).

## Size

The TDC has 1202 MOSFETs: 816 in the 48 flops, 192 in the chain, 162 in the window line and 32 in the reference buffer, gate, clock tree and release.

## Notes

- The step is longer than the 27.5 ps minimum by a wide margin. Two minimum inverters in sky130 take about 40 ps at ff unloaded, and wider devices only load themselves (inverters 55 % wider gave 7 % less delay at tt). The span row holds easily, but the quantisation term of the jitter estimate has to use the measured 60 ps step at tt.
- The bench uses the KLU solver, which ran a 2 ns slice of it 2.4 times faster than the default sparse solver.
