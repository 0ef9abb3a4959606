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

RESULTS_TABLE

Every row of the specification and its limit are in signoff/pegspread.limits.toml. What is not met or not built
yet is listed in signoff/pending with its reason, and CI prints that list.

## Running it

The project needs the sign-off command `signoff`, installed on the machine, and ngspice 45, Icarus Verilog,
Yosys (with read_slang) and Python 3 with numpy and scipy. Only a run whose last line is SIGNOFF PASS is signed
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
| `make slices` | 100 ns of the whole transistor deck at tt, ss and ff, timed (doc/run_plan.md) |
| `make plots` | the datasheet plots from the last sign-off run (needs matplotlib) |
| `make crossings` | each block's shortest bench at the crossings of process and temperature |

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
