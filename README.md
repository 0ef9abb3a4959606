# pegspread

pegspread is an all-digital PLL for SKY130 at 1.8 V that makes an 800 to 1000 MHz clock from a 50 MHz reference,
with an optional 0.5 % triangle down-spread applied by two-point modulation. A reference phase accumulator adds
the frequency command word (FCW) every reference cycle, a counter and a 48-stage TDC measure the phase of a ring
DCO, and a proportional-integral filter steers the DCO through a coarse current bank and a fine capacitor bank.
The spread profile goes into the FCW and, scaled by one normalisation gain for each half of its depth, straight
into the fine code. The TDC's sampling instant is dithered by a code that the logic sets and takes back out, and
the phase detector averages every DCO edge in the chain once the period is measured. From reset the logic starts
the bias, searches the band by counting, seeds and trains the normalisation gain, locks and then turns the spread
on. It holds clk_out low until the first lock, and it flags and stops on a command word outside 16.0 to 20.0
or one that no band reaches. The SoC sees a register port on the reference clock, lock and cal_fail.

```
 ref_in ──► refbuf ──► fref ──► window delay ──► fs (sampling clock)
                        │  │          ▲           │              │
                        │  │ gate     │   ┌───────▼─────┐  ┌─────▼──────┐
                        │  └──────────┼─► │ tdc         │  │ counter    │
              ┌─────────┼─────────────┼─► │ 48 stages   │  │ 5-bit TSPC │
              │         │             │   │ + SAFFs     │  │ 3-flop     │
              │         │      dither │   └──────┬──────┘  └─────┬──────┘
              │         │       [3:0] │     q[47:0]         count[4:0]
              │         ▼             │          ▼               ▼
              │  ┌────────────────────┴─────────────────────────────────┐
 bias ◄───────┼──┤ pll_top: registers (fref), sequencer, band search,   │◄── reg port, rst_n
 (fast)       │  │ gain calibration, lock detector (fs)                 │──► lock, cal_fail
   │ nbias    │  │ pll_core, four fs stages: edge search, every-edge    │
   ▼          │  │ fraction, phase detector, PI code and sigma-delta    │
 ┌───────┐    │  └───┬──────────────┬──────────────┬───────────────────┘
 │ dco   │◄───┼──────┘ dco_en       │ band[4:0]    │ therm[15:0], sub[3:0]
 │ ring  │◄───┼─────────────────────┘              │
 │ banks │◄───┼────────────────────────────────────┘
 │ drawn │    │
 └───┬───┘    │         clk_en (from the sequencer)
     │        │                ▼
     └── ckv ─┴──────────► outbuf ──► clk_out
```

The DCO core (ring, band DAC and fine bank) is drawn by layout/dco.tcl and checked in CI (drc, lvs, pex), and
every bench and the loop simulate its extracted netlist. The other blocks are simulated from their schematics.
The results table says which figures come from the extracted layout.

## Ports and registers

| Port | Direction | Use |
|---|---|---|
| ref_in | input | 50 MHz reference |
| clk_out | output | 796 to 1000 MHz clock, low until the first lock, on a return to the band search and on failure |
| rst_n | input | asynchronous reset |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | input, output | register port on the reference clock |
| lock, cal_fail | output | status on the reference clock |
| vdd, vss | supply | 1.8 V, 5 % |

| Address | Register | Contents |
|---|---|---|
| 0 | CONTROL | enable, spread, direct point, calibration |
| 1, 2 | FCW | 16 fraction bits (held), then 8 integer bits (commits both); a word outside 16.0 to 20.0 raises cal_fail |
| 3 | SPREAD | depth in 0.01 % of the FCW, default 50 |
| 4 | LOOP | tracking gains α and ρ |
| 5 | STATUS | lock, cal_fail, sequencer state |
| 6 | BAND | band in use, override |
| 7 | GAIN | calibrated normalisation gain |

The datasheet gives the bits, reset values and timing.

## Results

