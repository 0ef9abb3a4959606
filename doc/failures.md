# Design failures

Each failure met while building pegspread, with its cause and the fix we took. Figures are from schematic runs
at tt unless a corner is named.

## Loop and simulation

- **d_cosim drops input ports wider than 32 bits.** The first closed loop ran with the logic frozen, because no
  fs edge reached the Verilog. ngspice's d_cosim passes at most 32 bits through one port, with Icarus and with
  Verilator alike, and the wrapper took all 55 inputs as one vector. A clock on bit 32 of a 33-bit port gave no
  edge in either. The wrapper now takes its inputs as two ports of 23 and 32 bits.
- **Icarus through d_cosim is slow.** 20 ns of the whole deck took 702 s of wall time for 264 s of CPU, because
  the bridge hands control to the Verilog thread at every analog step. The logic now runs in Verilator
  (`ngspice vlnggen`), 116 s for the same slice.
- **Verilator through d_cosim crashes on file output.** `$fopen` and `$fdisplay` in the wrapper ended the run
  with a double free, and `$time` stays at zero there. The wrapper prints one LOOP line per cycle on standard
  output with the index of its fs edge, and the bench takes the times from the fs waveform.
- **Code outputs at zero through reset.** The DCO ran band 0, code 0 through reset and jumped to the preset at
  the first loop cycle, a 370 MHz step that the fine bank can't follow. The outputs now show the preset band
  and code until the code registers have been clocked once out of reset. A first version switched to the
  registers one edge too early and put code 0 on the DCO for one cycle.
- **Preset code 1 % off in the loop deck.** At tt the DCO bench fit put 1 GHz at band 12, code 92, but the same
  code ran at 1.0094 GHz in the whole deck (probe of the in-lock run, 10 to 43 ns). The first in-lock run
  therefore spent its 16 cycles pulling the code from 92 to 122 in the tracking gear and ended 0.95 UI off.
  Two effects were found and fixed. The fit interpolated linearly between codes 0 and 256, while the fine bank
  bows: code 92 measured 996.1 MHz, 0.38 % under the line. The fit now measures the interpolated code and moves
  it by the mean LSB until it lies within 0.05 % (code 79, 1000.26 MHz at tt). And `.option bypass=1` moved
  the DCO deck's frequency by 0.33 %, so device bypass is off. Neither explains the rest: with both fixes the
  probe still found code 79 running 1.23 % fast at tt (1.07 % at ff) in the whole deck. Loading ckv with 1 fF
  in place of 25 fF, and driving the code lines through kit buf_2 cells, each moved the DCO deck by under
  0.01 %, so the cause is not isolated yet. The in-lock run corrects its code by the frequency its own probe
  measures, and the finding stays open (pending row preset_offset).
- **XSPICE flip-flops act one clock edge late.** In ngspice 45 a `d_dff` took its data at the second clock edge
  after the data changed, and a pair of `d_dlatch` did the same, so a behavioural counter and TDC built of them
  miscounted by up to 8 per cycle once the loop moved the code. The settling run uses the real-number models
  of model/ in Icarus in their place.
- **A behavioural oscillator needs its phase kept small.** Integrated as an absolute phase, the node reaches
  1200 cycles in a microsecond and the relative tolerance then leaves whole cycles of error. The phase was
  integrated as its deviation from a fixed carrier. This deck was retired with the item above.

## Bias

- **CTAT resistor across the beta multiplier's diode.** Most DC sweeps had no self-held operating point,
  because the resistor steals current from the diode and the loop gain stays below one. The CTAT current now
  comes from a separate VGS/R branch added on the PMOS side.
- **10 pF filter capacitor.** nbias trailed the diode and crept 1.9 % after the release (settle 0.96 us from a
  5 us ramp), since only the reference current charges about 17 pF of filter and DAC gates. The capacitor is
  3 pF and the resistor 740 k, which keeps the corner under 100 kHz.
- **Bypass switch at mid-rail.** settle_us was 9.86 at ss and -40 C, because a regular nfet with its source at
  0.9 V is nearly off from body effect there. The switch is an lvt device of W = 8.
- **Power-down leak.** 1.6 to 5 uA flowed with `en` low through a floating node of the VGS/R follower.
  Pull-downs were added on both branch nodes (0.09 nA).
- **pbias current 5 to 7 % low.** The W = 2, L = 2 copy device sat near triode. A separate W = 32, L = 4 mirror
  brought the error to -1.4 % at tt and -3.2 % at worst.
- **Bench DAC load read 12.6 % high.** W = 8 units against the W = 2 diode carry a narrow-width threshold shift.
  The bench load uses W = 2 units.
- **Flat reference current.** With a flat reference the DCO drifted -0.106 %/K at a fixed code. The two
  currents were rebalanced for about +0.14 %/K of reference, which leaves -0.023 %/K on the DCO.
- **Supply sensitivity.** With L = 2 PMOS mirrors the current moved 2.2 % from 1.71 to 1.89 V; L = 4 gives 1.4 %.
- **Bench stopped on a bias that did not start.** It printed an error where the row needs a figure, so a bias
  with a broken start-up could not fail the row. The bench now reads settle_us as the whole run in that case.

