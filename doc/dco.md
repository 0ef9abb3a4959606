# DCO

The DCO is a three-stage ring of current-starved inverters. Every stage has an lvt PMOS and an lvt NMOS inverter device (L = 0.35 and 0.3) between a starving PMOS and a starving NMOS (L = 0.5). The starving devices mirror the band current, which the 5-bit DAC makes from nbias. The DAC has a base leg of 16 units and binary legs of 1 to 16 units, each unit a W = 0.5, L = 2 nfet, so a unit carries about a quarter of the bias reference. The binary legs are steered rather than switched (see Band DAC below). The DAC current flows into the lvt PMOS diode xpdiode and, through the 1:1 copy xpcopy, into the NMOS diode xndiode. The ring's starving devices are 12 times these diodes.

The fine bank hangs on ring node x0 alone. A finger is an nfet_01v8_lvt (W = 0.55, L = 0.15, the first cut's gate area) whose gate is x0 and whose source and drain are tied to the inverted control line, so a high control line grounds the channel and adds the finger's gate capacitance. Each control line has its own inverter, one per finger, so every finger sees the same driver. The 16 thermometer lines carry 16 fingers each, and sub3 to sub0 carry 8, 4, 2 and 1. The bank alone sets the fine range, 7.4 to 8.5 % at tt, ss and ff, against the ring's own capacitance and the drawn wiring on x0. The squaring buffer takes x2 and drives ckv through two inverters.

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

Every figure in this section is from the extracted layout (the merged netlist of `make extracted`, see Layout) with the real bias block and the steering DAC, with ckv loaded by a 40 fF estimate of the TDC input buffer, the counter clock inputs and the output buffer, and every control driven through 1 kOhm. Every run starts from the operating point with en high and the ring parked by .ic, and codes 0 and 256 of each band run one at a time, each timed over 8 periods from 8 ns; code 128 of each band is added with `--at mid=1`, which only the tables need. Each run's length and maximum step follow from the same code of the band below, so a band slower than expected down to about 470 MHz still fits its window. The band table comes from `signoff sim signoff/pegspread.toml dco` at each corner or crossing, run by `scripts/dco_table.py tt ss ff ss_cold ff_hot --runs build/runs/dco/tables_ext2 --jobs 2`, which passes `--at mid=1` and also writes the logic bench's tables in tests/cases, on commit 9437d55.

| Corner | f_low_mhz (band 0, code 256) | f_high_mhz (band 31, code 0) | overlap_min_pct | Fine range | 1.000 GHz in |
|---|---|---|---|---|---|
| tt | 605.0 | 1384.0 | 2.91 | 7.9 to 8.3 % | bands 12 to 14 |
| ss | 523.3 | 1082.2 | 3.18 | 7.4 to 8.1 % | bands 24 to 30 |
| ff | 698.9 | 1744.2 | 2.76 | 8.2 to 8.5 % | bands 6 and 7 |
| ss, -40 C | 524.8 | 1133.6 | 1.44 | 6.1 to 6.5 % | bands 22 to 26 |
| ff, 125 C, 1.71 V | 777.0 | 1420.0 | 3.75 | 7.7 to 8.3 % | bands 5 to 7 |

The bands rise monotonically at every corner. The fine range is (code 0 - code 256) / code 128 of each band, and the last column lists the bands whose fine range holds 1.000 GHz. The smallest overlap lies between bands 0 and 1 at every corner, where one unit of the DAC is a sixteenth of the current. At ff, 125 C and 1.71 V band 0 with the fine bank full is 2.4 % below 796 MHz, and at ss the highest band has 8.2 % of margin over 1000 MHz.

At tt, band 11 with fine code 96 runs at 958.42 MHz, and at 956.53 MHz at 57 C (`--corner tt --at temp=57`), a drift of -66 ppm/K, and the DCO draws 2.98 mW from its own supply there (2.29 mW at ss, 4.02 mW at ff). The mean fine LSB at band 13 is 313 kHz between codes 0 and 256 (294 kHz at band 27 at ss, 330 kHz at band 7 at ff). The ring starts 8.10 ns after en rises at tt (first ckv edge above 90 % of vdd).

The schematic's tables before the drawing (commit 7730772, starving mirrors at 11.25 times the diode, five load fingers on x0) read f_low 619.8, 543.6 and 701.1 MHz, f_high 1404.5, 1111.3 and 1748.4 MHz and overlap 2.45, 2.83 and 2.10 % at tt, ss and ff, and 1.57 % at ss and -40 C. The rest of this paragraph is from the schematic with the first cut's nfet finger, with which band 11 at fine code 96 ran at 972.2 MHz and the DCO drew 1.598 mA (2.88 mW). Band 12 with fine code 79 ran at 1002.08 MHz (band-step bench, held run).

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

benches/fine.sp runs band 12 at tt from the operating point, with the ring parked by .ic and en already high. With en raised during the run instead, the frequency drifted by 1.6 LSB over 72 ns, which we put down to the slow bias filter recovering from the start. Each hand-over (codes 15 to 16, 31 to 32 and 127 to 128) is measured as the code sequence c - 8, c - 1, c, c - 1, c + 7, 40 ns a code with 30 periods timed from 2 ns after each change, which fits down to 790 MHz. The step uses the mean of the two c - 1 runs, so a linear drift cancels, and it is divided by the mean LSB of the 14 codes on either side. The bench fails when the repeated code moved by more than 0.05 LSB, and it runs at a 5 ps maximum step, because at 10 ps the repeated code of the lvt bank moved by up to 0.094 LSB from the step alone (0.002 LSB at 5 ps on the nominal devices).

The bank carries the lvt finger, which the 8-sample bench showed best. Each row below is the worst of the three hand-overs of one sample.

| Sample, tt | lvt 0.55/0.15, 5 ps (the bank) | nfet 0.42/0.2, 5 ps | nfet 0.42/0.2, 10 ps |
|---|---|---|---|
| nominal (`--samples 0`) | 0.024 | 0.012 | 0.015 |
| 1 | 0.086 | 0.170 | 0.181 |
| 2 | 0.313 | 0.538 | 0.564 |
| 3 | 0.172 | 0.446 | 0.455 |
| 4 | 0.143 | 0.333 | 0.321 |
| 5 | 0.137 | 0.458 | 0.451 |
| 6 | 0.042 | 0.318 | 0.281 |
| 7 | 0.048 | 0.222 | 0.233 |
| 8 | 0.116 | 0.393 | 0.408 |
| Mean LSB at the three hand-overs, nominal | 343, 334, 292 kHz | 358, 347, 298 kHz | |

The lvt samples are `signoff sim signoff/pegspread.toml fine --corner tt --samples 8` on commit 7730772. The nfet columns come from the same bench and seed on the same schematic with the first cut's finger, at 10 ps as the sign-off bench then ran and at 5 ps in copies of its decks, and the nominal lvt figure from a copy at 5 ps. Sample 2's worst lvt step is +0.313 LSB at hand-over 127 to 128. The lvt finger's threshold spread is half the nfet's for the same gate area (19.0 against 39.2 mV), and its worst sample came down from 0.538 to 0.313 LSB, with five samples under 0.15. The row still misses, because a hand-over swaps 15 fingers for 16 others. The dco bench held its rows with the lvt finger: f_low 701.2 MHz at ff, f_high 1111.3 MHz at ss, overlap 2.10 % at ff (2.35 % with the nfet finger), commit 7730772.

The step errors of one sample often share a sign across the three hand-overs, because every hand-over swaps the same sub-unit bank for a unit. Growing the finger cannot close the gap within the power budget, because the fixed load on x0 must grow with it to hold the LSB. The logic's learned map of the bank's weights is the way the spread row is to be met with it (architecture, Frequency plan).

### Partial filling (not adopted)

We designed the partial filling of the frequency plan and took it out again, because its decode made every
simulation of the DCO about seven times slower. Its schematic and the bench written for it are not committed.
The design and its figures follow, for the next attempt, which needs a decode with far fewer devices or benches
that simulate far fewer nanoseconds of the DCO alone.

In that design the fine bank is 16 units, and each unit is five finger groups of 8, 4, 2, 1 and 1 fingers (a subcircuit fine_unit). Group g of unit k is on while therm[k] is high, or while therm[k-1] is high and sub[g] is set, with therm[-1] tied to vdd. The fifth finger follows therm[k] alone. Code 16k + s therefore has units 0 to k - 1 full and s fingers of unit k on, and the hand-over from 16k + 15 to 16(k + 1) turns on exactly one more finger, the fifth of unit k. The code lines already follow this split (code_levels() in scripts/fit.py and `unit(c,i)` in benches/dco.sp give therm[j] high for j < c/16 and the sub lines c mod 16).

Each group is decoded beside its fingers by an AOI21 and a minimum inverter, and its net is driven by a last inverter with one device pair per finger. The fifth finger's inverter takes therm[k] directly. A finger is an nfet_01v8_lvt (W = 0.55, L = 0.15) with its gate on x0 and its source and drain on the group net, which is low while the group is on. Every group net thus sees the same single device in either state. The group nets carry a first wire estimate of 0.2 fF plus 0.05 fF a finger (0.25 to 0.6 fF, 2.5 to 6 um of met1 at about 0.1 fF/um), to be replaced by the floorplan's.

| Port of fine_unit | Connection in the DCO |
|---|---|
| vdd, vss | supplies |
| x0 | ring node x0 |
| on | therm[k] |
| prev | therm[k-1], vdd for unit 0 |
| sub3 to sub0 | sub3 to sub0 |

The DCO holds 118 devices, 60 of them in the bank (16 × 3 + 4 × 3). With the partial filling it held 810, with 16 × 47 in the bank. The decode is static, but ngspice evaluates every device at every time point, so every DCO simulation slows down. 30 ns of the fine bench at tt took 80.5 s against 11.9 s with the first cut's bank (one thread, 10 ps, measured with the finger turned round and one decode inverter less, 41 devices a unit).

#### Finger choice

The decks use the kit's combined continuous models. There an nfet_01v8 draws its threshold mismatch as 3.356 mV/sqrt(W·L·mult) times a small-device factor, which is 3.38 for W = 0.42, L = 0.2, so one finger of the first cut carries 39 mV (1 sigma) and no oxide term. The nfet_01v8_lvt draws 5.456 mV/sqrt(W·L·mult) with no such factor, 19.0 mV for W = 0.55, L = 0.15.

We compared the fingers by their sensitivity to a finger's threshold. Each deck holds band 12 at code 88 (so the group of 8 of unit 5 is on), times 12 periods on x0 from 20 ns after the operating point, alters delvto of that group by 20 mV and runs again, and then clears sub3 (code 80) to get the LSB. The decks are copies of the fine bench's run folder with the candidate's fine_unit, nominal tt, 10 ps.

| Finger | f at code 88 | LSB | Shift a finger | Threshold sigma | Sigma of one finger's step |
|---|---|---|---|---|---|
| nfet 0.42/0.2, gate on x0 (first cut) | 943.16 MHz | 287.3 kHz | 0.00106 LSB/mV | 39.2 mV | 0.042 LSB |
| nfet 0.42/0.2, turned round | 877.79 MHz | 285.4 kHz | 0.00131 LSB/mV | 39.2 mV | 0.051 LSB |
| nfet_01v8_lvt 0.42/0.18, gate on x0 | 966.69 MHz | 274.2 kHz | 0.00082 LSB/mV | 19.8 mV | 0.016 LSB |
| nfet_01v8_lvt 0.55/0.15, gate on x0 (chosen) | 945.75 MHz | 278.6 kHz | 0.00077 LSB/mV | 19.0 mV | 0.015 LSB |

The finger turned round was meant to keep its capacitance flat while x0 < vdd - Vth. It is flat there, but x0 crosses vdd - Vth on every falling edge, and the finger moved more than the first cut's. Its junctions on x0 also slowed the ring by 7 %. An accumulation varactor (cap_var_lvt) was not simulated. Its model in libs.ref gives the area term of its maximum capacitance a relative spread of 0.18/sqrt(2·W·L) (W and L in um), 30 % for W = 1, L = 0.18, and the combined models that the decks take hold no cap_var. A larger finger was not tried, because the LSB grows with the finger's area and 240 to 300 kHz leaves only a few percent of room. The lvt finger halves the threshold spread for the same area and keeps the fixed load unchanged.

A first comparison with short mismatch runs (codes 80, 87, 88, 95, 96 and 111 up and back down, 4 periods of ckv at 10 ps, seeds 1 to 3) read 0.03 to 0.37 LSB on every candidate, but the same deck without mismatch read up to 0.94 LSB at 20 ps, so those runs are left out (doc/failures.md).

#### Bench

The bench written for it held band 12 at tt, from the operating point with the ring parked by .ic. The codes run up through both sides of every hand-over (15 and 16, 31 and 32, up to 239 and 240), codes 0 and 255, and every code of unit 5 (80 to 96), then back down the same way, 92 segments in all. A code reached by one step waits 2 ns, a code reached by a jump waits 10 ns, and the first waits 20 ns. Then 8 rising and 8 falling edges of x0 are timed and their frequencies averaged. Each code's frequency is the mean of its two readings, which lie symmetric about the middle of the run, so a linear drift cancels. A step from c to c + 1 is compared with the mean of the other 30 steps from 16k to 16k + 31, k = floor(c/16). The bench prints boundary_dnl_lsb (the worst of the 15 hand-overs), crossed_step_lsb (the worst of the 16 steps of unit 5), drift_lsb and lsb_khz, and every step as an echo line. It fails when a step differs between the two passes by more than 0.1 LSB or the turning code by more than 0.05 LSB, and when any edge is missing. A script wrote the code sources and windows into the deck.

The settings come from nominal runs at tt that timed one period at a time (decode and finger of an earlier step, with the finger turned round). At 10 ps the period-to-period scatter was 0.010 to 0.014 MHz (1 sigma, about 0.04 LSB) on x0 and 0.015 to 0.021 MHz on ckv, and at 20 ps 0.04 to 0.06 MHz on x0 and 0.13 to 0.17 MHz on ckv. After a jump of 16 codes the ring read 0.11 MHz low after 1.7 ns and was within 0.01 MHz after about 7 ns, while a single step settled within two periods. Code 111 held for 30 ns moved by 0.015 MHz between its halves, which the mirrored passes cancel. Timed over 9 or 10 rising edges of x0 a code, the hand-overs 95 to 96 and 111 to 112 read +0.017 and -0.018 LSB, and code 111 read on either side of code 112 agreed within 0.003 MHz.

A reduced copy of the bench (hand-overs 79 to 80, 95 to 96 and 111 to 112 and the 16 steps of unit 5, up and back down, 44 segments and 616 ns, the chosen finger, no mismatch, 30 CPU minutes) read -0.081 to +0.062 LSB on its 18 steps, and its passes differed by up to 0.062 LSB, so it failed its own repeat check. Its differences came in multiples of 0.0104 LSB, because meas had kept each edge time to 7 digits, which is 0.1 ps near 0.5 us and 0.04 LSB on 8 periods. The bench was then changed to take each span of 8 periods with trig and targ, a difference of about 8.6 ns kept to 1 fs. On four windows between 20 and 55 ns of the same deck the two ways differed by 0.11 to 0.90 kHz, the size of the rounding at that time (10 fs). The whole bench has not been run in that form.

#### Range

`signoff sim signoff/pegspread.toml dco --corner tt,ss,ff -j 3` (schematic, the partial filling with the chosen finger, the wire estimates of the floorplan) did not finish. Each corner passed signoff's 30-minute limit, at tt after band 18, at ss after band 17 and at ff after band 16, so range_low, range_high and band_overlap have no figure. The bands that finished give the following (from the run logs, f_high and the upper bands missing).

| Corner | f_low_mhz (band 0, code 256) | Smallest overlap, bands run | Fine range, bands run | Bands run |
|---|---|---|---|---|
| tt | 584.97 | 1.93 % (bands 0 and 1) | 7.1 to 7.2 % | 0 to 18 |
| ss | 513.43 | 2.41 % (bands 0 and 1) | 7.0 to 7.2 % | 0 to 17 |
| ff | 663.32 | 1.64 % (bands 0 and 1) | 7.2 to 7.3 % | 0 to 16 |

The fine range fell from 7.7 to 8.0 % to about 7.2 %, and band 12 at tt now runs from 973.5 to 906.6 MHz.

#### Expected errors

The 8 mismatch samples have not been run. The bench runs 1408 ns, which at 2.7 CPU s/ns without mismatch and about 3.5 with it is 60 to 80 CPU minutes a sample, against the 2.5 of the first cut's bench, and past signoff's 30-minute limit for a run. The fine_matching row cannot be measured until that is resolved.

From the sensitivities above, one finger of the chosen kind carries 0.015 LSB (1 sigma). A hand-over switches one finger, so the worst of 15 hand-overs on 8 samples is expected near three sigma, 0.044 LSB against the 0.1 LSB limit. The carry from 16k + 7 to 16k + 8 switches 15 fingers, 0.057 LSB (1 sigma), which misses the 0.05 LSB aim for every crossed step. A filling unit coded as 4, 4, 4, 2, 1 and 1 would switch at most 7 fingers, 0.039 LSB (1 sigma), and its worst step on 8 samples would still pass 0.05 LSB. Every crossed step within 0.05 LSB needs the largest step near 0.02 LSB (1 sigma), which is a third of the present spread a finger with this coding and a half with the finer one. This finger area cannot give that with the kit's mismatch, so what is left is a larger LSB, a per-step correction in the logic, or a thermometer-coded filling unit at about four times the decode.

## Bands for the drawn core

The first cut's ring, with starving mirrors at 11.25 times the diode and five load fingers on x0, read 983.9 MHz on dco_reach at ss once drawn, and the wiring on x0 also cut the fine range. The bands were recentred on the extracted netlist. Each variant below is a scratch copy of the project with the starving devices and the load changed alike in spice/dco.sp and in the merged extracted netlist of the drawing, so that the check of the netlist against the schematic still held. The first columns are `signoff sim signoff/pegspread.toml dco --corner tt,ss,ff` and dco_reach is `signoff sim signoff/dco.toml dco --corner ss`.

| Mirror ratio, load fingers | f_low_mhz, ff | f_high_mhz, ss | overlap_min_pct, tt / ss / ff | dco_reach, ss |
|---|---|---|---|---|
| 11.25, 4 | 618.7 | 976.0 | 0.97 / 1.40 / 0.88 | 996.3 |
| 12.5, 4 | 692.6 | 1043.9 | 1.27 / 1.68 / 1.05 | 1063.7 |
| 13.75, 4 | 766.9 | 1105.4 | 1.41 / 1.93 / 1.18 | 1124.6 |
| 12.5, 3 | 699.6 | 1057.5 | 1.61 / 2.00 / 1.40 | 1077.5 |

More current raises the lowest band faster than the highest. At ss the top band is short of headroom, so a tenth more current bought 5.7 % on dco_reach and 10.7 % on f_low at ff. A load finger less adds about 1.3 % at the top and 0.35 points of overlap. The first choice, 12.5 and three fingers, met every row at tt, ss and ff in the project's own tree (dco_reach 1082.2 MHz at ss, f_low 707.4 MHz at ff, overlap 1.54 % at ff), but its tables at the crossings missed band_overlap at ss and -40 C with 0.69 % between bands 0 and 1, where the fine range falls to 5.0 %, and left f_low at ff, 125 C and 1.71 V at 780.8 MHz. Both ends bind at the crossings, so the next sweep read them there (`--corner ss --at temp=-40`, `--corner ff --at temp=125 --at vdd=1.71` and `--corner ss`).

| Mirror ratio, load fingers | overlap_min_pct, ss at -40 C | f_low_mhz, ff at 125 C and 1.71 V | f_high_mhz, ss |
|---|---|---|---|
| 12.5, 3 | 0.69 | 780.8 | 1062.3 |
| 12.5, 1 | 1.21 | 798.2 | 1092.3 |
| 12, 1 | 1.13 | 768.5 | 1065.1 |
| 12, 0 | 1.45 | 777.5 | 1081.0 |
| 11.5, 0 | 1.37 | 747.1 | 1052.3 |

The core now has starving mirrors at 12 times the diode (xps at W = 96 um, xns at 48 um, drawn as 10 and 5 fingers of 9.6 um) and no fixed load, so the bank alone sets the fine range against the ring and its wiring. The base leg stays at 16 units. A smaller one would lower the lowest band, which has room at every corner, but it would also raise the lowest band's step from a sixteenth of the current to a twelfth or a fourteenth, and that step sets the smallest overlap.

## Floorplan

The core lies in one line, west to east: the main row with the band DAC, the mirrors and the enable under its routing channel, the ring with the squaring buffer, and the fine bank hanging on x0. The figures below are from the log of `make gds` (build/layout/magic.log), with the origin at the west end of the main row's supply rail.

| Part | x (um) | y (um) | Contents, west to east |
|---|---|---|---|
| Main row, on vss | 0 to 216.9 | -0.3 to 5.7 | xdbase, xsbase, then for bits 4 to 0 the leg, its switch and its dump switch, xsen, xspark, xdsen, xbin4 to xbin0 |
| Main row, on vdd | 218.5 to 254.1 | -0.3 to 5.7 | xbip4 to xbip0, xddiode, xpdiode, xpoff, xpcopy, xenp |
| Main row, on vss | 255.7 to 265.7 | -0.3 to 5.7 | xndiode, xnoff, xenn |
| Channel | 0 to 270.6 | 6.6 to 17.1 | 18 met2 tracks at a pitch of 0.6 um, and six risers that carry pgate, en, vdd, vss, ngate and enb to the ring |
| Ring | 271.9 to 308.1 | -6.6 to 38.8 | five columns: xbuf2p and xbuf2n, xbuf1p and xbuf1n, stage 2, stage 1, stage 0 |
| Fine bank | 311.1 to 381.4 | 12.1 to 20.3 | the x0 strap at y = 16.0 with 10 line slices above it and 10 below |

The core measures 381.1 x 45.5 um (17,333 um2, the sign-off figure dco.area_um2). The west region takes 217 um, because the 47 DAC legs of L = 2 um lie in one line.

### Ring

Each column is one inverter, with its p device above and its n device below a gap of 7.5 um. From the top, a stage column holds the en and pgate lines, xps with its gate row on top, the vdd tap, the vp bar, xpi with its gate row at the bottom, the gap, xni with its gate row on top, the vn bar, the vss tap, xns with its gate row at the bottom, and the ngate and enb lines. The gate rows face the gap, and the met2 drain straps of xpi and xni lie at the far side of each device, 8.1 and 6.0 um from its gate row, so no gate row runs beside the drain strap of another ring node. The output is a met3 line at the column's west end that joins the two drain straps, and the input is a met1 riser at the east end that joins the two gate rows.

The columns run west to east as buffer stage 2, buffer stage 1, stage 2, stage 1 and stage 0, so that x0, x1, x2 and sq each drive the next column west, and x2 also runs back east to stage 0. The gap holds two met2 lanes, lane U at y = 16.0 um and lane L at 13.7 um, 2 um apart and 2 um from the gate rows. Lane U carries sq, x1 and x0 between neighbouring columns and x0 on to the bank, and lane L carries x2 from stage 2 to the buffer and across stages 1 and 0 to stage 0's input. x2 is the only ring node that passes a column, and where two ring nodes meet they cross at right angles on different metals. The hold devices sit at the west end of their stage, under its output line, xhold1 beside xps1 and xhold0 and xhold2 beside xns0 and xns2.

The devices are folded to the finger widths of the table in layout/dco.tcl. xps has 10 fingers of 9.6 um, xpi 4 of 8 um, xni 4 of 6 um and xns 5 of 9.6 um. A first folding with fingers of 4 um in xpi and xni and 4.5 um in xns read 1082.6 MHz on dco_reach at ss in a copy of the schematic with the devices split into their fingers, against 1133.4 MHz unfolded. With fingers of 8, 6 and 9 um the copy read 1129.0 to 1130.8 MHz, one device at a time (`signoff sim` on a scratch configuration with that schematic, `--schematic`, starving mirrors at 11.25 times the diode).

### Fine bank

The bank hangs on x0 in two rows that face each other across the x0 strap, which starts 2 um east of stage 0. A slice is one line: its fingers next to the strap, a vss tap, its n and p inverter devices with one gate row between them, and a vdd tap, with the lower row mirrored. The three devices of a slice share one stripe pitch, so each inverter drain drops in met1 straight onto the fingers' cb bar. One poly bar under the strap takes the gates of both rows and has a contact on every other gate of the upper row. The lines alternate between the rows in the order therm15, therm14, ..., therm0, sub3, ..., sub0, and each line's input rises in met3 from its gate row to a pin 4.3 um above the strap. The pins therefore lie in that order at a pitch of at least 0.8 um, and the lower row's inputs cross the strap in met3. A vss and a vdd line at the east end join the rows' taps to the ring's supply straps, so no supply crosses x0.

### Wire lengths

The lengths are those of the drawn wiring (the wire lines of the log) and include the device straps, gate rows and risers. The fine bank's x0 strap is 68.6 um long. The lengths are from the drawing of commit 9437d55.

| Net | met1 (um) | met2 (um) | met3 (um) |
|---|---|---|---|
| x0 | 75.5 | 25.4 | 22.7 |
| x1 | 6.9 | 14.0 | 22.7 |
| x2 | 13.8 | 33.5 | 22.7 |
| sq | 6.9 | 4.5 | 10.0 |
| ckv | | 3.8 | 15.0 |
| pgate | 7.1 | 128.5 | 85.0 |
| ngate | 3.1 | 65.7 | 33.4 |
| nbias | 109.1 | 171.9 | 38.3 |
| dsum | | 189.8 | 64.7 |

## Layout

layout/dco.tcl draws the core in Magic, in batch. `make gds` runs it (2 s) and writes build/layout/dco.gds with the .mag files beside it, and `make layout` then draws doc/plots/dco_layout.png from the GDS with KLayout. The make target fails when the script stops on an error, when Magic's log holds an error line, or when the GDS is missing.

`make extracted`, which `make build` runs, extracts the drawing with `signoff extract layout/extract.toml dco` and merges its parallel transistors with scripts/merge_parallel.py into build/layout/dco.spice. Both sign-off configurations name that netlist as the core's extraction (`extracted =`), so every bench and the loop simulate it, and signoff checks it against the schematic and against its own extraction's capacitance. Magic lists every finger as a transistor of its own, 1042 against the schematic's 117 devices with m, and that netlist made a dco_reach run at tt take 60.8 s of ngspice against 5.9 s on the schematic. The merge joins the fingers with the same model, gate, body, W and L between the same two nets into one device with m = mult = N, as the schematic writes them, so the kit scales their mismatch as it does there. It turns each finger so that its drain lies on the same net before it sums the junction areas. On the second drawing the merged netlist read 1230.686 MHz on dco_reach at tt against 1230.703 MHz on Magic's own, in 6.1 s. layout/extract.toml names the layout alone, because a configuration that names the merged netlist cannot be read before it exists.

The sizes come from the table at the top of the script, one row a device or a family (xps*, xcp_therm*): model, finger width, length and number of fingers. A size change in spice/dco.sp is therefore a one-line edit there, and the placement follows the widths. The main row's devices come from the kit's generator (magic::gencell) inside their own guard rings, and the script reads their stripes, gate contacts and guard rings back from the written .mag files, as the first drawing did. The ring and the bank are painted by the script: each device is a row of fingers on one diffusion with a li stripe on every contact, a poly gate row with a contact on every gate, and a gate row 0.275 um from n diffusion and 0.32 um from p diffusion. Every wire is painted by the script, and each supply and control reaches the ring on a met3 riser from its channel track.

Every port is labelled on metal in the top cell dco: vdd and vss on the main row's met1 rails, en, nbias and band4 to band0 on their met2 tracks, ckv on the output line of the last buffer column, and therm15 to therm0 and sub3 to sub0 on the met3 pins above the bank, in that order. The array pin in the script keeps the box of each of these pins, so a short between two neighbouring lines is one paint command. tests/faults/dco_therm_short.patch is such a deliberate test bug: it shorts therm7 to therm6 at their pins, and signoff/dco.toml plants it (fault therm_short, built with `make -B gds`) and expects lvs to fail.

### Checks

`signoff run signoff/dco.toml -j 3` on commit 9437d55 ended SIGNOFF PASS in 15 s.

| Check | Result | Time |
|---|---|---|
| drc | pass, no violation in the kit's KLayout deck and in Magic's full rules | 5 s |
| lvs | pass, the layout and the merged netlist against the schematic | 2 s |
| pex | pass, 930.1 fF of wiring | 2 s |
| spec, dco_reach | 1103.1 MHz at ss (1390.7 at tt, 1675.3 at ff), against at least 1000 | 11 s |
| faults | therm_short caught by lvs | 4 s |

### Extracted wiring

The figures are from build/extracted/dco.spice of the same commit, Magic's netlist before the merge. The total adds every capacitor on the net, to vss and to the other nets.

| Net | Floorplan estimate of the first drawing (fF) | Total (fF) | To vss (fF) | Largest couplings (fF) |
|---|---|---|---|---|
| x0 | 20.2 | 57.4 | 20.1 | the 20 cb nets 18.6 in all (1.10 for each unit), vp0 3.95, vn0 3.31, vdd 2.61, x2 2.37, x1 2.04 |
| x1 | 5.8 | 20.2 | 3.9 | vp1 4.01, vn1 3.25, vdd 2.51, x2 2.41, x0 2.04 |
| x2 | 10.3 | 22.9 | 6.1 | vp2 3.95, vn2 3.32, x1 2.41, x0 2.37, vdd 2.34 |
| ckv | 7.0 | 4.1 | 1.5 | vdd 1.49, sq 0.57, enb 0.38 |
| pgate | 14.6 | 63.3 | 7.5 | vdd 22.87, enb 6.84, en 6.08, bandb0 4.20 |
| ngate | 17.5 | 32.6 | 16.9 | enb 5.04, en 2.00, vdd 1.93 |
| nbias | 28.8 | 86.5 | 59.8 | dac4 7.30, dbase 6.46, dac3 4.35 |
| dsum | 23.4 | 60.5 | 8.0 | vdd 15.24, band4 10.89, dac4 4.44 |

The floorplan's estimates stood for the capacitance to vss of a drawing that was later replaced, and they left the couplings out. The drawn x0 carries about as much to vss as its estimate, and its cb share (0.07 fF a finger, between the fingers' x0 gates and their own contact stripes) acts as a fixed load, since the bank lines are static. x1 and x2 carry less to vss than estimated but three to four times their estimates in all. Their couplings of 2.0 to 2.4 fF to another ring node join the input and the output of one stage (x0 and x1 in stage 1, for example), which points to the gates beside the drain stripes inside the folded inverter devices rather than to the lanes, and vp and vn, the stage's own starving nodes, take 3.3 to 4.0 fF each. By the kit's extraction rules (106.13 aF/um2 and 55.27 aF/um for poly), the 68.6 um poly bar under the strap accounts for about 10 fF of x0's capacitance to vss. The first drawing put 69.0, 29.0 and 39.3 fF on x0, x1 and x2.