The table gives the worst case over tt, ss and ff. The figures are from the clean-clone `bash .ci/run` of commit
bd5f8a2 with an empty HOME on the whole 8-core machine, the loop logic as a pipeline of four fs cycles with its
slow banks clock-gated, its TDC period measured before the loop's release and hold on the TDC samples timed from
their measured arrival; the commit after it changes only the notes. It took 71 minutes 50 seconds and ended
SIGNOFF PASS for signoff/dco.toml and SIGNOFF OPEN for signoff/pegspread.toml, with every row that is not on the
pending list met and all four planted faults caught. The sign-off runs took 190.4 CPU minutes, against the budget
of 130, and the logic's flow before them 132.6 ('Loop run plan', Wall time). Every bench and every transistor run
simulates the extracted layout of the DCO core; the other blocks are schematics.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| DCO lowest frequency | at most 796 MHz | 698.9 MHz | ff | dco bench, extracted DCO | met |
| DCO highest frequency | at least 1000 MHz | 1082.2 MHz | ss | dco bench, extracted DCO | met |
| DCO core alone, band 31 | at least 1000 MHz | 1103.1 MHz | ss | dco_reach bench, extracted DCO, with drc, lvs and pex (signoff/dco.toml) | met |
| Band overlap | at least 1 % | 2.80 % | ff | dco bench, extracted DCO | met |
| Fine hand-over with mismatch | at most 0.1 LSB | 0.184 LSB | tt, 8 samples | fine bench, extracted DCO | pending, three attempts |
| TDC span | at least 1257 ps | 2204 ps | ff | tdc bench, schematic | met |
| TDC step | none | 45.9 to 83.6 ps | | tdc bench, schematic | stretch |
| Bias start | at most 2 us | 0.85 us | ss | bias bench, schematic | met |
| Lock frequency error | at most 200 ppm | 101.8 ppm | ss, from -0.4 UI | loop bench, settling runs from +0.4 and -0.4 UI on the model fitted at the corner, loop released on the period that the logic measured | met |
| Lock phase error | at most 2 steps | 0.936 steps | ff, from -0.4 UI | loop bench, the same settling runs | met |
| Reference spur | at most -32 dBc | -55.05 dBc | ss | loop bench, in-lock run on transistors, extracted DCO | met (stretch -35 met) |
| Model against transistors | at most 20 % | 4.14 % | ff | loop bench, step run on transistors, extracted DCO, against the model | met |
| Power | at most 22 mW | 20.12 mW | tt | power bench: whole deck with the extracted DCO core, 4.46 mW, and the routed logic from OpenSTA with its SPEF, 15.65 mW | met (1.88 mW of margin) |
| Cold start | at most 50 us | 31.4 us | every corner | model bench, model fitted to the extracted DCO | met |
| Loop bandwidth | 1.5 to 2.5 MHz | 2.092 to 2.327 MHz | ss, ff | model bench | met |
| Peaking | at most 1.5 dB | 1.254 dB | ff | model bench | met |
| Spread phase error | at most 4 ps | 16.41 ps | ff | model bench, the schematic's worst fine-bench sample (+0.313 LSB) at every hand-over | pending |
| Spread error, direct point off | at least 15 ps | 238.0 ps | ss | model bench | met |
| Calibrated gain error | none | -0.38 to -0.13 % | tt, ff | model bench | stretch |
| Random jitter | at most 15 ps | | | not built | pending |
| Logic bench failures | 0 | 0 | | logic bench, Icarus | met |
| Unreachable word flagged | at least 1 | 8 | | logic bench, Icarus | met |
| Unknown outputs after reset | 0 | 0 | | logic bench, Icarus | met |
| Routing violations | 0 | 0 | | flow bench, stock OpenROAD flow of the logic | met |
| Antenna violations | 0 | 0 | | flow bench | met |
| Setup slack, 5 % derate | at least 0 ns | 0.634 ns | slow corner | flow bench, routed layout with SPEF | met |
| Hold slack, 5 % derate | at least 0 ns | 0.124 ns | fast corner | flow bench, routed layout with SPEF, the TDC samples from 0.09 ns after fs | met |
| TDC samples' earliest change after fs (the project's own row, for the SDC) | at least 90 ps | 96.6 ps | ff | tdc bench, schematic | met |

