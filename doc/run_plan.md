# Loop run plan

The lock rows ask for the closed loop on transistors from preset codes and a 0.4 UI phase error, read over the
16 reference cycles from 0.8 to 1.12 us. Before the plan was fixed we timed a 100 ns slice of the whole
transistor deck (every analog block as transistors, the logic in d_cosim, 25 kit buf_2 cells between the logic
and the DCO, a kit clkbuf_16 and 100 fF on clk_out) at each corner.

## Slices

`make slices` (`signoff sim signoff/pegspread.toml slice --corner tt,ss,ff`), schematic netlists, run with the
three corners side by side on the 8-core machine while other simulations shared it.

| Corner | Time points in 100 ns | CPU seconds | CPU s per simulated ns | Projected 1.12 us run |
|---|---|---|---|---|
| tt | 8266 | 776 | 7.8 | 145 min |
| ss | 6628 | 613 | 6.1 | 114 min |
| ff | 10507 | 951 | 9.5 | 178 min |

Two earlier measurements at tt set the simulator set-up:

- With the logic in Icarus through d_cosim (`simulation="ivlng"`), 20 ns took 702 s of wall time for 264 s of
  CPU. The bridge hands control to the Verilog thread at every analog step. The same deck with the logic in
  Verilator took 116 s, and with the codes held by sources and no logic at all 83 s.
- `.option bypass=1` cut a 15 ns slice from 92 s to 77 s, but it moved the DCO's frequency by 0.33 % in the DCO
  deck, so it is not used. The CI run of commit 10509b6 still had it on. A larger maximum step (30 ps in place of 20 ps) did not help, because the steps are
  set by the edges.

## The plan

A whole transistor run takes two to three hours a corner, well past the 30 minutes that the specification
allows before the fallback. The loop bench therefore makes two runs at each corner, and each figure names its
run:

- **Settling run.** The real-number DCO, counter and TDC of model/, fitted at the corner from the transistor
  DCO (band, fine LSB and frequency, from DCO runs in the bench itself) and the transistor TDC bench (stage
  delay), close the loop around the unchanged RTL in Icarus. It starts from the preset code within 0.1 % of
  1 GHz with a 0.4 UI phase error and runs 1.12 us. It gives `freq_error_ppm` and `phase_error_steps`.
- **In-lock run.** Every block on transistors and the logic in Verilator through d_cosim, in the tracking gear,
  for 17 loop cycles. A probe of the same deck up to the first loop cycle (about 45 ns) measures the DCO's own
  frequency at the fitted code and the start phase. The code is corrected by that frequency, because the DCO
  bench loads ckv with an estimate and the loop deck with the real TDC, counter and output buffer, and the
  reference edge is delayed so that the loop starts with no phase error and fs at the 0.5 UI lock point.
  It shows that the count advances by the FCW every cycle (`count_errors`), that the correction has the right
  sign (`correction_sign` = 1), and gives the reference spur, the lock figures on transistors
  (`transistor_freq_error_ppm`, `transistor_phase_error_steps`), the closest approach of fs to a ckv edge at
  FCW 20.0 (`fs_distance_ui`) and its CPU seconds per simulated nanosecond.

The in-lock run and its probe are about 430 ns, near 40 minutes at tt and an hour at ff, so a CI run takes
about an hour and a half with the three corners side by side. A full 1.12 us transistor run from a 0.4 UI error
is not part of CI and has not been run.

## First in-lock runs at tt

Two development runs at tt, outside CI, with the blocks as committed (schematic):

- Without the probe's frequency correction the DCO in the loop deck ran 1815 ppm fast of the DCO bench's fit at
  the same code. The loop pulled the code from 92 to 122 LSB with the right sign and every count right, but in
  the tracking gear the phase error grew to 0.95 UI over the 16 cycles. The spur over those cycles read
  -37.8 dBc. This run is why the probe corrects the code.
- At the first loop cycle fs lay 0.71 UI after the last ckv rising edge while the TDC read a fraction of 0.51,
  so the TDC input delay and the flops' late decision put the lock point about 0.2 UI later than the fraction.
  At the 0.5 UI lock point fs then stands about 0.3 UI before the next ckv edge.
