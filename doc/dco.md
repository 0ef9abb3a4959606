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

All figures are from the schematic with the real bias block and the steering DAC, with ckv loaded by a 40 fF estimate of the TDC input buffer, the counter clock inputs and the output buffer, and every control driven through 1 kOhm. Every run starts from the operating point with en high and the ring parked by .ic, and codes 0 and 256 of each band run one at a time, each timed over 8 periods from 8 ns; code 128 of each band is added with `--at mid=1`, which only the tables need. Each run's length and maximum step follow from the same code of the band below, so a band slower than expected down to about 470 MHz still fits its window. The band table comes from `signoff sim signoff/pegspread.toml dco` at each corner or crossing, run by `scripts/dco_table.py tt ss ff ss_cold ff_hot --runs build/runs/dco/tables --jobs 2`, which passes `--at mid=1` and also writes the logic bench's tables in tests/cases. The tables were last made with `--jobs 3` and a run folder of their own; against the tables before, ss and 125 C ff moved by +10 to +16 ppm, because the ss and ff_hot tables before had been made while the dummy switches of the bias filter were still 4.5 um and driven from the fast line (as the run folder of those tables shows), and the others moved by less than 1 ppm.

| Corner | f_low_mhz (band 0, code 256) | f_high_mhz (band 31, code 0) | overlap_min_pct | Fine range | 1.000 GHz in |
|---|---|---|---|---|---|
| tt | 616.9 | 1401.6 | 2.73 | 7.7 to 8.0 % | band 12 |
| ss | 540.2 | 1108.9 | 3.25 | 7.5 to 8.1 % | band 24 |
| ff | 698.2 | 1744.5 | 2.35 | 7.8 to 8.1 % | band 7 |
| ss, -40 C | 565.0 | 1173.0 | 1.63 | 5.9 to 6.1 % | band 21 |
| ff, 125 C, 1.71 V | 774.6 | 1442.7 | 3.70 | 7.7 to 8.2 % | band 6 |

The bands rise monotonically at every corner. The fine range is (code 0 - code 256) / code 128 of each band. Note that at ff, 125 C and 1.71 V band 0 with the fine bank full is only 2.7 % below 796 MHz, and that at ss the highest band has 10.9 % of margin over 1000 MHz.

At tt, band 11 with fine code 96 runs at 972.2 MHz, and the DCO draws 1.598 mA (2.88 mW) from its own supply there. At the same code it runs at 967.5 MHz at 57 C (`--corner tt --at temp=57`), a drift of -161 ppm/K. Band 12 with fine code 79 runs at 1002.08 MHz (band-step bench, held run). The mean fine LSB at band 13 is 308 kHz between codes 0 and 256. The ring starts 6.85 ns after en rises at tt (first ckv edge above 90 % of vdd).

The band tables above were made with every code run from the operating point. Earlier tables switched codes 0, 256 and 128 within one run of each band, and codes 256 and 128 read up to 0.13 % lower there, because the ring settles for some nanoseconds after a large step of its load. The time-step runs and the dump node's operating point were made before xspark was added, when en still cut the DAC. With en high the circuit is the same.

Earlier tables started each band from en rising, and read about 3 % high at tt (998.0 MHz at band 11, code 96), because the enable kicked nbias in the same way as a band change (see Band DAC).

## Band DAC

Every binary leg of the DAC conducts at all times. Its band line steers it through one nfet switch into dsum, which feeds xpdiode through xsen, and its inverse, made by a small inverter beside the switches, steers it through an equal switch into a dump node. The dump node is a replica of xsen and xpdiode, so a leg drain stays in saturation whichever way the leg is steered. At tt the operating point puts the dump node between 74 mV below and 85 mV above dsum (0.75 to 0.91 V) at bands 0 to 30, and band 31 leaves it empty (operating point of the band-step deck at tt with a sense source in series with the dump diode, ngspice). The base leg of 16 units always goes to dsum. While en is low, xspark parks the dsum current in the dump as well, so the enable moves no leg drain either. The DAC draws 47 units at every band, so the dump takes what the ring does not, 109 uA at band 0 and 71 uA at band 11 at tt (3.5 uA a unit).

We replaced a DAC whose legs were switched off at their drains. An off leg sat in triode with its drain at 0 V, so a band change or the enable moved its gate charge onto nbias, which the bias block filters through about 740 kOhm and 3 pF. The filter held that charge for microseconds, which is longer than the band search waits before it counts. A first steering DAC still cut every leg while en was low, and raising en at band 12, code 79 then ran +4.4 % fast at 0.1 us (nbias +13 mV).

