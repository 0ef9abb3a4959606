# Bias

The bias makes the DCO's DAC reference current as the sum of two currents with opposite temperature slopes. A beta multiplier (xm1, xm2 with K = 4, xr on res_high_po) gives about 9.5 uA at tt, rising with temperature. Its PMOS mirror also biases xma, whose gate-source voltage is held across xr3 by the follower xmb, so a VGS/R current of about 5.3 uA, falling with temperature, flows in xp4. Copies of both currents are summed 1:1 into the W = 2, L = 2 reference diode xmd, whose gate drives nbias through the filter. A second copy of the sum sets a wide NMOS mirror (xmw, xmn) that pulls the same current out of the W = 4, L = 2 PMOS diode xmp for pbias.

The split is set so that the reference rises by about +0.14 %/K, because a ring starved by a constant current slows as it warms. With spice/dco.sp as committed when this was run, band 16 at fine code 128 drifted by -0.106 %/K (tt), -0.090 %/K (ss) and -0.101 %/K (ff) from -40 to 125 C with a flat reference, and by -0.023, -0.015 and -0.013 %/K with this one. The slope is trimmed by the length of xr3, and at this point it moves by about +0.0007 %/K per micrometre.

The PMOS mirrors are lvt devices with L = 4, because a regular pfet needs about 1.2 V of source-gate voltage at these currents and leaves the beta multiplier without headroom at 1.71 V and -40 C.

## Filter and fast settling

Each output has a low-pass filter made of a res_xhigh_po resistor (about 740 k) and a MOS capacitor (about 3 pF). On its own capacitance the nbias corner lies between 62 and 82 kHz over the corners, and the DAC gates on nbias lower it further. The capacitor is kept small because the reference current alone charges it after power-up.

While fast is high, an nfet shorts each filter resistor. The nbias switch is an lvt device with W = 8, because at 0.9 V its body effect leaves a regular device almost off at ss and -40 C. When fast falls, each switch's channel and overlap charge would land on its filter capacitor, and the 740 k resistor holds such a step for microseconds. With the DCO at band 12, code 79 and en high, dropping fast moved nbias by -1.58 mV (tt), -1.42 mV (ss) and -1.90 mV (ff) 50 ns after the edge, and the DCO ran 0.54 % slow at 0.1 us (tt). With an ideal switch in place of xswn the step was -0.002 mV, and with xswn at half width it halved, so the switch's charge is the whole cause.

A dummy nfet with source and drain on nbias (xdmn) therefore takes the charge back, and xdmp does the same on pbias. A chain of four inverters drives both switches (swgate) and a fifth drives both dummies (dumgate). The dummies turn on only after the switches are off, because dumgate rises as swgate falls through about 0.9 V, where xswn is far off (1 uS at 1.37 V, tt) and xswp is already above 1 Mohm.

A half-width dummy cancels the overlap charge and half of the channel charge. The filter capacitor is much larger than the capacitance at nd, though, so it takes a little more than half of the switch's channel charge, and more of it as the switch's gate edge slows. That is why the chain gives the switches a sharp edge of their own (about 40 ps at tt, from the W = 2 last stage) whatever the edge on the fast pin, and why the dummies are a little over half of their switches (xdmn W = 4.25, xdmp W = 1.06).

| Fall time at the fast pin | 100 ps | 5 ns |
|---|---|---|
| nbias, tt | +0.016 mV | +0.011 mV |
| nbias, ss | +0.044 mV | +0.043 mV |
| nbias, ff | -0.116 mV | -0.122 mV |

These are nbias 50 ns after the edge. pbias moved by -0.016, +0.065 and -0.036 mV at tt, ss and ff with the 100 ps edge. The figures in this section are from ngspice decks with the band_step bench's corner headers, the bias block and the DCO at band 12, code 79 with en high (schematic, 5 ps step, 60 ns runs), with fast driven through 1 kOhm. Run for 160 ns with a 5 ns fall at the pin, the DCO error at 0.1 us after the release was -0.051 % at ff and +0.052 % at ss (1191.68 and 835.62 MHz against the bench's held runs), against -0.048 % and +0.052 % in the bench.

