# Crossings

Besides the three sign-off corners, every block bench runs once outside CI at four crossings of process, supply, temperature and passives. The corners of the specification table pair slow transistors with high resistance and capacitance and fast transistors with low, so the last two crossings pair them the other way round.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ff_rc_high | ff | 1.89 V | −40 °C | high |
| ss_rc_low | ss | 1.71 V | 125 °C | low |

The crossings are corners of scripts/crossings.toml, which includes the project configuration and adds them, because signoff sets the kit's resistor and capacitor models only through a corner's res and cap keys. For each run signoff includes the kit's MOSFET corner (libs.tech/combined/corners/ff.spice, for example) beside the resistor and capacitor file of the same setting (rescap/res_high__cap_high.spice and its __lin file). The first line of every run deck names its corner, and the includes of all four were checked in the bias runs.

Only the bias block holds kit passives, the poly resistors of its DAC and filters. The DCO, fine and band_step benches build nbias with the bias block, so the resistor setting reaches the ring through the DAC current. The counter, TDC, reference buffer and output buffer carry ideal wire capacitors alone, so at ff_rc_high and ss_rc_low they repeat the ff and ss corners.

## Running

`make crossings CROSSINGS_CORES=2` runs scripts/crossings.py. It calls `signoff sim scripts/crossings.toml BENCH --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low -j 2` for every bench of the project configuration that has a deck, one bench after another with its four crossings two at a time. The fine bench runs with `--samples 0`, on nominal devices. `CROSSINGS_BENCHES="dco fine"` runs some benches alone.

Everything lands in build/crossings/. Next to each bench's signoff folder are its command log, BENCH.figures.csv with every figure printed at each crossing (least and greatest where a deck prints a name more than once), and BENCH.rows.csv with every specification row on that bench judged at each crossing. Stretch rows and rows held at tt alone are not judged. The script fails when signoff fails, a run log is missing, a figure line holds no number, a row's figure is not printed, or a row is missed.

## Results

All figures are from the schematics. The bias, TDC, reference buffer, output buffer and counter were run by `make crossings CROSSINGS_CORES=2 CROSSINGS_BENCHES="bias tdc refbuf outbuf counter"`, which took 50.2 CPU minutes and 25.7 minutes of wall time. The DCO, band_step and fine benches were run after the DCO's DAC repair by `make crossings CROSSINGS_CORES=2 CROSSINGS_BENCHES="dco band_step fine"`, with spice/dco.sp uncommitted. The DCO bench started at 15:44 UTC on the revision with git blob cc89179c. spice/dco.sp changed at 15:50 (blob 4aed6fc3, with the legs kept conducting while en is low), and the band_step and fine benches ran on that revision. The two differ only in devices steered by en, which is high throughout the DCO bench's band table. This part took 77.6 CPU minutes and 44.6 minutes of wall time and ended with exit status 2, because the DCO bench failed at one crossing and the fine bench at two (below). The whole crossings run thus took 127.8 CPU minutes. A complete run would take more, since the DCO table at ff_rc_high and two fine runs stopped early.

### Rows

| Row | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| range_low, at most 796 MHz | 564 | 773 | not measured (492 in a scratch run) | 735 |
| range_high, at least 1000 MHz | 1173 | 1443 | not measured (1377 in a scratch run) | 1274 |
| band_overlap, at least 1.0 % | 1.59 | 3.85 | not measured (2.18 in a scratch run) | 4.11 |
| tdc_span, at least 1257 ps | 3993 | 2588 | 2204 | 4015 |
| bias_start, at most 2 us | 0.84 | 0.64 | 0.65 | 0.82 |
| fine_matching (nominal), at most 0.1 LSB | 0.018 | 0.012 | 0.019 | 0.011 |

Every row that was measured is met at every crossing. The fine bench at ss_cold and ff_rc_high first stopped on a DCO slower than its timing windows allowed, and its row there is from the rerun with wider windows and the lvt finger (Fine bank, below). The DCO bench stopped at ff_rc_high in the first run for the same reason, and met the range rows there after its windows were sized from the band below (DCO, below). The counter, the buffers and the band step have no row of their own, and their bench checks (count errors, known answers, the 0.1 % band-step bound) passed at every crossing.

### Bias

| Crossing | settle_us | settle_from_zero_us | iref_ua | ibias_ua | release_step_pct | power_uw |
|---|---|---|---|---|---|---|
| ss_cold | 0.839 | 1.839 | 11.33 | 59.2 | −0.20 | 101.3 |
| ff_hot_low | 0.640 | 1.640 | 20.48 | 113.3 | −0.20 | 193.7 |
| ff_rc_high | 0.650 | 1.650 | 11.01 | 57.4 | −0.67 | 108.5 |
| ss_rc_low | 0.816 | 1.816 | 21.56 | 119.7 | −0.01 | 204.7 |

