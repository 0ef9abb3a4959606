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
- **Model agreement on the logic's errors read zero.** The first step run at tt compared the logic's phase error
  on transistors and on the model, and all 8 cycles agreed exactly, because both sides are whole TDC steps and
  the model starts from the transistor run's first reading. model_error_pct now compares the true phase error,
  from the fs and ckv edges of the transistor run and from the model's own phase (13.9 % at tt, loop bench).
  The quantised comparison is still printed as model_logic_error_pct.
- **Start phase placed 0.08 to 0.11 UI late.** The step run aimed at a TDC fraction of 0.1 and the logic read
  0.211, because the placement left out the half stage that the logic adds to the edge position. That term is
  now included. The rest comes from the input delay, which the TDC fit takes from an ideal ckv edge; the whole
  deck's input delay is printed (57.5 ps against 56.3 ps at tt), and the placement is not corrected by it.
- **Start frequency near its 200 ppm limit.** With the code lines in place from the operating point and the
  steering DAC, the in-lock and step runs at tt started at -148.7 and -174.4 ppm. The fit put code 85 at
  -27.8 ppm, so the whole deck runs about 140 ppm slower than the fit deck at the same code, and one fine LSB
  is 300 ppm. The bench fails a run that starts beyond 200 ppm.
- **The deck is not faster without the logic.** 30 ns of the step deck at tt took 160 CPU s as run, 148 s with
  the bridges and Verilator but no output cells, 153 s with the code lines held by sources and no logic, and
  172 s with a 20 ps maximum step, on a shared machine. The logic's path costs about 5 %, so the deck stays at
  5.2 to 5.5 CPU s/ns at tt against the 3.5 of the plan, and the loop bench takes 63 CPU minutes at tt.
- **Quantisation moved into the integrator at the gear change.** The settling run at tt read 2.22 TDC steps in
  the lock window against 2. The loop had settled to within one step by 0.4 us, but on the last acquisition
  cycle the logic read one step of quantisation (+0.048 UI), and the gear change moved (1/2 - 5/32) of it into
  the integrator, 2.7 LSB that the tracking gear needs microseconds to remove. An error within 1/8 UI is no
  longer moved. The same fit then read 1.21 steps, and 0.79 to 1.21 for start codes 84 to 86 and start errors
  of -0.4 to +0.4 UI (model_loop lock case, model fitted at tt).

- **Model agreement missed at ff.** The clean-clone CI run of commit 1078c81 read 20.5 % at ff against 20 (13.4 %
  at tt, 4.0 % at ss). The transistors answered the step faster than the model, because the model's fine bank
  took the mean slope over the band (298 kHz), while the ff fit sat at code 18, where the bow makes the slope
  356 kHz. The model is now laid through the local slope of the fit points within 16 codes of the preset, and
  the logic's gain keeps the mean slope, as on transistors. On the same run's fits and waveforms the model then
  read 13.5, 12.8 and 13.7 % at tt, ss and ff. The comparison moves by several percent when a parameter moves
  the logic's reading across one TDC step (ss read 4.0 % and 12.8 % for slopes 1.5 % apart).

- **An extra reference pulse to start the loop one reference period sooner.** Each transistor run spends 44 ns before the logic's first
  loop cycle, while the reset synchroniser takes two fs edges. One extra reference pulse inside the first
  period (tt step deck, scratch copy) started the loop 20 ns sooner, but the second cycle read 10.35 UI of
  error, because the first cycle takes its reference phase from the samples of the edge before it, the extra
  one. Fixed by putting the extra pulse ahead of the 50 MHz train (a 3 ns wake pulse from 0.3 ns, the train from
  7 to 8 ns): the edge before the first loop cycle is then the train's own. The loop starts at about 31 ns in
  place of 45, with the same first readings at tt (Loop run plan, CPU).

- **Model agreement over its limit at ss with the dither.** The transistor step run read its true phase at each
  fs edge, which the dither now moves by up to 15/16 of a stage, while the model reads its phase at the
  undithered instant. The row read 14.72, 20.79 and 19.45 % at tt, ss and ff (clean-clone CI of commit
  4fa2df7) against 13.46 to 13.57 % before. The loop bench now reads the transistor run's phase on an exact
  grid of the reference period (measure.reference_grid), and the same run's waveforms then give 6.69, 18.49
  and 8.92 % (18.44 % at ss in a rerun of the loop bench, with the model's own unrounded errors). At ss the transistor run's phase crosses a TDC stage between its first two cycles and the model's
  does not, which sets what is left there. Giving the model the fitted dither delays of each code changed
  nothing in the first eight cycles (scratch runs of the model step run).

- **A coarser maximum step for the transistor runs (design review 32 and 38).** Three attempts to cut the runs'
  CPU by their step, each with the fit at the same step ('Loop run plan', Slices and the maximum step). At 20 ps
  with the fit on edges 20 to 40 the 100 ns slice ran at 2.7 to 3.1 CPU s/ns, but the deck started 82 and 148
  ppm from its fit at ss and ff (2 to 36 ppm at 10 ps). With the fit on edges 10 to 30, the deck's own start
  window, and the TDC fit at 20 ps, it started 9 to 194 ppm from the fit. At 15 ps the gap reached 282 ppm at ff
  for a quarter less CPU. The whole loop bench at 20 ps then failed its 200 ppm start at tt (-382 ppm in lock),
  moved the ff spur from -77.4 to -60.3 dBc and doubled the model agreement at tt. The fit deck holds the DCO
  alone, while the whole deck's other edges decide where its short steps fall, so the two share only part of the
  ring's error at a coarse step. The runs stay at 10 ps, and the CPU budget stays on the pending list.
- **Model agreement at ss over its limit again after the output enable.** With the enable in the output buffer
  and the fit on edges 10 to 30, the ss step run read 20.24 % at 10 ps. Its TDC read one stage below the model
  at cycles 1 and 2 while the true phases agreed within 0.003 UI, so the loop corrected less. The model with the
  fitted offset and dither delays read 20.21 % on the same waveforms. The fit window went back to edges 20 to 40,
  and a loop bench at ss on commit 6ca573a gave the same transistor readings and 18.47 % (the model step recomputed
  from that run's step waveforms, the in-lock run stopped early). The margin at ss stays one TDC stage.
- **Model agreement at ss: the model started in the middle of the transistor run's first TDC step (design
  review 44).** The loop bench now prints, for every cycle of the step run, the delay that the dither code gave
  the sampling in the whole deck, and the newest rising edge that the transistor TDC read and that the model TDC
  reads at the same undithered instant with the same code. On the ss step run of commit d527a17's circuits the
  two TDCs read the same stage on every dithered cycle, and the deck's dither gave 0.069 to 0.071 stage a code
  against 0.0625 in the logic and 0.0675 in the dither deck. So neither the chain, the dither's delay, its
  settling nor its subtraction made the difference. The transistor's first phase sat 0.49 stage from the middle
  of the step that the logic read (its continuous age, from the chain input's edges and the sampling offset over
  both runs, against its reading), while the model is placed in the middle. Both true errors are aligned to the
  same first reading, but the transistor's readings crossed into the neighbouring step sooner than the model's:
  its logic read one step less error at cycles 1 and 2 and one step more at cycle 4, and the responses parted.
  The model now starts where the transistor run's first phase lay within its step (start_offset_stages, held
  inside the step) and takes the dither stage's fitted delay a code. On the same waveforms model_error_pct read
  10.57 % at ss against 18.47 % (tt 11.76 and ff 8.21 % unchanged, loop bench of commit 9367324).
  With the lvt finger (commit 7730772) the fits moved to codes 94, 119 and 24, and the bench read 14.08, 17.09
  and 17.52 %. At ss the first phase again lay at the edge of its step, and the transistor read the next step
  at cycle 1 where the model did not. Timed at the samplers' clock, the start cycle's sample came 4.3 ps (0.05
  stage) earlier than the later undithered samples in the step runs at tt and ss, a start-up of the deck. The model
  now takes that early sample too (first_sample_delay), and the bench read 14.08, 8.23 and 9.76 % (commit
  4583c57), with the model's readings the transistors' own on cycles 0 to 4 at ss.