benches/band_step.sp steps the band and fine code at 5 ns through the logic's buf_2 output cells, with a 10 fF wire estimate on each line, and compares the frequency from 0.1 us after the step (40 periods) with a second run that holds the new codes from the operating point. Both runs start from the operating point with the ring parked by .ic. Two more runs hold band 12, code 79 and share the held run of the first step. The third raises en at 5 ns instead. The fourth starts with en and fast high, so the bias filter is bypassed at the operating point, and drops fast at 5 ns with a 100 ps edge through 1 kOhm, as the sequencer does 1 us after it raises en. The deck prints band_step_error_pct, the larger of the two band steps below, enable_step_error_pct and fast_release_error_pct, and fails on its own when any of them exceeds 0.1 %. nbias_kick_mv is the largest excursion of nbias after the step, edges included.

| Corner | Band 0, code 0 to band 12, code 79 | Band 15 to 16 at code 128 | Enable at band 12, code 79 | Fast release at band 12, code 79 | nbias_kick_mv |
|---|---|---|---|---|---|
| tt, switched DAC | +1.120 % (1002.08 MHz held) | +0.087 % (1077.78 MHz) | not run | not run | 3.44 |
| tt, bias without dummies | +0.0048 % (1002.09 MHz held) | -0.0019 % (1077.78 MHz) | +0.048 % | -0.536 % | 1.62 |
| tt | +0.0048 % (1002.08 MHz held) | -0.0019 % (1077.78 MHz) | +0.048 % | +0.0073 % | 1.38 |
| ss | +0.0040 % (835.19 MHz held) | -0.0013 % (887.47 MHz) | +0.038 % | +0.052 % | 1.19 |
| ff | +0.0057 % (1192.28 MHz held) | -0.0023 % (1297.69 MHz) | +0.060 % | -0.048 % | 1.71 |

The tt, ss and ff rows are from `signoff sim signoff/pegspread.toml band_step --corner tt` (and ss, ff), schematic with the real bias block, about 11 CPU minutes a corner. The row without dummies ran the deck that signoff wrote for tt in ngspice, with the bias subcircuit as it was before the dummies, and the deck exited with its error. nbias_kick_mv now comes from the fast release. nbias dips by 1.4 mV (tt) and 1.7 mV (ff) between the moment xswn turns off and the moment its dummy turns on, and is back within 0.2 mV of its start after 0.12 to 0.14 ns (60 ns scratch runs of the bias and DCO with the same corner headers).

We first saw the release kick in a copy of this deck. It came from the channel and overlap charge of the bias block's filter switch xswn, which the bias block now cancels with dummy switches (see the bias notes).

## Time step

The ring's frequency depends on the maximum time step. We ran the held run of benches/band_step.sp at tt, band 12, code 79, timing 40 periods from 15 ns, with the maximum step set to each value below (ngspice on the deck that `signoff sim ... band_step --corner tt` wrote, schematic, steering DAC).

| Maximum step | Frequency | Against 2 ps |
|---|---|---|
| 20 ps | 1000.721 MHz | -0.138 % |
| 10 ps | 1001.942 MHz | -0.016 % |
| 5 ps | 1002.083 MHz | -0.002 % |
| 2 ps | 1002.105 MHz | |

Steps of 10 ps and below are within 0.05 % of 2 ps at 1 GHz. The error grows with the frequency, and at ff band 28, code 0 read 1674.60 MHz with 10 ps against 1676.24 MHz with 2 ps (-0.098 %). benches/dco.sp therefore keeps 100 steps a cycle, 10 ps up to 1 GHz and less above it, which read 1675.97 MHz there (-0.016 %). The loop's DCO fit and whole deck run near 1 GHz with 10 ps, and benches/band_step.sp uses 5 ps.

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
| benches/dco.sp | f_low_mhz, f_high_mhz, overlap_min_pct, with startup_ns, f_fixed_mhz and dco_mw at band 11, code 96, and every band at codes 0 and 256 (and 128 with mid=1) as echo lines |
| benches/fine.sp | boundary_dnl_lsb, drift_lsb |
| benches/band_step.sp | band_step_error_pct, enable_step_error_pct, nbias_kick_mv |