## DCO

- **PMOS mirror diode out of headroom.** The diode sat at 0.06 to 0.34 V and the DAC legs went into triode,
  since a regular pfet at L = 0.5 needs 1.35 to 1.46 V of source-gate voltage at 100 to 260 uA. The diode, its
  copy and the starving devices are lvt and wider.
- **Band range too narrow.** The bands spanned only 1.24 to 1.5 : 1 for a 2.3 : 1 current ratio, because the
  high-threshold inverters and not the starving devices set the speed. lvt inverter devices reach 1.93 : 1.
- **Fine range too wide.** It was 10 to 11 % and a load on x1 or x2 did not lower it, because the range follows
  the capacitance of x0 alone. A 10 um^2 MOS load on x0 brings it to about 8 %.
- **Band 0 and 1 did not overlap.** With a base leg of 15 units and a 22 um^2 load the overlap was -0.1 %; with
  20 units f_low at ff rose to 799 MHz, above 796. A base leg of 16 units and the 10 um^2 load meet both.
- **Bench crossing read before its window.** The bench stopped at ff band 21 because a crossing found with a
  `td` of 39 ns is interpolated about 2 ps before it. The check now allows 0.1 ns.
- **Bench too slow.** The first DCO bench took 26 minutes a corner. One run per band with an in-run code step
  and a 20 ps step brought it to minutes.
- **Fine bench drift.** Raising en in the run made the frequency drift 1.6 LSB in 72 ns. The bench starts from
  the operating point with the ring parked by `.ic`, measures codes in the order c-8, c-1, c, c-1, c+7 so that a
  linear drift cancels, and checks a repeat. A tighter reltol kept the operating point from converging.
- **Hand-over mismatch over its limit.** With mismatch the step where the sub-units hand over to a unit is
  0.11 to 0.47 LSB against 0.1 LSB. The errors often share their sign across hand-overs, since each swaps the
  same sub-unit bank for a unit. A larger finger can't close a gap of 2 to 7 times within the power budget. The
  next steps are a MIM finger behind a switch or the per-unit correction in the logic. The row stays pending.

## TDC

- **Step too long.** The first cut gave 62 ps at tt and 47 ps at ff, and 55 % wider inverters gained only 7 %,
  because two minimum inverters alone take about 40 ps at ff. The stage stays at minimum devices and the flop's
  input devices were made minimum, which gives 46 ps at ff. The plan's 28 ps at ff is not reachable with this
  stage, and the span row still passes with margin.
- **Window too short.** The first window line left -636 ps of margin at tt, since its stages were only 1.48
  chain steps each. 2.5 um gate loads make each stage two chain steps, and 27 stages track the chain.
- **Known answer missed at ff, 125 C, 1.71 V.** q was read during the precharge after fs fell, where it dips,
  and the summed voltages missed an integer. Each q is now compared with vdd/2 and read while fs is low.
- **Sparse solver slow.** The bench spent 27 ms per Newton iteration. `.option klu` made it 2.4 times faster.

## Counter and buffers

- **Sampling instant off.** At 1 GHz, fs 43 ps before a ckv edge gave a count one too high. A two-inverter fs
  buffer moved the sampling instant 45 to 80 ps ahead of the edge. fs now goes straight into the first flop's
  pass gate, which puts the balance point within 5 ps of the edge at tt, ss and ff (15 ps at ss, -40 C).
- **Bench start phase on an edge.** The 1.3 GHz run printed 22 errors for a counter that counted right, because
  the first fs, the reference count, fell on a ckv edge. The first fs now lies 8.5 periods in, and a first
  capture near an edge is a measurement failure.
- **Stale duty cycle.** The outbuf bench printed -6e-7 % at 796 MHz from a measure window past the end of the
  run. The window covers periods 5 to 15, and a failed measure prints no figure.
- **Stronger resampling flop.** A larger first flop still settled 435 ps after the edge, since settling scales
  with the latch's own capacitance. The plain flop was kept and its limit is listed (pending list).

## Logic and model

- **Loop started in reset.** The first model run logged loop cycles before reset ended, because the start signal
  ignored the internal reset. It now waits for it.
- **Preset integrator never used.** It was loaded only while the loop was idle, which never happened after
  reset. The preset now stands in for the integrator until the loop runs.
- **1 UI phase jumps under spread.** The TDC offset plus the model's offset step put counter and TDC
  disagreements outside the 0.1 UI continuity zone (25.5 ps of spread error). The offset was centred, which
  sets a rule for the TDC and counter: d0 plus one stage must stay under 0.1 UI.
- **Continuity zone one code short.** Thresholds of 102 and 922 left out eps of 0.0996 and 0.9004. They are 103
  and 921.
- **DCO model hang.** The model stopped advancing on unknown controls at start. It now stops with an error, and a
  reduction XOR replaces `$isunknown` on a concatenation, which misfired in Icarus.
- **Spread error over its limit.** The model loop leaves 6.67 ps with the direct point on at the tt targets,
  against 4 ps. Where the reference drifts slowly across the TDC grid the loop lags by part of a stage, and the
  lag repeats with the profile. It stays a listed miss of the logic bench and a pending row.