- **The sampling trace first timed the fs node.** Its code-0 edges moved by up to 13 ps from edge to edge in
  the ss step run, which read as a sampling jitter that the model lacks. A scratch deck of the TDC with the
  reference buffer, ckv ideal at ten phases against the reference, tt, gave the fs node within 0.4 ps with the
  bench's static loads and over 15 ps (6223.8 to 6238.9 ps) with the counter on fs, while the samplers' clock
  (clk_a) stayed within 0.7 ps. The counter's clocked input loads fs differently with the DCO's phase, and the
  samplers' branches do not see it. The loop deck now saves clk_a, and the trace times the sampling there.
- **The in-lock wander compared with another run (design review 48).** The ss in-lock run drifted 282.7 ppm
  over its 16 cycles against 22.4 ppm in the model's settling run, read to mean that the transistor loop
  wanders ten times more. The in-lock run starts at the fitted integer code (-115.5 ppm at ss) with the
  integrator at zero, and the tracking gear pulls that in during the run, while the settling run is read 0.8 us
  after its step. Run from the in-lock run's own codes, first phase and dither seed, the model drifted 245.9 ppm
  with 0.37 step rms against 0.42 on transistors (commit 9367324), and 275.1 against 306.3 ppm with the lvt
  finger and the start cycle's early sample (commit 4583c57). The loop bench prints both at every corner.

- **0 V supply ties stopped the power deck.** The first power deck tied each block's supply net to vdd
  through a 0 V source. Its operating point matched the in-lock deck's to five digits, but the transient
  stopped at its first time step with "Timestep too small" on the counter's node ckq (tt, KLU). Without KLU
  the same deck ran, and so did one with a 1.8 V source of its own on every part's net. The deck now gives each
  part its own source and keeps vsupply on the bare vdd net, whose current must stay within 1 % of the total,
  so that no device is left out of the parts.
- **Start check failed at ff on the drawn core.** The first loop bench on the extracted core (commit fd5c672)
  stopped at ff with its in-lock run 243.9 ppm from 1 GHz, where the fit put the code at 138.5 ppm. The start
  was read from 10 ns, and the drawn ring runs fast for about 20 ns after its .ic (+350 ppm over 10 to 20 ns,
  +119 ppm over 20 to 40, against +137 to +141 ppm in every window of a 300 ns copy of the fit deck). Fix: the
  start is read from 20 ns, where the fit reads its edges ('Loop run plan', Start in place); the fit and the
  deck agree within 43 ppm at every corner since (loop bench of commit 9437d55).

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
- **Releasing fast kicks nbias.** With the steering DAC, a run at tt with fast falling as en rose moved nbias by
  -1.4 mV and ran the DCO -0.49 % from 0.1 us (scratch copy of the band-step deck). We put it down to the channel
  charge of xswn when it opens, which the filter then holds. Mended with dummy switches, below.
- **Releasing the bias filter switch kicked nbias.** With band 12, code 79 held and en high, dropping fast at
  5 ns moved nbias by -1.58 mV (tt), -1.42 mV (ss) and -1.90 mV (ff) at 50 ns, and the DCO ran 0.54 % slow
  at 0.1 us against the run with fast low throughout (tt, 996.72 against 1002.09 MHz). The filter holds
  such a step for microseconds, into the band search. Cause: the channel and overlap charge of the filter
  switch xswn (W = 8). With xswn at W = 4 the kick halved (-0.76 mV), and with an ideal switch in its place
  it was -0.002 mV. Scratch ngspice decks (schematic, bias and DCO, corner headers of the band_step
  bench). pbias moved -0.64 mV in the same runs (tt).
- **A half-size dummy left 5 to 16 % of the kick.** A W = 4 dummy on nbias, driven by the complement of fast,
  cut the kick to -0.13 mV (tt), -0.07 mV (ss) and -0.30 mV (ff), always in the same direction, because the
  large filter capacitor takes more than half of xswn's channel charge. A W = 4.5 dummy (9/16 of xswn) left
  +0.05, +0.09 and -0.10 mV, and was kept.
- **A smaller filter switch does not settle at ss, -40 C.** xswn at W = 2 with a scaled dummy gave a bias
  settling time of 3.91 us at ss, -40 C in the bias bench (0.84 us at W = 8), because nbias has not caught up
  with the reference diode through the switch when fast falls. xswn stays at W = 8.
