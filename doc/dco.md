# DCO

The DCO is a three-stage ring of current-starved inverters. Every stage has an lvt PMOS and an lvt NMOS inverter device (L = 0.35 and 0.3) between a starving PMOS and a starving NMOS (L = 0.5). The starving devices mirror the band current, which the 5-bit DAC makes from nbias. The DAC has a base leg of 16 units and binary legs of 1 to 16 units, each unit a W = 0.5, L = 2 nfet, so a unit carries about a quarter of the bias reference. The binary legs are steered rather than switched (see Band DAC below). The DAC current flows into the lvt PMOS diode xpdiode and, through the 1:1 copy xpcopy, into the NMOS diode xndiode. The ring's starving devices are 11.25 times these diodes.

The fine bank hangs on ring node x0 alone. A finger is an nfet (W = 0.42, L = 0.2) whose gate is x0 and whose source and drain are tied to the inverted control line, so a high control line grounds the channel and adds the finger's gate capacitance. Each control line has its own inverter, one per finger, so every finger sees the same driver. The 16 thermometer lines carry 16 fingers each, and sub3 to sub0 carry 8, 4, 2 and 1. A fixed MOS load of 10 um2 on x0 sets the fine range near 8 %. The squaring buffer takes x2 and drives ckv through two inverters.

While en is low, the starving gates are pulled off and small devices park the ring at x0 low, x1 high and x2 low. That state has one edge in flight, so the ring starts at once when en rises, and ckv stays low while stopped.

We used lvt devices in the ring and the mirrors because a regular pfet diode (W = 10, L = 0.5) needs about 1.35 V of source-gate voltage at 100 uA. With it, the starving PMOS and the inverter PMOS could not both fit in 1.71 V, and the ring ran mainly on the inverters, so the band range shrank to about 1.5 to 1. The lvt pfet has a minimum length of 0.35 um, so the inverter PMOS is at its minimum and not at twice the minimum.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| en | input | high = running, low = stopped with ckv low |
| nbias | input | gate of the W = 2, L = 2 reference diode in the bias block |
| band4 to band0 | input | coarse band, binary, higher band = higher frequency |
| therm15 to therm0 | input | thermometer units of 16 fingers, high = capacitance on |
| sub3 to sub0 | input | sub-units of 8, 4, 2 and 1 fingers, high = capacitance on |
| ckv | output | squared DCO output, full swing |

The fine code is 16 × units + sub, from 0 (highest frequency of a band) to 256 (lowest).

## Results

All figures are from the schematic with the real bias block and the steering DAC, with ckv loaded by a 40 fF estimate of the TDC input buffer, the counter clock inputs and the output buffer, and every control driven through 1 kOhm. Every run starts from the operating point with en high and the ring parked by .ic, and each band runs codes 0, 256 and 128 in turn, each timed over 8 periods. The band table comes from `signoff sim signoff/pegspread.toml dco` at each corner or crossing, run by `scripts/dco_table.py tt ss ff ss_cold ff_hot --runs /work/runs/dco/tables --jobs 2`, which also writes the logic bench's tables in tests/cases.

| Corner | f_low_mhz (band 0, code 256) | f_high_mhz (band 31, code 0) | overlap_min_pct | Fine range | 1.000 GHz in |
|---|---|---|---|---|---|
| tt | 616.7 | 1401.7 | 2.76 | 7.7 to 8.1 % | band 12 |
| ss | 539.5 | 1109.3 | 3.44 | 7.5 to 8.3 % | band 24 |
| ff | 697.3 | 1744.6 | 2.50 | 7.8 to 8.2 % | band 7 |
| ss, -40 C | 564.3 | 1173.1 | 1.59 | 5.9 to 6.1 % | band 21 |
| ff, 125 C, 1.71 V | 773.1 | 1443.0 | 3.85 | 7.7 to 8.4 % | band 6 |