### Range of the drawn core

The extracted and the schematic core at three codes a corner, from `signoff sim signoff/pegspread.toml dco --corner tt,ss,ff --at mid=1` on commit 9437d55 (the tables under Results) and the same command with `--schematic`, and dco_reach from `signoff run signoff/dco.toml` and `signoff sim signoff/dco.toml dco --corner tt,ss,ff --schematic`.

| Corner | Point | Schematic (MHz) | Extracted (MHz) | Extracted against schematic |
|---|---|---|---|---|
| tt | band 0, code 256 | 715.5 | 605.0 | 0.846 |
| tt | band 16, code 128 | 1237.6 | 1063.6 | 0.859 |
| tt | band 31, code 0 | 1607.7 | 1384.0 | 0.861 |
| tt | dco_reach | 1615.1 | 1390.7 | 0.861 |
| ss | band 0, code 256 | 626.4 | 523.3 | 0.835 |
| ss | band 16, code 128 | 1014.6 | 867.8 | 0.855 |
| ss | band 31, code 0 | 1261.9 | 1082.2 | 0.858 |
| ss | dco_reach | 1284.8 | 1103.1 | 0.859 |
| ff | band 0, code 256 | 809.9 | 698.9 | 0.863 |
| ff | band 16, code 128 | 1495.8 | 1298.1 | 0.868 |
| ff | band 31, code 0 | 2013.0 | 1744.2 | 0.866 |
| ff | dco_reach | 1936.5 | 1675.3 | 0.865 |

