# DCO

The DCO is a three-stage ring of current-starved inverters. Every stage has an lvt PMOS and an lvt NMOS inverter device (L = 0.35 and 0.3) between a starving PMOS and a starving NMOS (L = 0.5). The starving devices mirror the band current, which the 5-bit DAC makes from nbias. The DAC has a base leg of 16 units and binary legs of 1 to 16 units, each unit a W = 0.5, L = 2 nfet, so a unit carries about a quarter of the bias reference. The DAC current flows into the lvt PMOS diode xpdiode and, through the 1:1 copy xpcopy, into the NMOS diode xndiode. The ring's starving devices are 11.25 times these diodes.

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

All figures are from the schematic with the real bias block, with ckv loaded by a 40 fF estimate of the TDC input buffer, the counter clock inputs and the output buffer, and every control driven through 1 kOhm. The band table comes from `signoff sim signoff/pegspread.toml dco` at each corner or crossing.

| Corner | f_low_mhz (band 0, code 256) | f_high_mhz (band 31, code 0) | overlap_min_pct | Fine range | 1.000 GHz at |
|---|---|---|---|---|---|
| tt | 628.8 | 1444.4 | 2.56 | 7.9 to 8.3 % | band 11, code about 96 |
| ss | 548.4 | 1133.9 | 3.07 | 7.7 to 8.2 % | band 22, code about 109 |
| ff | 713.0 | 1809.6 | 2.20 | 8.0 to 8.5 % | band 6, code about 112 |
| ss, -40 C | 574.6 | 1215.1 | 1.56 | 6.0 to 6.3 % | band 19, code about 103 |
| ff, 125 C, 1.71 V | 785.5 | 1460.7 | 3.69 | | |
| tt, -40 C | 639.9 | 1497.7 | 2.18 | | |
| tt, 125 C | 631.6 | 1346.9 | 3.09 | | |

The bands rise monotonically at every corner, and the smallest overlap is always between bands 0 and 1, where a band step is the largest share of the frequency. The codes for 1.000 GHz are interpolated linearly between codes 0 and 256 of the band. Note that at ff, 125 C and 1.71 V band 0 with the fine bank full is only 1.3 % below 796 MHz.

At tt, band 11 with fine code 96 runs at 998.0 MHz, and the DCO draws 1.565 mA (2.82 mW) from its own supply there. At the same code the frequency is 1015.7 MHz at -40 C and 984.6 MHz at 125 C (`--corner tt --at temp=-40,125`), a drift of -0.019 %/K over the whole range with the bias block's own temperature slope. The mean fine LSB at band 12 is 357 kHz near code 16 and 299 kHz near code 128, so the gain at 1 GHz is about 0.3 MHz per LSB. The ring starts 5.99 ns after en rises at tt (first ckv edge above 90 % of vdd), 6.99 ns at ss, 4.92 ns at ff, 8.26 ns at ss and -40 C, and 4.61 ns at ff, 125 C and 1.71 V.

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
| benches/dco.sp | f_low_mhz, f_high_mhz, overlap_min_pct, with startup_ns, f_fixed_mhz and dco_mw at band 11, code 96, and every band at codes 0 and 256 as echo lines |
| benches/fine.sp | boundary_dnl_lsb, drift_lsb |