The passive crossings set the ends of the reference current. High resistors with fast transistors give the lowest (11.0 uA) and low resistors with slow transistors the highest (21.6 uA), 3 % below and 5 % above the 11.3 and 20.5 uA of the process and temperature crossings. bias_start holds at every crossing, 0.84 us at most against 2 us.

### TDC

| Crossing | step_ps | span_ps | window_margin_ps | input_delay_ps | close_after_fs_ps | largest known-answer error (stages) | power_mw |
|---|---|---|---|---|---|---|---|
| ss_cold | 83.2 | 3993 | 537 | 348 | 307 | 0.94 | 0.37 |
| ff_hot_low | 53.9 | 2588 | 359 | 217 | 185 | 0.90 | 0.34 |
| ff_rc_high | 45.9 | 2204 | 360 | 155 | 155 | 0.86 | 0.35 |
| ss_rc_low | 83.7 | 4015 | 483 | 337 | 306 | 1.30 | 0.40 |

samples_ok was 1 at every crossing, so every known-answer sample had the right pattern within 2.5 stages. The span stays above one 796 MHz period at every crossing, least at ff_rc_high (2204 ps against 1257).

### Counter

| Crossing | count_errors | count_ambiguous_wrong | sync_resolve_ps | sync_slack_ps | sync_edge_ps | sync_count_wrong | retime_setup_ps | retime_hold_ps | resample_setup_ps | retime_hold_1600_ps | resample_setup_1600_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 628 | 372 | 0.00 | 0 | 459 | 241 | 203 | 56 | 131 |
| ff_hot_low | 0 | 0 | 305 | 695 | −0.01 | 0 | 423 | 297 | 258 | 215 | 187 |
| ff_rc_high | 0 | 0 | 220 | 780 | −0.05 | 0 | 437 | 299 | 290 | 216 | 220 |
| ss_rc_low | 0 | 0 | 483 | 517 | 0.00 | 0 | 436 | 256 | 182 | 69 | 110 |

count_errors_1300 and count_errors_1600 were 0 and sync_bad_levels was 0 at every crossing. The figures are defined in the counter's own note (Counter, reference buffer and output buffer, section Counter). ss_cold repeats `signoff sim signoff/pegspread.toml counter --corner ss --at temp=-40` exactly, since ss already has high passives.

### DCO

The drawn core, extracted, was run at ss_cold and ff_hot_low by `scripts/dco_table.py` on commit 9437d55 (`signoff sim signoff/pegspread.toml dco --corner ss --at temp=-40 --at mid=1` and `--corner ff --at temp=125 --at vdd=1.71 --at mid=1`, the same supply, temperature and passives as the crossings of scripts/crossings.toml). It meets the range rows at both.

| Crossing, extracted core | f_low_mhz | f_high_mhz | overlap_min_pct | band 16, code 128 (MHz) | f_fixed_mhz | startup_ns | dco_mw |
|---|---|---|---|---|---|---|---|
| ss_cold | 524.8 | 1133.6 | 1.44 | 871.1 | 787.4 | 11.3 | 1.87 |
| ff_hot_low | 777.0 | 1420.0 | 3.75 | 1201.0 | 1124.1 | 5.8 | 3.69 |

The first recentring of the drawn core (starving mirrors at 12.5 times the diode, three load fingers) read 0.69 % of overlap between bands 0 and 1 at ss_cold, which led to the core as it stands ('DCO', Bands for the drawn core). ff_rc_high and ss_rc_low have not been run on the extracted core. The table below is from the schematic before the drawing.

| Crossing | f_low_mhz | f_high_mhz | overlap_min_pct | band 16, code 128 (MHz) | f_fixed_mhz | startup_ns | dco_mw |
|---|---|---|---|---|---|---|---|
| ss_cold | 565 | 1173 | 1.63 | 915 | 832 | 9.4 | 1.81 |
| ff_hot_low | 775 | 1443 | 3.70 | 1212 | 1130 | 5.1 | 3.57 |
| ff_rc_high | 492 | 1377 | 2.15 | 977 | 850 | 7.1 | 2.94 |
| ss_rc_low | 735 | 1274 | 4.07 | 1087 | 1022 | 6.1 | 2.87 |

The table is from `make crossings CROSSINGS_CORES=2 CROSSINGS_BENCHES="dco"` on the bench that runs every code from the operating point and sizes each run from the band below (21.1 CPU minutes), with spice/bias.sp before its dummy switches, which add no DC path. The first run, below, timed codes switched within a run in fixed windows.