- **The dummy's cancellation followed the edge on the fast pin.** With xswn driven straight from the pin, the
  W = 4.5 dummy left +0.09/-0.08/-0.17 mV (tt) and +0.04/-0.28/-0.34 mV (ff) on nbias for a 10 ps, 1 ns and
  5 ns fall at the pin, and the DCO error at 0.1 us reached -0.118 % (1 ns) and -0.148 % (5 ns) at ff, against
  +0.018 % (tt), +0.065 % (ss) and -0.040 % (ff) in the band_step bench's 100 ps edge (`signoff sim ...
  band_step`, schematic). A slower gate edge sends more of xswn's channel charge to the large filter
  capacitor. Two local inverters between the pin and the switch still let the switch edge slow from 36 to
  119 ps for a 5 ns pin edge (tt), and the kick moved from -0.08 to -0.20 mV. Four inverters, the last one
  W = 2/2, keep the switch edge sharp for any pin edge, and were kept.
- **A capacitor on nd to balance the split failed the bias start-up.** A 3 pF MOS capacitor on nd, equal to
  xcn, made the split even and the kick independent of the edge (-0.065 mV at every edge at tt with a W = 4
  dummy, +0.007 to +0.017 mV with W = 4.2 at tt, ss, ff), but the bias bench then settled in 5.55 us at ss
  (limit 2 us), because the reference current must charge both capacitors before fast falls. 1.5 pF settled
  in 0.99 us at ss but raised the release step there to +0.40 %. Not used.
  With that chain and dummies of W = 4.25 and 1.06, nbias moved +0.016/+0.011 mV (tt), +0.044/+0.043 mV (ss)
  and -0.116/-0.122 mV (ff) for a 100 ps and a 5 ns pin edge, and the band_step bench's fast release read
  +0.0073 % (tt), +0.052 % (ss) and -0.048 % (ff).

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
- **Band steps kicked nbias (design review 14).** band_step at tt on the switched DAC: band 0, code 0 to band 12,
  code 79 ran +1.120 % against the held codes from 0.1 us after the step (nbias +3.44 mV), and band 15 to 16
  ran +0.087 %. A leg whose switch was off sat in triode with its drain at 0 V, so turning it on moved its gate
  charge onto nbias, which the bias filter holds for microseconds. Every leg now conducts at all times and is
  steered into the ring's mirror or into a dump node, a replica of that mirror's input path. Same bench:
  +0.0048, +0.0038 and +0.0057 % at tt, ss and ff.
- **The enable kicked nbias the same way.** On the first steering DAC en still cut every leg, and raising en ran
  +4.42 % fast at 0.1 us (nbias +13 mV, tt). While en is low the DAC current is now parked in the dump, so no
  leg leaves saturation: +0.048 % at tt. The sequencer also raises the DCO enable halfway through the bias
  wait, while fast still bypasses the filter.
- **Band tables read about 3 % high.** The dco bench started each band from en rising, which is the enable kick
  above. It now starts from the operating point with en high and the ring parked by .ic (972.3 MHz at band 11,
  code 96 at tt, against 998.0 MHz before).
- **DCO bench window too short at ff_rc_high.** At ff, 1.89 V, -40 C with high resistors and capacitors band 0
  ran at 534 MHz (code 0) and 493 MHz (code 256), and the ninth edge of code 256 came after its 43 ns window,
  so the bench stopped with no figure (`make crossings`). A scratch copy with the code switches at 30 and 55 ns
  met the range rows there (f_low 492 MHz, f_high 1377 MHz, overlap 2.18 %). Each code now runs alone, sized
  from the same code of the band below, and the bench met the range rows at ff_rc_high (f_low 491.8 MHz,
  f_high 1377.2 MHz, overlap 2.15 %, `make crossings CROSSINGS_BENCHES="dco"`) in half its former CPU.
- **Codes switched within a run read low.** The band table switched codes 0, 256 and 128 within one run of each
  band and timed each from 2 ns after its switch. At ff, band 0, code 256 read 697.31 MHz (2 ps step) against
  698.19 MHz in its own run from the operating point, 0.13 % low. A scratch run of band 6 at ff with all 16
  units switched on at 23 ns read 0.058 % low from 25 ns, 0.006 % from 50 ns and 0.001 % from 100 ns against the
  held code, with nbias unmoved to 2 uV, so the ring itself settles for some nanoseconds after a large step in
  its load. Each code now runs from the operating point, timed from 8 ns as code 0 always was. At ff this
  lowered overlap_min_pct from 2.50 to 2.35 % and raised f_low_mhz from 697.3 to 698.2 MHz. The fine bench
  also times each code from 2 ns after a switch of 1 to 8 codes; how far that moves its steps was not measured.
- **Fine bench window too short at ss_cold and ff_rc_high.** The fine bench times 30 periods of band 12 in 34 ns,
  which needs about 900 MHz. Band 12 ran at 869 and 903 MHz there, and no figure was printed. Not mended yet.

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
- **Dither step from code 7 to 8 too large.** With the dither drivers' nfets scaled with their units and a
  minimum pfet on every bit, the step from code 7 to 8 was 6.3 ps against 3.9 to 4.8 ps for the others at tt
  (scratch deck of the dithered stage at all 16 codes). The pfet holds a bit's units off, and the eight off units
  of bit 3 behind one minimum pfet loaded mid less than eight single ones. With ideal controls the steps were
  even. The pfets are now scaled with the units too, and the steps came within 3.93 to 3.97 ps.
- **First dither steps short.** With code 0 on the first pulse of the bench's dither train, the first two code
  steps read 0.046 and 0.040 stage against 0.064 to 0.069 for the others (tt). The first pulse after a long low
  time reached fs 2.7 ps later than the pulses that followed 2 ns after another, and the third pulse was the first
  to repeat. Three pulses at code 0 now lead the train of the dither deck (scripts/corner.py).
- **Dither train too costly in the bench.** The train of 19 pulses took the tdc bench from 390 to 443 CPU s a
  corner to 669 to 673 s. The bench now takes the mean step from cycles 2 and 3 at codes 0 and 15, and the
  model bench's fit runs the train on the dither stage alone, in 5 to 8 s a corner.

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
- **Resampler with half a cycle (design review 16 and 25).** The second resampling flop sampled on the opposite
  ckv edge, so the first had half a cycle to resolve, 589 ps after the edge at ss and -40 C. Both resampling
  flops now take the rising edge and a third on the falling edge makes ckr. With fs on the ckv edge at ss and
  -40 C the first flop settled 628 ps after it, with 372 ps of the 1 GHz cycle left, and the count was right
  (counter bench). The count now includes the second ckv edge after fs, one more than model/counter_model.sv
  counts; the loop takes counts as differences, so the constant does not reach the phase error.
- **Output enable through one latch (design review 35).** The usual gating latch, transparent while ckv is low,
  took clk_en straight from the reference domain. An enable edge 53 to 74 ps before a ckv rising edge reached the
  latch as it closed, and pulses of 130 ps came out. A latch transparent while ckv is high was put in front of
  it, which makes a flop on the falling ckv edge.
- **Output enable through one flop.** That flop had only the half period while ckv is low to resolve. At ss,
  enable edges bisected to within a few fs of its decision point let pulses as short as 175 ps through. A second
  flop on the falling edge now gives the first a whole ckv period, and the outbuf bench bisects both enable edges
  to that point at every corner.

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
- **BAND override missed the running loop.** A BAND write with the override bit reached band_search only, so a
  locked loop kept its band until the next search, and the override case never saw the rail (band 5 stayed on the
  DCO 12 cycles after band 4 was written, provisional tt table, system_tb). pll_top now feeds the written band to
  pll_core's band register while the loop runs, and the search still loads it without counting.
- **Phase error wrapped at 16 UI.** With the code at a rail the phase error ran as a sawtooth through its ±16 UI
  wrap, so the integrator averaged it out and peaked near 2 UI per cycle against its 32 limit. The phase detector
  now counts one 32 UI slip either way and holds the error at ±16 UI, so a frequency error the loop cannot follow
  keeps its sign. With the fix the integrator reached 32.00 UI per cycle 642 cycles after the override
  (band_override_tt, recorded tt table, FCW 16.3, Icarus, model), where the wrapping error had peaked at 12.45.
- **Continuity rule picked a count one off at the wrap.** The new saturation test in phase_detector_tb showed the
  error stepping 0.6 UI against a 0.4 UI per cycle ramp at +16 UI, because the distances of the count - 1, count
  and count + 1 candidates were not taken modulo 32. They now are. In lock nothing changes, and the model's spread
  error stayed at 6.67 ps.
- **Integrator check passed a wrapping integrator.** The override case judged the integrator by its peak magnitude,
  which a wrapping integrator also reaches just before it wraps. It now also fails on any move above 8 UI per cycle
  between two running cycles. The wrapping integrator (saturate() returning its input, or integrator_next not
  saturated) then failed band_override_tt_integrator_limit with 1 jump and a 31.98 peak, while the case line itself
  passed.
- **Rail return timed from the wrong cycle.** The override case first timed the return to the search from the start
  of its own watch, 12 cycles after the write, when the code was already near the rail, and read 57 to 59 cycles
  against the rule's 64. The testbench monitor now counts the consecutive cycles of the logic's fine code within 8
  LSB of a rail, and the return came after 65.
- **Peaking of 7.2 to 7.6 dB from one offset step.** The first model bench read the closed loop from a single
  0.2 UI TDC offset step, and the sigma-delta's residual wander dominated the transfer above the bandwidth (tt,
  2.08 MHz and 7.21 dB, where the discrete loop gives 1.01 dB). The bench averages eight steps of alternating
  sign, cuts the impulse response at 256 cycles and looks for the peak below the 3 dB point only.
- **Row figures printed twice.** The bench printed bandwidth_mhz for the calibrated case and again as the worst
  case. Every case now has its own name, and each row figure is printed once.
- **Counter model stuck at zero.** With the fitted counter skew of -30.5 ps (tt) the counter model delayed fs by
  a negative time and its count stayed at 0. A negative skew now delays ckv at the counter.
- **Counter probe ended before ckr.** With the third resampling flop, ckr rises 12.83 ns into the counter deck of
  the model bench for a late probe, after the run's end at 12.5 ns. The deck runs to 14 ns and fails if ckr
  has not risen 0.5 ns before the end.
- **DCO points at a 20 ps step.** The model bench fitted the DCO at a 20 ps step, 0.18 % slow against a converged
  step. It uses 10 ps.
- **Counter and TDC disagree outside the continuity zone at ss.** In the model fitted at ss, d0 plus one stage is
  180 ps, and under spread eps sweeps every value, so the logic error slipped by 1 UI every 45 to 59 cycles and
  the spread error read 25 to 28 ps. The phase detector's zone is now 0.25 UI from a wrap. A copy of the logic
  with a 0.2 UI zone read 18.1 ps at ss with the gain exact.
- **Gain calibration 4 % off at ff.** The gain read from the GAIN register 10 us after lock is 4.06 % off the
  fitted gain mid-profile at ff (-1.65 % at tt, -1.86 % at ss), against the 1 % that the spread budget takes,
  and the spread error is 13.3 ps with it against 8.2 ps with the gain exact.
- **Gain calibration trained on the wrong codes.** The training step of the LMS went from the loop's code
  toward mid-scale (1/4 UI per cycle, about 41 LSB), and with the bow of the fine bank sign-sign LMS settles on
  the mean slope between the two codes it works at. At ff the code sat above mid-scale (133.1 on band 7), so
  the step went down to code 93 while the spread runs from 133 up to 149, and kdco_error_pct read +4.06 % (the
  calibrated gain 3.9 % below the gain mid-profile, `signoff sim signoff/pegspread.toml model --corner ff`, schematic fit). At tt (85.7)
  and ss (106.7) the step went up past the spread and it read -1.73 and -1.89 % (CI). The secant over the
  training codes predicts -1.69, -1.55 and +4.83 %. The seed (codes 64 and 192) is quantised to one count in
  about 50 UI and is only a start, the background LMS never ran in the cold start (the spread is off at
  reset and the testbench writes no register), and the bench's reference was right: a scratch copy of the
  cold start with the spread switched on after lock walked the ff gain from 158.73 up toward the exact
  165.18 by one 1/1024 step every 10.24 us (164.69 after 400 us).
- **Fix.** The training levels are now -0.075 and +0.175 UI per cycle, 1/4 UI apart about 0.05 UI per cycle,
  the middle of the 0.5 % spread at FCW 20, whatever the code. Cold start in Icarus on parameter files fitted to the
  schematic (ff from the run above, tt and ss from earlier model bench runs), five fs delays (3.7 to 4.3 ns): -0.02 to -0.53 % at every corner, against -1.58 to -1.90 % (tt, ss) and
  +3.92 to +4.49 % (ff) before. The model bench then read kdco_error_pct -0.386 (tt), -0.309 (ss) and
  -0.110 % (ff) (`signoff sim signoff/pegspread.toml model --corner C`, schematic fit).
- **Attempt: step from the loop's code over the spread's depth.** Levels 0 and +0.1 UI per cycle (the full
  depth) put the secant's middle on the spread's middle too, but with 2.5 times less step the sign-sign LMS read
  +0.25 to -1.41 % over the same five runs (ss worst), so the wider centred step was kept.
- **Gain residual larger than budgeted.** At tt 1 % of gain error moves the spread error by about 2 ps, against
  the 1.0 ps the budget carries.

- **1/K overflowed at ss.** The first every-edge normaliser kept 1/K in 26 bits of a 2^44 numerator, which holds
  K down to 241 stages, and K is the reference period in stages, 236 at ss. The mean of every edge then came out
  1.9 stages late, the lock point moved 0.164 UI toward the counter's disagreement zone, and the logic slipped by
  1 UI 11 times (spread error 20.1 ps, model fitted at ss, scratch run of the loop testbench). The quotient now has
  25 bits of a 2^40 numerator, enough for K down to 64 stages, and tdc_tb runs every edge at 11.8 stages a period
  as well as 24.5, where the old width fails by -1.94 stages.
- **Icarus spent most of a loop cycle in the decoder.** A 47-iteration function per search and a bit-by-bit
  majority filter made the decoder 73 % of pll_core's simulation time, 1.25 ms a cycle in a 4000-cycle scratch
  run. The filter is now one vector expression, and the searches isolate the lowest set bit and read its position
  through six masks. The same scratch run took 0.37 ms a cycle with every edge in and its counts by $countones.
- **Synthesis did not finish with $countones.** Yosys maps $countones, but ABC then ran for over 15 minutes on
  pll_top without finishing, in `make build` of a clean-clone CI run (stopped) and in a scratch run, against
  101 s with the counts written as fields added in place. The counts are written that way, and they cost the
  decoder about 40 % more simulation time in Icarus than $countones.
- **Divider compared in too few bits.** After the widths were trimmed, the restoring divider shifted the divisor
  within the remainder's 42 bits, and K times 1024 shifted by 24 places needs 43 for K above 256 stages. 1/K
  then came out wrong for K from about 250 to 340 stages, which takes in tt with a chain 2 % slower (317
  stages): the model bench read 266.6 ps and 1897 slipped cycles there, every edge being 0.75 UI off. The
  shifted divisor is now compared in 48 bits, and tdc_tb sweeps the period from 11 to 26 stages a period and
  checks 1/P from K against the block's, where the old divider missed 15 of 61 periods.

### Spread error by source (design review 21)

Model fitted to the schematic at tt (`signoff sim signoff/pegspread.toml model --corner tt`, fine LSB 319.4 kHz
at code 85.7 of band 12, TDC step 61.85 ps). Each source is turned off in the model from the gain exact at the
middle of the profile. The spread error is the peak of the 16-period average, and the noise is the rms of
what does not repeat with the profile. These runs were made before the continuity zone was widened.

| Case | Spread error, ps | Noise, ps rms |
|---|---|---|
| Gain calibrated (kdco error -1.6 %) | 12.60 | 6.96 |
| Gain exact mid-profile | 9.56 | 7.02 |
| Gain exact, TDC offset not stepped | 7.97 | 7.06 |
| Exact fraction in place of the TDC | 1.80 | 1.83 |
| Fine-bank bow off, gain exact | 8.63 | 6.76 |
| Exact fraction and bow off | 1.77 | 1.71 |
| Uniform quantiser of one stage, exact period | 10.69 | 5.73 |
| Worst fine sample's hand-over error at every hand-over, gain calibrated | 16.17 | 6.85 |

TDC quantisation is the largest term (about 7.8 ps of 9.6), the gain residual after calibration adds about
3 ps, the worst-sample hand-over 3.6 ps, and the bow nothing visible above the noise.

- **Attempt 1: subtractive dither of the sampling instant, model testbench only.** Each fs edge the TDC model
  samples a known 0 to 15/16 of a stage early (4 bits of an LFSR), and the testbench adds the same amount back
  to eps in the logic's own period, as the phase detector would. The uniform quantiser went from 10.69 to
  3.95 ps, the real chain from 9.56 to 6.44 ps (tt), and 5.50 to 7.76 ps over three LFSR seeds on an earlier
  fit. The noise rose from 7.02 to 7.54 ps rms, inside the 8.1 ps the jitter budget carries for TDC
  quantisation. The dither removes the lag, but the quantisation noise left after 16 periods still peaks at 4
  to 6 ps over the profile.
- **Attempt 2: half the TDC step (31 ps, uniform stages), model testbench only.** 5.11 ps without dither, and
  3.15, 3.51 and 4.47 ps with it for three seeds. Only the finer step and the dither together come near 4 ps,
  and both need the TDC circuit and the phase detector changed, which is not done yet.
- **Attempt 3: continuity zone widened to 0.25 UI (in the logic).** This removes the 1 UI slips at ss, which
  dominated there (27.7 to about 18 ps in a copy of the logic). It does not touch the quantisation term.
- **Attempt 4: the sampling dither in the design.** The dither of attempt 1 is now the circuit's (15 switched
  units on the first window stage, 0.059 to 0.066 stage a code in the model bench's fit at tt, ss and ff), set
  by an LFSR in the logic and taken out by the phase detector, and the model's TDC carries each code's fitted
  delay. In scratch runs of the loop testbench on parameter files fitted by the model bench, with the gain exact
  mid-profile, the newest edge went from 10.77 to 6.20 ps at tt with the dither, and read 7.08 ps at ss and
  5.20 ps at ff. The uniform quantiser went from 11.63 to 5.46 ps at tt, 14.81 to 7.27 at ss and 7.67 to 3.44
  at ff (model bench, clean-clone CI of commit 4fa2df7).
- **Attempt 5: every edge in the chain.** Modelled first with a stand-in for the detector in the testbench
  (2.91, 2.53 and 2.85 ps at tt, ss and ff against 6.20, 7.08 and 5.20 for the newest edge, same scratch runs),
  then built into the logic ('TDC', Phase detector: every edge). In the CI run above, with the gains
  calibrated, every edge reads 3.01, 1.97 and 1.89 ps and the newest edge 5.44, 7.97 and 4.19 ps.
- **Attempt 6: two gains for the direct point.** One background gain for each half of the spread's depth, with
  a continuous direct code. The calibrated gains came within 0.17 % of the fitted gains of their halves at every
  corner (CI). An ideal TDC leaves 2.11, 2.45 and 1.54 ps, and 1.51, 1.48 and 1.36 ps without the bow.
- **Result.** The row still misses at every corner: 19.73, 17.77 and 18.52 ps at tt, ss and ff, each set by the
  worst fine-bench sample's hand-over error (-0.554 LSB) put at every hand-over. Without that case the worst is
  4.08 ps, at tt with the gains forced 1 % high. The cases 1 % high and low read 3.26 and 3.40 ps at ss and
  3.15 and 2.71 ps at ff.
- **What is left.** The hand-over case is the fine bank's. A 0.554 LSB step, about 170 kHz at 1 GHz, crossed
  once or twice a period, is a frequency step that the 2 MHz loop turns into a phase error of about 15 ps, and
  the partial filling of the next unit is designed to hold every crossed step within 0.05 LSB (1.6 ps by the
  budget). What remains without it is TDC noise: every edge leaves 3.5 ps rms at tt that does not repeat with
  the profile (1.8 ps with an ideal TDC, 7.0 ps with the newest edge), whose 16-period average still peaks near 2 ps, and each 1 % of gain
  error adds about 1 ps on top. At tt the 1 GHz half period is 8.08 stages, close to a whole number, so the
  edges' quantisation errors are nearly alike and the mean gains least there. A finer TDC (a vernier) is the way
  past that noise, and it is later work.
- **Sample-to-code path about ten reference periods long at ss.** The plan gave the path from q to the code
  registers about 16 ns at ss. In the first run of the stock OpenROAD flow (an earlier session's branch, flow21), on the synthesised netlist with the
  ss Liberty at 1.60 V and 100 C, the 5 % derate and no wires, the samples reached the phase detector's register
  81.6 ns after the fref edge, the integrator 118.0 ns and the sigma-delta registers 203.6 ns, against a capture
  at 22.3 ns. A full adder of the kit takes about 1 ns there, and the path chains the popcounts, two multiplies
  for the mean of every edge, the dither multiply, the filter, the gain multiply and the code sum. Sizing and
  buffering can't recover a factor of ten, so the path must be restructured within its one cycle of latency.
  The attempts are in the table 'Timing restructuring' of 'Loop logic'; the first three ran on branches of an
  earlier session that did not land and whose code was lost, so only their figures remain.
- **The flow's synthesis stalled in Yosys's generic ABC pass.** With the stock synthesis arguments, Yosys's
  `synth` ran its own `abc -fast` over the flattened logic before the flow's ABC, and on the RTL of commit
  49f1947 it had not finished after 11 minutes (the whole synthesis had taken 143 s in an earlier run whose
  settings were lost with its branch). Fix: SYNTH_ARGS = -noabc in flow/config.mk, as the machine's notes advise
  for adders on sky130hd; synthesis then took 90 s, 26742 cells.
- **ABC's delay target in the wrong unit.** The flow reads ABC's target from the SDC's period and passes it as
  picoseconds, so the SDC's 20 (ns) would ask ABC for 20 ps, and an SDC that gave the period through a Tcl
  variable gave it no target at all. Fix: ABC_CLOCK_PERIOD_IN_PS = 20000 in flow/config.mk.

- **CI's CPU line failed on the flow bench.** The first clean clone with the flow (commit 1d26a04) passed every
  row and fault but ended with exit 1, because the flow bench, a command bench, printed no '# bench CPU' line and
  the CPU summary refuses a command bench without one. Fix: scripts/flow_report.py prints its own CPU, and CI
  prints the flow's CPU, which `make build` spends, from build/flow/cpu.txt (clean clone of commit 6998219).
- **Detailed route of the logic did not converge.** At 50 % of the core the router left 16103, 11090 and
  10314 violations after its first three iterations, and at 35 % with a placement density of 0.45 still 12572
  after its first, 7225 of them shorts on met1, on the small multi-input cells (a222oi_1 worst), where the
  global route had put long horizontal runs on met1. Lower density did not help. Fix: two sites of padding each
  side of every cell in global and detail placement, and met1 cut to 40 % of its tracks in the global route
  (flow/fastroute.tcl). On an earlier session's branch the route then ended with 0 violations in its ninth
  iteration; in the flow run of commit 97972e2 it ended with 0 after its third pass (Loop logic, Place and
  route).

## DCO fine bank layout

- **Single-finger pitch assumed.** The first drawing of layout/fine_bank.tcl placed the decode's single-finger
  devices on a 0.48 um contact pitch, which the kit's generator uses only for several fingers of L = 0.15.
  One finger is drawn at L + 0.29 = 0.44 um, so the first-stage output lines came too close to the driver's
  contacts (44 Magic errors, li.3, li.c2 and li.1). The pitch now depends on the finger count.
- **N-tap at the cell's ends.** The n-tap strip ran to the unit's edge, where the n-well did not enclose it by
  0.18 um (12 diff/tap.10 errors, then 8 licon.7 errors once the strip was cut back). The strip and its first
  contact now keep clear of both ends.
- **Group-net jogs overlapped.** With the finger groups in the fixed order 8, 4, 2, 1, 1 the metal2 jogs from
  the second decode tier to the groups of 2 and 1 fingers crossed, and the script stopped. The finger groups are
  now placed in the order of their decode outputs, and the tier offsets are searched until no jogs overlap.
- **Lower row missing.** In the first two-row bank Magic refused to place each flipped unit on top of the upper
  row's copy ("Can't place a cell on an exact copy of itself"), so the bank held 8 units and netgen failed on
  its pins. The lower row is now placed at its own position before it is flipped.

## DCO layout

- **Via enclosure on the generator's stripes.** The first run of layout/dco.tcl had 4272 errors in Magic's full
  rules, nearly all met1 and met2 enclosure of via1 (via.5a, met2.5), because the generator's source and drain
  stripes and gate pads are 0.23 um wide against 0.26 um for a via1 with its enclosure. Each via1 now gets met1
  and met2 of 0.32 um on every side, the two straps of a stripe are kept 0.38 um from its ends, and a gate
  contact's via sits above the bar, which left 40 met2 and 112 met1 spacing errors between the gate vias and the
  drain straps until those were moved apart by 0.03 um more. The same runs showed straps and gate bars that
  stopped short of a riser placed over the device's west end, which LVS would have found as opens.
- **Stale timestamps.** Magic reported "writing out-of-date timestamp" for every generated device, because the
  script wrote each device's .mag to read it back while the row already held it. The generator now draws into a
  scratch cell, each device is written once, and the row takes it with getcell.
- **Bank supplies routed into the bank.** The first search for a free riser column moved east past taken
  columns, so the bank's vdd and vss risers landed inside the bank (8 via2 spacing errors, and met3 spacing
  errors once the bank had two rows with x0 between them). The search now steps away from the bank, and x0 is
  taken off the bank's pin edge like the supplies.

- **Wire estimates and the model agreement.** With the floorplan's estimates in a copy of the schematic (first
  cut's bank), the range rows held (f_high 1048.6 MHz at ss), but the loop bench missed model_agreement at ss with
  22.42 % against 20, where the CI of commit 0923a0b read 18.46 %; tt and ff read 3.50 and 14.44 %. The estimates
  slow the ring by 5.4 to 5.7 % at the top band, so at ss 1 GHz moves to band 29 of 31, and the margin that the ss
  step run had (its TDC reads one stage below the model in the first cycles) is gone. The estimates stay out of the
  schematic until the ss agreement is mended and the bands are recentred with more starving current and a smaller
  base leg, which the drawn core needs too.
- **Poly contacts too close to p diffusion.** The second drawing's painted devices put the gate row's contacts
  0.19 um from the diffusion, as the generator does for an nfet, and Magic's full rules found 1282 errors
  (licon.9 with psdm.5a, 0.235 um from p diffusion). A p device's gate row now sits 0.32 um from its diffusion.
- **Load beside the bank's n-well.** xload0 at the east end of the lower bank row lay 0.25 um from that row's
  n-well (diff/tap.9, 0.34 um). It is now 1 um from the last slice.
- **Ring devices folded too narrow.** With xpi and xni in fingers of 4 um and xns in 4.5 um, dco_reach on a
  copy of the schematic with the devices split into their fingers read 1082.6 MHz at ss against 1133.4 unsplit,
  most of it from xpi (1104.7 with xpi alone split). Fingers of 8, 6 and 9 um read 1129.0 to 1130.8 MHz, and
  the drawing uses them.
- **Two gate rows on the x0 strap.** With a poly bar and a li bar for each bank row the extracted x0 carried
  70.1 fF. One poly bar for both rows, with a contact on every other gate of the upper row, brought it to
  60.8 fF.
- **Drawn core short of dco_reach.** The second drawing read 1230.7, 983.9 and 1473.2 MHz at tt, ss and ff
  on its extracted netlist, 0.87 of the schematic, with x0, x1 and x2 at 60.8, 20.2 and 22.9 fF of wiring.
  Without the capacitors on the ring nodes the extracted core read 1147.8 MHz at ss, so the loss is theirs. The
  wiring on x0 also cut the fine range, and band_overlap read 0.96 % at tt on that netlist with the ring current
  raised to 12.5 times the mirror diode. A first fix, 12.5 times the diode and three load fingers in place of
  five, met the rows at tt, ss and ff (dco_reach 1082.2 MHz at ss) but missed band_overlap at ss and -40 C
  (0.69 % between bands 0 and 1) and left f_low at ff, 125 C and 1.71 V at 780.8 MHz. Fix: the starving mirrors
  at 12 times the diode and no fixed load on x0, chosen from a sweep on the extracted netlist at the crossings
  ('DCO', Bands for the drawn core).
- **Extracted netlist ten times slower.** Magic lists every finger as a device, 1047 transistors against the
  schematic's 118 devices with m, and a dco_reach run at tt took 60.8 s of ngspice against 5.9 s on the
  schematic. A first merge in a scratch copy read 1.2 % high, because it kept each finger's drain and source
  areas in the order Magic wrote them, so a finger turned the other way gave its areas to the wrong nets. Fix:
  scripts/merge_parallel.py turns every finger so that its drain lies on the same net before it sums the areas,
  and the configurations simulate that netlist (`extracted =`). The merged run read 1230.686 MHz against
  1230.703 on Magic's netlist and took 6.1 s.

## DCO fine bank partial filling

- **Finger mismatch larger than the pm3 files give.** The decks take the kit's combined continuous models, in
  which an nfet_01v8 of W = 0.42, L = 0.2 draws a threshold shift of 39 mV (1 sigma): the 11.6 mV of
  3.356 mV/sqrt(W·L) times a small-device factor of 3.38 in the delvto expression. The oxide term is commented
  out there. The finger's frequency moves by 0.00106 LSB/mV at band 12 (tt, code 88, threshold of the
  group of 8 in unit 5 altered by 20 mV, 12 periods timed on x0), so one finger carries 0.041 LSB, the 4 %
  that the first cut's hand-overs pointed to.
- **Finger turned round.** With its gate on the group net and its channel on x0, the finger moved by
  0.00131 LSB/mV (0.051 LSB a finger), more than the finger it was to replace, because x0 swings through
  vdd - Vth on every falling edge. Its source and drain junctions on x0 also slowed band 12, code 88 from
  943.2 to 877.8 MHz. Dropped.
- **Short mismatch runs too coarse.** The first comparison timed 4 periods of ckv at a 10 ps step with 1 ns of
  settling, codes 80, 87, 88, 95, 96 and 111 up and back down, three seeds each. The same deck without mismatch
  and at 20 ps read -0.94 LSB on the 7-to-8 carry and -0.33 LSB on the hand-over, and its passes differed by
  up to 1.6 LSB, so the seeds' 0.07 to 0.37 LSB said nothing about the fingers. The comparison was redone with
  a threshold alter (first item), and the bench now times x0 over 8 periods.
- **Settling after a jump of the code.** After a jump of 16 codes the ring read 0.11 MHz (0.4 LSB) low 1.7 ns
  later and was within 0.01 MHz after about 7 ns, while a single step settled within two periods (nominal,
  10 ps, one period at a time on x0). The bench waits 10 ns after a jump and 2 ns after a step.
- **Decode cost in every DCO run.** The 16 decoded units hold 752 devices against 60 in the first cut's bank,
  and 30 ns of the fine bench took 80.5 s against 11.9 s with the first cut (same deck, tt, 10 ps, one thread,
  with the finger turned round and two decode stages). The whole fine bench runs 1408 ns, about 60 to 80 CPU
  minutes a sample, against an aim of 4. Not solved: the decode's devices are static, but ngspice evaluates them
  at every time point.
- **Wire estimates refused by LVS.** `signoff run signoff/dco.toml` failed lvs because the schematic holds
  ideal elements, the 8 wire estimates of the core and the 5 of each fine unit. With a copy of spice/dco.sp
  without them, lvs matched 714 devices and 30 ports. The estimates have to leave the schematic once the
  benches simulate the extracted layout.
- **Range with the estimates.** With the floorplan's estimates and the partial filling (turned-round nfet
  finger), band 31 at code 0 at ss read 969.3 MHz against 1000 (1019.6 without the estimates of the core; a copy of
  the ss dco deck cut to band 31). The full dco bench ran past signoff's 30-minute time-out at ss and ff on a
  shared machine. Next step: more starving current, as proposed in doc/dco.md (Floorplan).
- **Extracted ring slower than its estimates.** dco_reach on the extracted layout read 1111.5, 874.1 and
  1355.7 MHz at tt, ss and ff (ss from a copy of the deck with a 40 ns window, since the 20 ns deck found no
  twelfth period). The estimates cover the capacitance to vss and came close to it (x0 21.2 fF extracted against
  20.2), but the coupling to the other nets, mostly inside the folded devices and between neighbouring tracks,
  brings x0, x1 and x2 to 69.0, 29.0 and 39.3 fF in total. Next step: more starving current, and a ring drawn
  with its three stages side by side and the nodes on shorter, wider-spaced tracks.
- **Edge times rounded by meas.** A reduced copy of the bench without mismatch (hand-overs 79 to 80, 95 to 96 and
  111 to 112 and the steps of unit 5, 616 ns) read -0.081 to +0.062 LSB and failed its repeat check at
  0.062 LSB. Its differences came in multiples of 0.0104 LSB, because meas keeps an edge time to 7 digits, 0.1 ps
  near 0.5 us, which is 0.04 LSB over 8 periods. The bench now takes each span with trig and targ.
- **Range run past the time-out.** `signoff sim signoff/pegspread.toml dco --corner tt,ss,ff -j 3` with the
  chosen bank passed signoff's 30-minute limit at every corner (tt after band 18, ss after band 17, ff after
  band 16), so the range rows have no figure. The bands that ran gave f_low of 584.97, 513.43 and 663.32 MHz and
  overlaps of at least 1.93, 2.41 and 1.64 %. Next step: a bench time limit that fits the decoded bank, or fewer
  devices in the decode.
- **Partial filling taken out.** With every DCO deck about seven times slower, the dco bench would take about
  40 CPU minutes a corner, the 8-sample fine bench over 8 CPU hours, and each fit of the loop and model benches
  seven times its present CPU, against a sign-off run already twice its budget. The schematic keeps the first
  cut's bank with the wire estimates of the floorplan, and fine_matching stays on the pending list. Next step:
  a decode of a few devices a group, or benches that run far fewer nanoseconds of the DCO alone.
- **Lvt fingers in the first cut's bank.** With every finger an nfet_01v8_lvt of W = 0.55, L = 0.15 and the wire
  estimates, the 8-sample fine bench (`--samples 8`, tt, scratch copy of the tree) read 0.095, 0.339, 0.196,
  0.129, 0.156, 0.043 and 0.047 LSB on samples 1 to 7, and sample 8 stopped because band 12 ran slower at
  code 127 than the 30-period windows allow. The lvt finger narrows each finger's spread, but 15 fingers are
  still swapped for 16 at every hand-over, so the row is not met. Not taken.
- **Fine bank finger, the third attempt of fine_matching.** The fine bench's 36 ns code segments held 30
  periods only above about 900 MHz, so a slow sample or crossing gave no figure. With 40 ns segments and 38 ns
  windows (790 MHz) every sample of both fingers fitted, but with the lvt finger two samples then failed the
  bench's repeat check (0.063 and 0.094 LSB against 0.05) at its 10 ps maximum step, from the step alone: the
  nominal bank repeated within 0.050 LSB at 10 ps and 0.002 at 5 ps. At 5 ps every sample of both fingers
  passed it. On the 8 samples at tt the nfet finger's worst hand-over read 0.538 LSB and the lvt finger's 0.313
  (sample 2, 127 to 128), with five lvt samples under 0.15. The bank now carries the lvt finger and the bench
  runs at 5 ps (19.5 CPU minutes for 8 samples against 9.6). fine_matching still misses, because a hand-over
  swaps 15 fingers for 16, and stays on the pending list with 0.313 LSB after three recorded attempts (the
  partial filling, the lvt finger on seven samples, and this choice on eight). The logic's map of the bank's weights carries the
  spread row from here ('DCO', Fine bank matching).

## Logic flow

Figures here are from `scripts/early_timing.sh` (synthesis without wires, ideal clocks, ss_100C_1v60) on the
named commit of branch timing22, a restructure of the sample-to-code path that did not land, not from the routed
design. The flow's own failures (the generic ABC pass, ABC's target unit, the detailed route) are under 'Logic
and model' above.

- **Restructured path still three periods long.** The RTL as it stood missed setup by 122.93 ns (early timing of
  b0a3b4e, 24 minutes of synthesis). Every + and * on the path became a ripple of the kit's full-adder cells,
  about 1.2 ns each at ss, and five products ran in series. The code is now one sum of Booth rows in which the
  error meets the register product K G once, and the register rows are summed beside the path (ee3f393,
  -68.07 ns), then the every-edge mean, the detector and the decoder were reshaped likewise (67bf3f4,
  -48.79 ns). The path still missed ('Loop logic', Timing restructuring).
- **Prefix adders mapped back to ripple chains.** The flow extracts full and half adders into the kit's cells
  before ABC, and ABC then maps each stretch of logic between those cells against its 20 ns target with the tt
  library. Every stretch looks short to it, so it trades the Kogge-Stone networks for area: the 52-bit sum ahead
  of the code limit came out as a chain of o21a cells, 11 ns at ss (early timing of 0ec0fb5). Only fewer and
  narrower sums in series help from the RTL. The whole periods of the unwrap went from a 4-bit square to a table
  for that reason.
- **Compressor tree slow in Icarus.** With all levels of the 3:2 tree in one packed array, every change woke every
  level, and 20 cycles of pll_core took 2.8 s. Each level now has its own rows (0.3 s). The logic bench still took
  1065 CPU seconds on ee3f393 and 2219 on 67bf3f4, against 81 on b0a3b4e.
- **Dither product short of a row.** The dither's Booth rows were declared three wide for a 5-bit multiplier,
  which gives four, so the row of negation bits was lost. The phase detector's benches still passed, because the
  product is rounded by 12 bits. Icarus warned of the port width. The rows are now sized from the multiplier.
- **Band check still short.** The FCW step times the gain, less the fine code, compared with the rails, reaches
  the sequencer on fref in one cycle. As Booth rows it still missed by 6.02 ns (early timing of 67bf3f4, -11.10 ns
  at b0a3b4e). Closing it needs the check spread over more fref cycles, which moves the sequencer's answer to an
  FCW write, so it was left.
- **1/(N P) table one cycle late.** The first registered table was formed from the reciprocal of the current
  cycle, so it lagged by one cycle. The logic bench then failed spread_off_on_tt (no gain update in the 1024
  cycles after the spread came back on, against one before), and a cold start at ss_cold reached code 131
  against 130 (logic bench of b3bffe6). The table is now formed from the filtered reciprocal's next value, which
  is the only reciprocal that the mean uses, so the loop is bit for bit as before (67bf3f4).
- **Model bench past its time limit.** The model bench at tt of 67bf3f4 stopped at signoff's 20-minute limit
  (1182 CPU seconds), against 162 CPU seconds for b0a3b4e, because Icarus evaluates the many small operations
  of the written-out adders and Booth rows where it ran each operator as one. The logs that it finished match
  b0a3b4e's byte for byte. With the logic bench 27 times slower, this is why the restructure did not land; the
  benches would need a faster simulation of the same structure.

## Loop pipeline

The sample-to-code path became a pipeline of four fs cycles ('Loop logic', Pipeline). These failures were met on
the way, in the logic bench (`python3 scripts/logic_bench.py`), the model bench at tt and the early timing
(`make early-timing`, ss_100C_1v60, no wires).

- **Five stages fail the lock budget.** The first cut had five stages: one for the edge search, one for 1/(N P),
  one for the mean, one for the detector and one for the code. In the discrete loop (scripts/loop_calc.py
  with its latency) the best acquisition gear at five cycles (1/8, 11/2048) leaves 0.0511 UI over cycles 38 to
  59 from a 0.4 UI start with ±10 % gain and ±0.1 % frequency error, against the 0.03 UI that the lock rows
  have (one TDC step at ff); four cycles leave 0.0230 UI with 9/64 and 1/128. The 1/(N P) step was folded into
  stage 1 as a three-row table registered beside the edge search, so the loop has four stages.
- **Every-edge mean four times small.** The table's entries keep 24 fraction bits and the stage sum 6, so their
  product has 30, but the half-period term and the slice of eps still assumed 28. tdc_tb read eps 184 for an
  exact pattern whose answer is 430, and the every-edge cases read 3 to 7 stages rms. The term and the slice now
  take 30 fraction bits.
- **1/P ready a cycle before its product.** The per-cycle 1/P became two half products registered before their
  sum, but the flag that hands the mean over to it was not delayed with them, so the first cycle on a new K used
  1/P = 0 and the dither delay of that edge came out as 0. dither_alignment_tb saw the detector jump by 0.0377
  UI. The flag now follows the sum's register.
- **Unknown code after a short reset.** The registers that form the code's base (the direct point, its products
  with the gains, the gain times the integrator, the base) had no reset, and the code registers leave reset one
  fs edge after rst_n. With fewer than five fs edges inside the reset, the first code was unknown (reset_tb,
  cosim_tb, the model's lock case). They now reset with rst_n, a cycle before the code registers, and hold only
  the preset's term until then.
- **K seeded low.** The stage-1 FCW register leaves reset at 0, and one zero sample entered the first block, so K
  came out 1/64 low and decayed at 1/16 a block. The normaliser now counts the cycles before the stage-1
  registers hold an edge and its FCW as a band change.
- **Integrator limit not reached.** With ρ at 13/8192 in place of 2^-8, the band-override case's integrator
  wound up about 2.5 times slower and the rail rule sent the loop back to the search at 10.98 UI per cycle,
  before the 32 UI per cycle limit (band_override_tt_integrator_limit, with the sequencer's branch at 9/8192).
  8 UI per cycle times the gain is still over 1200 LSB at the lowest gain, far beyond the fine bank, so the
  integrator now holds 8 UI per cycle in 22 bits, and its wrap fault wraps those 22 bits.
- **Ripple carries at ss.** With the kit's full-adder, majority and three-input XOR cells available, ABC mapped
  every adder and product into chains of maj3 cells, about 0.9 ns a bit at ss_100C_1v60: a 39-bit sum in the code
  base took 18 of them in a row. ABC's delay target changed nothing (the same netlist at 9000 and 20000 ps), and
  Yosys's Booth mapping made the mean and the code stage slower (-9.92 and -7.37 ns against -5.93 and -8.89).
  With those cells on the flow's do-not-use list the detector stage went from -4.24 to +1.23 ns and the code base
  from -10.49 to -3.99 ns in the same netlist (early timing of commit 7b58e1a). The flow's wrapped-operator
  synthesis was stopped after 40 minutes of one core.
- **Products after sums.** Early timing put every stage 3 to 12 ns over at first, because each stage chained a
  sum into a product into a sum, each with its own carry chain. Each stage now holds one sum of products: the
  mean as one sum of three products with the duty's term from a table an edge old, the code with the
  sigma-delta's residue inside the code's sum, the integrator's step as a product of the error with a
  registered factor, and every product of two slow values as two half products registered before their sum
  (the scaled profile, the knot, the spread depth, 1/P).
- **Loop lines a pipeline early.** The d_cosim wrapper wrote each cycle's line with the phase error in the
  register at that edge, which is the error of the samples three edges before. The loop bench aligns the true
  phase error to the line's first error, which would have moved it by the start error. The wrapper now holds
  each line until its own error leaves the pipeline, and the transistor runs last three edges more.
- **Power over its row.** The pipelined logic reads 22.04 mW routed at tt (OpenSTA with the SPEF, 13.28 internal
  and 8.76 switching) against 16.29 for the single-cycle logic, and the power row 26.5 mW against 22 (clean-clone
  CI of commit 717912b). It has 2663 flops against 1129, and 71465 cells against 33384: the pipeline's registers,
  every slow product as registered halves and the gains' products for each gear, and the mapping without the
  kit's full-adder cells. With the slow banks clock-gated (Logic power, below) the routed logic reads 15.81 mW
  and the row 20.28 mW (clean-clone CI of commit 8ec0dff).
- **Fault read as a bench error.** With the dither's bit 3 drawn wide, the bandwidth runs' responses carry about
  one stage of random sampling error, and at four cycles of latency the last of the four offset steps in the tt
  and ss runs missed the per-step settling check (the mean of its last 64 cycles within 5 % of the step), so the
  model bench stopped and the fault was not caught (clean-clone CI of commit 717912b). The check now reads the
  mean of the four responses, which the figures use, over its last quarter; the same logs then give 2.12 to 2.13
  MHz and 1.54 to 1.65 dB of peaking, so the fault now aims at the peaking row.

## Logic power

The pipelined logic missed the power row, and the slow banks were clock-gated ('Loop logic', Clock gating). These
failures were met on the way, in the logic bench, the flow (`make flow`) and OpenSTA's power on the flow's
netlists with their own activity (scripts/power.py).

- **Unit benches without a reset edge.** tdc_tb, registers_tb and the other unit benches held rst_n low from time
  zero. An asynchronous reset in simulation acts at its falling edge or a clock edge, and a gated bank whose
  enable is low sees no clock edge, so its registers stayed unknown (normalizer_preset_period, registers_reset and
  registers_band_read failed). The benches now drop rst_n at 1 ns; pll_top's benches were not affected, because
  its reset synchronisers give the core's reset an edge.
- **Gated launch on the code path.** With the loop coefficients on a gated clock, the code stage's path started
  0.17 ns later than before, behind the gate, and the routed layout of commit 22185d4 missed setup by 0.273 ns
  at the slow corner, from k_loop to the sigma-delta's residue (the integrator's path from ρ had 0.25 ns left).
  The coefficients and ρ (72 flops) now load through an enable on fs, and the products behind them stay gated.

## Lock from the preset period

- **Loop released on a period the chip never measured.** pll_top tied the normaliser's preset to 25 stages,
  and the normaliser was reset with the loop, so every release used that preset with the newest edge alone
  until its first block and divider were done, about 80 cycles in, after the lock window. At 1 GHz the period
  is about 12 stages at ss and 16.6 at tt, so the fraction spanned only half a UI at ss and wrapped at the lock
  point. The settling run hid it, because it preset the corner's exact period, a value that pll_top never
  has. Given pll_top's preset, the model around the DCO tables of tests/cases read 820 and 1041 ppm with 2.28
  and 4.19 TDC steps at ss from +0.4 and -0.4 UI, and 1662 ppm with 17.7 steps at tt from +0.4 UI. The
  period measurement now runs on its own reset through the search, the seed and every other state with the
  loop held, a release keeps the measured period and only voids K, and the sequencer closes the loop only on a
  period measured on the band in use. The same runs then read at most 62 ppm and 0.70 steps, and the loop bench in the clean-clone CI of commit
  bd5f8a2 read at most 101.8 ppm (ss, from -0.4 UI) and 0.936 steps (ff, from -0.4 UI).

## Hold of the TDC samples

- **Hold timed from a clock-to-output the TDC does not have.** The SDC gave q[*] 1 ns of input delay for hold as
  well as setup, a figure never measured, so the flow's hold repair saw about 0.9 ns more arrival than the
  samplers give and left the paths from q into stage 1 short. The TDC bench now prints the earliest change of
  the samples after fs (96.6 ps at ff, 143.3 at tt, 209.3 at ss, schematic). With that arrival the routed netlist
  of commit 167a650 read -0.148 ns of hold at the fast corner (q[47] to core.s1_low_valid) and -0.070 ns at the
  slow one. The SDC now times hold on q from 0.09 ns, and a row holds the TDC bench to at least 90 ps.
- **Setup lost with the period measurement and the hold repair.** The flow of the logic with its period
  measurement on its own reset and with hold timed on q from 0.09 ns read -0.039 ns of setup at the slow corner
  (flow run by hand, 4 threads), from core.error_step into the loop filter's integrator, a path that had read
  +0.120 ns. error_step also feeds the code base's two integrator products, so each bit drove about 30 loads
  through three buf_16 stages (0.92 ns after a 1.11 ns clock to output). The loop filter now reads its own copy
  of the phase error, error_filter. With its reset at 1, synthesis merged bits 1 to 14 with error_step's and kept
  bit 0 apart (+0.556 ns of setup in the clean-clone CI of commit 60ca025). The copy now resets to all ones, every
  bit stands apart, and the flow read +0.634 ns of setup and +0.124 ns of hold (flow run by hand, 8 threads).