Without the chain, with the dummies driven from an inverter on the pin, the release moved the DCO by -0.118 % with a 1 ns fall and -0.148 % with a 5 ns fall at ff, against -0.040 % with the bench's 100 ps edge.

The dummies add junction leakage to nbias, which flows through xrn. With fast low, nbias sits 0.17 mV below nd at ss (125 C), against 0.08 mV without the dummies. This offset appears as a slow drift after the release and is part of the ss figure of the band_step bench. At tt the operating point of nbias moved by less than 2 uV and that of pbias by less than 1 uV.

## Start-up and power-down

While ng is low, the weak pull-up xsup holds su high and xkick pulls pg toward ng. Once the core conducts, xsdet pulls su low and xkick turns off. The pull-up then draws 0.54 uA at tt. With the start-up device tied to the wrong rail (kick gate to vss, or pull-up gate to vdd), the testbench at tt stays in a state below 1 uA per reference and exits with an error.

When en is low, pg, pc and pd are pulled to vdd and ng, nb, nw and nbias to vss, so the DAC is off. Note that nb must be pulled down too, since a floating nb keeps xmb conducting through xr3. In a transient that drops en for 10 us and raises it again with fast high for 1 us, the block drew 0.09 nA while off at tt (0.03 nA at ss and -40 C, 82 nA at ff, 125 C and 1.71 V), and the DAC current was back within 2 % 0.86 us after en rose at tt (0.97 and 0.86 us at the two crossings).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| en | input | high = on |
| fast | input | high = filter resistors shorted |
| nbias | output | gate of the W = 2, L = 2 nfet reference diode, through the filter |
| pbias | output | gate of the W = 4, L = 2 pfet reference diode, through the filter |

## Testbench

benches/bias.sp ramps the supply from 0 to vdd in 1 us through 1 ohm. en follows vdd through 1 k, and fast is driven through 1 k, high during the ramp and for 1 us after it, then falls in 1 ns. nbias is loaded by 200 reference-sized nfets (W = 2, L = 2) feeding a PMOS diode. They carry about 3 mA at tt, as a DAC that mirrored nbias straight into the ring current would, which is a heavier load than a two-stage mirror. pbias is loaded by a 4:1 PMOS mirror.

| Figure | Definition |
|---|---|
| settle_us | time from the ramp's end after which the DAC load current stays within ±2 % of its final value (0 when it was already inside at the ramp's end) |
| iref_ua | DAC load current over 200, averaged from 25 to 26 us |
| release_step_pct | change of the DAC current across the release of fast, in % of final |
| power_uw | supply power of the bias alone at the end of the run |

The deck exits with an error when the reference is below 5 uA, when no crossing of the band is found, or when the current is still outside the band 2 us before the end.

## Results

All figures are from the schematic. The corner columns come from `signoff sim signoff/pegspread.toml bias --corner C`, the crossings from the same command with `--at temp=-40` (ss) and `--at temp=125 --at vdd=1.71` (ff).

| Figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| settle_us | 0.68 | 0.85 | 0.52 | 0.84 | 0.64 |
| iref_ua | 14.7 | 14.1 | 16.0 | 11.3 | 20.5 |
| release_step_pct | +0.036 | +0.18 | +0.005 | +0.16 | +0.026 |
| power_uw | 142 | 132 | 159 | 101 | 194 |