The drawn core runs at 0.84 to 0.87 of its schematic, a little less in the lowest band, where the fine bank is full and x0 is heaviest. The schematic no longer carries a fixed load or wire estimates, so it reads 809.9 MHz in the lowest band at ff, above the 796 MHz of range_low, while the drawn core, which every bench simulates, reads 698.9 MHz there. The second drawing with the first cut's ring, before the bands were recentred, read 1230.7, 983.9 and 1473.2 MHz on dco_reach at tt, ss and ff against 1411.3, 1133.4 and 1678.1 MHz on its schematic (0.87), and 1147.8 MHz at ss with the capacitors of x0, x1 and x2 taken out of its netlist.

### First drawing

The first drawing (one row of generator devices under one channel, with the bank of layout/fine_bank.tcl above it) drew the partial-filling bank, five finger groups and a decode per unit, which the schematic no longer carries. Its ring read 0.84 of its schematic on dco_reach (874.1 MHz at ss), because the folded ring devices ran a met1 gate bar 0.16 um beside the met2 drain strap of another ring node and the ring nodes shared a channel at a 0.6 um pitch, which put 69.0, 29.0 and 39.3 fF on x0, x1 and x2. Its floorplan's wire estimates and the loop bench with them in the schematic (model_agreement 22.42 % at ss) are recorded in 'Design failures', DCO layout. For the range, its notes proposed a starving mirror ratio of 13.5 in place of 11.25, which the sweep under Bands for the drawn core replaced.

## Testbenches

| Bench | Figures |
|---|---|
| benches/dco.sp | f_low_mhz, f_high_mhz, overlap_min_pct, with startup_ns, f_fixed_mhz and dco_mw at band 11, code 96, and every band at codes 0 and 256 (and 128 with mid=1) as echo lines |
| benches/fine.sp | boundary_dnl_lsb, drift_lsb |
| benches/band_step.sp | band_step_error_pct, enable_step_error_pct, nbias_kick_mv |
| benches/dco_reach.sp | f_high_mhz of the DCO alone at band 31, code 0, from 15 uA into a diode of the bias block's reference size, ckv loaded by 40 fF (signoff/dco.toml, row dco_reach) |