The bands rise monotonically at every corner. The fine range is (code 0 - code 256) / code 128 of each band. Note that at ff, 125 C and 1.71 V band 0 with the fine bank full is only 2.9 % below 796 MHz, and that at ss the highest band has 10.9 % of margin over 1000 MHz.

At tt, band 11 with fine code 96 runs at 972.3 MHz, and the DCO draws 1.598 mA (2.88 mW) from its own supply there. At the same code it runs at 967.6 MHz at 57 C (`--corner tt --at temp=57`), a drift of -160 ppm/K. Band 12 with fine code 79 runs at 1002.08 MHz (band-step bench, held run). The mean fine LSB at band 13 is 311 kHz between codes 0 and 256. The ring starts 6.85 ns after en rises at tt (first ckv edge above 90 % of vdd).

The band tables, the time-step runs and the dump node's operating point were made before xspark was added, when en still cut the DAC. With en high the circuit is the same, and the dco bench rerun at tt after the change (`signoff sim signoff/pegspread.toml dco --corner tt`) read every band at code 128 within 14 ppm of the table, with the same f_low_mhz, f_high_mhz and overlap_min_pct to four digits. Only the start-up time moved, from 5.82 ns.

Earlier tables started each band from en rising, and read about 3 % high at tt (998.0 MHz at band 11, code 96), because the enable kicked nbias in the same way as a band change (see Band DAC).

## Band DAC

Every binary leg of the DAC conducts at all times. Its band line steers it through one nfet switch into dsum, which feeds xpdiode through xsen, and its inverse, made by a small inverter beside the switches, steers it through an equal switch into a dump node. The dump node is a replica of xsen and xpdiode, so a leg drain stays in saturation whichever way the leg is steered. At tt the operating point puts the dump node between 74 mV below and 85 mV above dsum (0.75 to 0.91 V) at bands 0 to 30, and band 31 leaves it empty (operating point of the band-step deck at tt with a sense source in series with the dump diode, ngspice). The base leg of 16 units always goes to dsum. While en is low, xspark parks the dsum current in the dump as well, so the enable moves no leg drain either. The DAC draws 47 units at every band, so the dump takes what the ring does not, 109 uA at band 0 and 71 uA at band 11 at tt (3.5 uA a unit).

We replaced a DAC whose legs were switched off at their drains. An off leg sat in triode with its drain at 0 V, so a band change or the enable moved its gate charge onto nbias, which the bias block filters through about 740 kOhm and 3 pF. The filter held that charge for microseconds, which is longer than the band search waits before it counts. A first steering DAC still cut every leg while en was low, and raising en at band 12, code 79 then ran +4.4 % fast at 0.1 us (nbias +13 mV).

benches/band_step.sp steps the band and fine code at 5 ns through the logic's buf_2 output cells, with a 10 fF wire estimate on each line, and compares the frequency from 0.1 us after the step (40 periods) with a second run that holds the new codes from the operating point. Both runs start from the operating point with the ring parked by .ic. A third run holds band 12, code 79 and raises en at 5 ns instead. The deck prints band_step_error_pct, the larger of the two band steps below, and enable_step_error_pct, and fails on its own when either exceeds 0.1 %. nbias_kick_mv is the largest excursion of nbias after the step, edges included.

| Corner | Band 0, code 0 to band 12, code 79 | Band 15 to 16 at code 128 | Enable at band 12, code 79 | nbias_kick_mv |
|---|---|---|---|---|
| tt, switched DAC | +1.120 % (1002.08 MHz held) | +0.087 % (1077.78 MHz) | not run | 3.44 |
| tt | +0.0048 % (1002.09 MHz held) | -0.0019 % (1077.78 MHz) | +0.048 % | 0.20 |
| ss | +0.0038 % (835.36 MHz held) | -0.0016 % (887.64 MHz) | +0.038 % | 0.20 |
| ff | +0.0057 % (1192.28 MHz held) | -0.0023 % (1297.69 MHz) | +0.061 % | 0.22 |