In the first run the DCO bench failed at ff_rc_high. High resistors with fast transistors at −40 °C give the lowest reference current of all corners and crossings (11.0 uA), and band 0 ran at 534 MHz with fine code 0 and about 493 MHz with code 256. The bench times eight periods of each code in fixed windows, code 256 between 26 and 43 ns, which holds nothing much slower than 500 MHz. The ninth edge of code 256 came at 43.67 ns, so it stopped at band 0 with "ckv is missing or too slow" and printed no range figures. The ring itself oscillated. The figures marked scratch come from a copy of the bench outside the project with every code's window moved later (code switches at 30 and 55 ns, an 80 ns run a band), split over two decks of 16 bands, run by `signoff sim` with a scratch configuration that includes scripts/crossings.toml at ff_rc_high on the 15:50 revision of spice/dco.sp (14.4 CPU minutes). They meet the range rows.

The range rows hold at every crossing. The lowest band reaches 796 MHz with the least margin at ff_hot_low (775 MHz), the top band 1000 MHz with the least at ss_cold (1173 MHz), and the smallest overlap is 1.63 % at ss_cold. startup_ns moved by up to 1.4 ns between the two runs, because the start-up run now takes a 10 ps step in place of 5 ps; it is a printout, not a row. Band 16 at mid-scale stays under 1.55 GHz at every crossing, 1212 MHz at most. At ff_rc_high band 12 runs at 870 MHz at mid-scale, below the fine bench's floor.

### Band step

| Crossing | band_step_error_pct | enable_step_error_pct | nbias_kick_mv | held frequency, band 12 code 79 (MHz) |
|---|---|---|---|---|
| ss_cold | 0.0045 | 0.047 | 0.17 | 854 |
| ff_hot_low | 0.0049 | 0.050 | 0.53 | 1158 |
| ff_rc_high | 0.0038 | 0.041 | 0.18 | 883 |
| ss_rc_low | 0.0044 | 0.054 | 0.58 | 1044 |

A band change moved the frequency read from 0.1 us after the step by 0.005 % at most against the held value and the enable by 0.054 % at most, both inside the bench's own 0.1 % bound, and nbias moved by 0.58 mV at most.

### Fine bank

| Crossing | boundary_dnl_lsb | drift_lsb | mean LSB at hand-overs 0, 1, 2 (kHz) |
|---|---|---|---|
| ss_cold | 0.0180 | 0.0181 | 224, 219, 194 |
| ff_hot_low | 0.0119 | 0.0094 | 397, 389, 343 |
| ff_rc_high | 0.0194 | 0.0400 | 316, 307, 254 |
| ss_rc_low | 0.0112 | 0.0124 | 332, 325, 287 |

These are nominal devices (`--samples 0`), so they show the systematic hand-over error alone and say nothing about the fine_matching row, which is held with mismatch. They are from `make crossings CROSSINGS_BENCHES=fine` on commit 7730772, with the lvt finger, 40 ns code segments and a 5 ps maximum step. With 36 ns segments and 34 ns windows the bench had failed at ss_cold and ff_rc_high, where band 12 ran at 869 and 903 MHz and 30 periods did not fit ("ckv missing or too slow in code segment"). The 38 ns windows fit down to 790 MHz. At ss_cold the LSB is 194 to 224 kHz, about two thirds of tt's.

### Reference and output buffers

| Crossing | fref_delay_ps | fref_rise_ps | fref_fall_ps | refbuf power_mw |
|---|---|---|---|---|
| ss_cold | 417 | 61 | 42 | 0.014 |
| ff_hot_low | 243 | 53 | 45 | 0.017 |
| ff_rc_high | 231 | 42 | 30 | 0.017 |
| ss_rc_low | 321 | 63 | 51 | 0.015 |

The output buffer was run again after it gained its enable, by `python3 scripts/crossings.py --cores 2 outbuf` with a run folder of its own.

| Crossing | duty_pct, 1000 MHz | duty_pct, 796 MHz | 45 % input | 55 % input | outbuf power_mw | enable_runt_pulses | enable_stray_pulses | enable_missing_pulses |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 50.93 | 50.74 | 45.93 | 55.93 | 0.63 | 0 | 0 | 0 |
| ff_hot_low | 49.82 | 49.86 | 44.82 | 54.82 | 0.66 | 0 | 0 | 0 |
| ff_rc_high | 50.00 | 50.00 | 45.00 | 55.00 | 0.77 | 0 | 0 | 0 |
| ss_rc_low | 49.15 | 49.32 | 44.14 | 54.15 | 0.65 | 0 | 0 | 0 |

Both buffers give the figures of their own note at ss_cold and ff_hot_low, and those of the ff and ss corners at the passive crossings.