In that run bias_startup_rail was caught by bias_start, integrator_wrap by the logic bench, tdc_dither_msb_width
by peaking (1.542 to 1.916 dB against 1.5) and therm_short, two thermometer lines shorted in the drawn core, by
lvs. The
logic goes through the kit's stock OpenROAD flow by `make flow`, routes with no violation and meets setup and hold
at both corners, with its sample-to-code path cut into four stages ('Loop logic', Pipeline; the single-cycle logic
missed setup by 88.66 ns). Every bank that updates less often than every cycle is clock-gated (1353 of the 2716 flops on
25 of the kit's clock gates, 'Loop logic', Clock gating), which takes the routed logic from 22.04 to 15.65 mW
(3.65 mW in the flops, 7.23 in the gates, 4.77 in the clock tree) and the power row to 20.12 mW against 22.
The drawn core runs at 0.84 to 0.87 of its schematic ('DCO', Bands for the drawn core). The model agreement read
0.21, 1.67 and 4.14 % at tt, ss and ff. The spread row still takes the schematic's worst fine-bench sample as its
stand-in, while the fine bench on the extracted core reads 0.184 LSB on its worst sample; the logic's learned map
of the fine bank's weights is to carry that row.

The loop is released only on a TDC period that the logic measured on its band while the loop was held, so the
settling runs hold the loop at the preset codes for 100 cycles first, and the transistor runs start from the
period that the logic held at that release ('Loop logic', TDC normalisation). The transistor runs stay at a 10 ps
maximum step. In this run the in-lock runs took 19.8 to 21.5 CPU minutes, within the per-run limit of 25, and the
step runs 11.3 to 12.9, and the whole run took 71 minutes 50 seconds, within the 80 that CI aims at. The sum of
190.4 CPU minutes is over the budget of 130 and stays on the pending list ('Loop run plan', Wall time).

doc/plots holds the DCO tuning curves, the lock runs and the spread profile at tt, drawn by `make plots`
(scripts/plots.py) from the CI run of commit 26896e1, and doc/plots/dco_layout.png the drawn DCO core (`make
layout`).

Every row of the specification and its limit are in signoff/pegspread.limits.toml, and the DCO core's own row, on
the drawn block alone, is in signoff/dco.limits.toml. What is not met or not built
yet is listed in signoff/pending with its reason, and CI prints that list with the CPU minutes of every bench.

## Running it

The project needs the sign-off command `signoff`, installed on the machine, and ngspice 45 (with d_cosim and
its vlnggen script), Verilator, Icarus Verilog, Yosys (with read_slang), Magic with the sky130A kit under $PDK_ROOT,
OpenROAD-flow-scripts under $FLOW_HOME with openroad, OpenSTA (sta) and KLayout for the logic's flow, and Python 3
with numpy and pytest; `make layout` also needs the klayout Python module ($PYTHON_EXE). Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure stands on the pending list.

Set up and run the tests and the sign-off on a fresh machine:

```
bash .ci/run
```

or, with the tools and Python packages in place:

```
make test
```

`make test` builds the logic (and takes it through the OpenROAD flow), runs the tests of the measurement code, and then `signoff run` on each
configuration in signoff/, which runs the logic bench once among its benches. Single benches run while designing with
`signoff sim signoff/pegspread.toml BENCH --corner tt`.

| Target | What it runs |
|---|---|
| `make build` | compiles the logic in Icarus, synthesises it in Yosys, takes it through the OpenROAD flow (`make flow`), draws the DCO core and extracts it (`make extracted`) |
| `make flow` | pll_top through the stock OpenROAD flow for sky130hd (scripts/flow.sh, flow/) and its slack at the slow and fast corners, in build/flow; FLOW_CORES sets its threads (all cores by default) |
| `make early-timing` | the flow's synthesis alone, timed at the slow corner with ideal clocks and no wires |
| `make test` | pytest, then `signoff run` on every configuration (the logic bench runs inside it) |
| `make logic` | the logic bench alone |
| `make gds` | draws the DCO core in Magic into build/layout/dco.gds |
| `make extracted` | extracts the drawn core (`signoff extract`) and merges its parallel transistors into build/layout/dco.spice, the netlist that every bench simulates |
| `make layout` | draws the DCO core and its picture doc/plots/dco_layout.png |
| `make behav` | the closed loop on the real-number models in Icarus, lock and spread with the direct point on and off |
| `make plots` | the datasheet plots from the last sign-off run (needs matplotlib) |
| `make crossings` | every block bench at four crossings of process, supply, temperature and passives ('Crossings') |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and pll.sp, the top level |
| rtl/ | synthesisable logic |
| model/ | real-number models, the closed-loop model testbench and the d_cosim wrapper |
| benches/ | ngspice decks |
| scripts/ | corner.py (loop, model, slice and power benches), cosim.py, measure.py, loop_calc.py, model_loop.py, logic_bench.py, power.py, flow.sh, flow_report.py, early_timing.sh, crossings.py, plots.py, merge_parallel.py |
| flow/ | the OpenROAD flow's configuration, SDC, global route layers and slack script for pll_top |
| layout/ | the DCO core's layout script (Magic) and the configuration that extracts it |
| signoff/ | configurations, locked limits, pending list |
| tests/ | tests of the measurement code, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, failure notes, plots |