The figures are from `signoff sim signoff/pegspread.toml band_step --corner tt` (and ss, ff), schematic with the real bias block. One corner takes about 8.5 CPU minutes.

The bias filter is released (fast low) when the sequencer raises en. In a copy of this deck at tt with fast falling together with en, the DCO ran 0.49 % slow at 0.1 us and nbias had fallen by 1.4 mV, which we put down to the charge of the bias block's filter switch xswn. The band search then starts on a disturbed bias.

## Time step

The ring's frequency depends on the maximum time step. We ran the held run of benches/band_step.sp at tt, band 12, code 79, timing 40 periods from 15 ns, with the maximum step set to each value below (ngspice on the deck that `signoff sim ... band_step --corner tt` wrote, schematic, steering DAC).

| Maximum step | Frequency | Against 2 ps |
|---|---|---|
| 20 ps | 1000.721 MHz | -0.138 % |
| 10 ps | 1001.942 MHz | -0.016 % |
| 5 ps | 1002.083 MHz | -0.002 % |
| 2 ps | 1002.105 MHz | |

Steps of 10 ps and below are within 0.05 % of 2 ps at 1 GHz. benches/dco.sp and benches/band_step.sp use 5 ps, because the fastest bands run near 1.8 GHz at ff, where 5 ps gives about the same number of steps a cycle as 10 ps at 1 GHz.

## Fine bank matching

benches/fine.sp runs band 12 at tt from the operating point, with the ring parked by .ic and en already high. With en raised during the run instead, the frequency drifted by 1.6 LSB over 72 ns, which we put down to the slow bias filter recovering from the start. Each hand-over (codes 15 to 16, 31 to 32 and 127 to 128) is measured as the code sequence c - 8, c - 1, c, c - 1, c + 7, with 30 periods timed in each. The step uses the mean of the two c - 1 runs, so a linear drift cancels, and it is divided by the mean LSB of the 14 codes on either side. The bench fails when the repeated code moved by more than 0.05 LSB.

| Run (`signoff sim ... fine --corner tt --samples 8`) | boundary_dnl_lsb | Largest repeat of c - 1 |
|---|---|---|
| no mismatch (`--samples 0`) | 0.017 | 0.020 LSB |
| sample 1 | 0.386 | 0.009 LSB |
| sample 2 | 0.111 | 0.018 LSB |
| sample 3 | 0.368 | 0.011 LSB |
| sample 4 | no figure (0.705 before the repeat check failed) | 0.155 LSB |
| sample 5 | 0.347 | 0.035 LSB |
| sample 6 | 0.377 | 0.022 LSB |
| sample 7 | 0.234 | 0.010 LSB |
| sample 8 | 0.473 | 0.022 LSB |

The fine bank does not meet the 0.1 LSB hand-over limit with mismatch. The step errors of one sample often share a sign across the three hand-overs, because every hand-over swaps the same sub-unit bank for a unit. The kit's threshold mismatch for one finger (W = 0.42, L = 0.2) works out at about 12 mV. We have not isolated the mechanism, but the errors fit a finger whose charge moves with its threshold over only part of the x0 swing. Growing the finger cannot close a gap of two to seven times within the power budget, because the fixed load on x0 must grow with it to hold the LSB. The ways out are a finger whose charge does not depend on a threshold (a MIM capacitor behind a switch, coupled to x0 through a series capacitor so that the LSB stays small) or the per-unit correction in the logic.

## Testbenches

| Bench | Figures |
|---|---|
| benches/dco.sp | f_low_mhz, f_high_mhz, overlap_min_pct, with startup_ns, f_fixed_mhz and dco_mw at band 11, code 96, and every band at codes 0, 128 and 256 as echo lines |
| benches/fine.sp | boundary_dnl_lsb, drift_lsb |
| benches/band_step.sp | band_step_error_pct, enable_step_error_pct, nbias_kick_mv |
