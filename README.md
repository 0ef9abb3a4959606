# pegspread

pegspread is an all-digital PLL for SKY130 at 1.8 V that makes an 800 to 1000 MHz clock from a 50 MHz reference,
with an optional 0.5 % triangle down-spread applied by two-point modulation. A reference phase accumulator adds
the frequency command word (FCW) every reference cycle, a counter and a 48-stage TDC measure the phase of a ring
DCO, and a proportional-integral filter steers the DCO through a coarse current bank and a fine capacitor bank.
The spread profile goes into the FCW and, scaled by the normalisation gain, straight into the fine code.

```
 ref_in ──► refbuf ──► fref ──► window delay ──► fs (sampling clock) ───────► logic clock
                        │                         │              │
                        │ gate            ┌───────▼─────┐  ┌─────▼──────┐
                        └───────────────► │ tdc         │  │ counter    │
              ┌─────────────────────────► │ 48 stages   │  │ 5-bit TSPC │
              │                           │ + SAFFs     │  │ + retime   │
              │                           └──────┬──────┘  └─────┬──────┘
              │                             tdc[47:0]       count[4:0]
              │                                  ▼               ▼
 bias ──► ┌───┴───┐ band[4:0]    ┌──────────────────────────────────────┐
          │ dco   │◄─────────────┤ logic: phase detector, TDC norm,     │
          │ ring  │ therm[15:0]  │ PI filter, spread, sigma-delta       │
          │ banks │◄─────────────┤                                      │
          └───┬───┘ sub[3:0]     └──────────────────────────────────────┘
              └──► outbuf ──► clk_out
```

## Results

The table gives the worst case over tt, ss and ff (schematic netlists; no block is drawn yet). Except where a row
says otherwise, the figures are from the clean-clone `bash .ci/run` of commit 10509b6 (67 minutes on 8 cores,
SIGNOFF OPEN). The commit after it changed the loop bench's DCO fit and turned off device bypass, so the lock and
in-lock figures of the next CI run will differ (doc/run_plan.md).

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| DCO lowest frequency | at most 796 MHz | 713.0 MHz | ff | dco bench, schematic | met |
| DCO highest frequency | at least 1000 MHz | 1133.9 MHz | ss | dco bench, schematic | met |
| Band overlap | at least 1 % | 2.20 % | ff | dco bench, schematic | met |
| Fine hand-over with mismatch | at most 0.1 LSB | 0.47 LSB | tt, 8 samples | fine bench, schematic (one sample voided) | pending |
| TDC span | at least 1257 ps | 2204 ps | ff | tdc bench, schematic | met |
| TDC step | none | 45.9 to 83.7 ps | | tdc bench, schematic | stretch |
| Bias start | at most 2 us | 0.86 us | ss | bias bench, schematic | met |
| Lock frequency error | at most 200 ppm | 29 ppm | tt | loop bench, settling run on the model fitted at the corner | met |
| Lock phase error | at most 2 steps | 1.62 steps | ff | loop bench, settling run on the model fitted at the corner | met |
| Reference spur | at most -32 dBc | -47.1 dBc | ss | loop bench, in-lock run on transistors | met (stretch -35 met) |
| Model against transistors | at most 20 % | | | not built | pending |
| Power | at most 22 mW | | | not built; the in-lock run draws 4.3 to 4.9 mW without the logic | pending |
| Cold start, bandwidth, peaking, spread error and open | | | | model bench not built | pending |
| Random jitter | at most 15 ps | | | not built | pending |
| Logic bench failures | 0 | 0 | | logic bench, Icarus (one listed miss) | met |
| Unreachable word flagged | at least 1 | | | band search not built | pending |
| Unknown outputs after reset | 0 | 0 | | logic bench, Icarus | met |
| Flow rows | | | | flow script not built | pending |

The in-lock runs of that CI run showed every count right and the correction with the right sign at every
corner. Their probes found the DCO 0.8 to 1.1 % fast at the fitted code (doc/failures.md), so over their 16
cycles the loop was still pulling in, with frequency errors of 116 to 1676 ppm and phase errors of 3.5 to 6.4 TDC
steps. After the fit was made to measure its own code (1000.26 MHz at tt in the DCO fit deck) and device bypass
was turned off, `signoff sim ... loop --corner tt,ff` read 79 ppm and 0.21 steps at tt and 27 ppm and 1.62 steps
at ff in the settling run, but its probes still found the DCO 1.23 % (tt) and 1.07 % (ff) fast in the whole
deck. That offset is not explained yet and stands on the pending list.

doc/plots holds the DCO tuning curves and the two lock runs at tt of the same CI run, drawn by `make plots`
(scripts/plots.py).

Every row of the specification and its limit are in signoff/pegspread.limits.toml. What is not met or not built
yet is listed in signoff/pending with its reason, and CI prints that list.

## Running it

The project needs the sign-off command `signoff`, installed on the machine, and ngspice 45 (with d_cosim and
its vlnggen script), Verilator, Icarus Verilog, Yosys (with read_slang) and Python 3 with numpy and pytest. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure stands on the pending list.

Set up and run the tests and the sign-off on a fresh machine:

```
bash .ci/run
```

or, with the tools and Python packages in place:

```
make test
```

`make test` builds the logic, runs the tests of the measurement code and the logic bench, and then
`signoff run` on each configuration in signoff/. Single benches run while designing with
`signoff sim signoff/pegspread.toml BENCH --corner tt`.

| Target | What it runs |
|---|---|
| `make build` | compiles the logic in Icarus and synthesises it in Yosys |
| `make test` | pytest, the logic bench, then `signoff run` on every configuration |
| `make behav` | the closed loop on the real-number models in Icarus, lock and spread with the direct point on and off |
| `make plots` | the datasheet plots from the last sign-off run (needs matplotlib) |
| `make crossings` | every block bench at four crossings of process, supply, temperature and passives (doc/crossings.md) |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and pll.sp, the top level |
| rtl/ | synthesisable logic |
| model/ | real-number models, the closed-loop model testbench and the d_cosim wrapper |
| benches/ | ngspice decks |
| scripts/ | corner.py (loop bench), cosim.py, measure.py, loop_calc.py, model_loop.py, logic_bench.py, crossings.py, plots.py |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tests of the measurement code, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, failure notes, plots |