The rows are from the bias block with its dummy switches and their drive. At ss and at ss, -40 C release_step_pct is mostly the bias still settling when fast falls 1 us after the ramp, and in a scratch copy of the testbench with an ideal switch in place of xswn it read +0.14 % and +0.09 % there. The crossings with the passives swapped against the transistors were not run again after the dummies. The limit on settle_us is 2 us at every corner. With a 100 us ramp (`--at tramp=100e-6`) the bias started and settled before the ramp ended at ss and -40 C, at ff, 125 C and 1.71 V, and at tt. The testbench also ran on eight samples of the tt mismatch models at -40 C and 1.71 V, where settle_us was 0.70 to 0.73 and iref_ua 12.3 to 13.6.

Reference current against temperature, iref_ua from `--at temp=-40,27,125` at each corner:

| Corner | -40 C | 27 C | 125 C | Slope |
|---|---|---|---|---|
| tt | 13.20 | 14.72 | 16.74 | +0.146 %/K |
| ss | 11.33 | 12.54 | 14.11 | +0.135 %/K |
| ff | 16.01 | 18.10 | 20.94 | +0.165 %/K |

With the passives crossed against the transistors, iref_ua was 21.6 (ss transistors, low R and C, 125 C, 1.71 V) and 11.0 (ff transistors, high R and C, -40 C, 1.89 V), which is the widest spread we found. Those two runs were made with ngspice on local copies of the corner headers with the resistor and capacitor corners swapped. They settled in 0.82 and 0.65 us, with release steps of -0.01 and -0.67 %.

## Small-signal figures

These come from ngspice .op, .ac and .noise runs on the schematic outside the testbench.

| Figure | Value |
|---|---|
| nbias capacitance, block alone | 3.0 pF (tt), 2.99 to 3.07 pF over the corners |
| nbias capacitance with the 200-unit DAC | 8.0 pF (tt) |
| nbias filter corner, block alone | 70 kHz (tt), 62 kHz (ss), 82 kHz (ff) |
| nbias filter corner with the 200-unit DAC | 27 kHz (tt) |
| reference diode current from 1.71 to 1.89 V | +1.4 % (tt) |
| pbias diode current against the nbias diode | -1.4 % (tt), -3.1 % (ss, -40 C), -3.2 % (ff, 125 C, 1.71 V) |
| nbias noise at 10 kHz, 100 kHz, 1 MHz | 256, 32, 2.0 nV/sqrt(Hz) (tt) |
| nbias noise, 10 kHz to 25 MHz | 32 uV rms (tt) |
| gm/Id of a DAC unit | 5.2 /V (tt) |

The noise is an estimate from .noise, since the devices are silent in a transient. Times gm/Id, 32 uV is a relative DAC current noise of 1.7e-4 rms. We turned the .noise spectrum into jitter assuming the DCO frequency follows the reference current 1:1 and a second-order type-2 loop with a 2 MHz corner and a damping of 0.707. That gives 2.2 ps rms from 10 kHz to 25 MHz at 1 GHz, against 3 ps in the jitter budget, and the estimate should be redone with the real loop and the DCO's measured sensitivity.

Over eight mismatch samples at tt, the reference diode current at 25 C ranged from 14.4 to 15.2 uA, and its slope from -40 to 125 C from +0.135 to +0.148 %/K.

## Notes for the DCO

- The DAC should mirror nbias with devices of the reference's width where the ratio matters. In our DC runs, a W = 8 mirror carried 12.6 % more current per micrometre than the W = 2 diode, because of the narrow-width threshold shift.
- A charge Q kicked into nbias moves it by Q over the node capacitance and then decays through the 740 k resistor, so a kick lasts several microseconds. The DAC bits should therefore switch the mirror drains and never the gates.
- With a DAC of 55 units of W = 1 and drain switches, as in an early DCO draft, a band change from 15 to 16 at tt kicked nbias by 7.4 mV. The DAC current was 0.16 % off its final value 1 us later and 0.03 % after 5 us, against a band step of 2.5 %.
- Over the corners, the crossings and the passive crossings the reference spans 11.0 to 21.6 uA, so the bands must cover that on top of the ring's own spread.
