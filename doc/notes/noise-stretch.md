# Noise: stretch rows at the fast corner

The stretch rows hold the 0.1 to 10 Hz output noise to 15 uVrms in both modes. On the extracted core the landed circuit gave 17.0 uVrms in low-power mode and 15.4 uVrms in fast mode at the fast corner (ff, 3.6 V, 85 C, bcs passives), 11.6 and 10.2 uVrms at tt and 8.1 and 7.1 uVrms at slow.

## Ranking

We ran a copy of the noise bench deck that writes ngspice's per-device output spectra (the noise1 plot, every onoise vector) after each mode's .noise, with the Sparse solver as in the bench. Each device's spectrum was squared and integrated over 0.1 to 10 Hz, as a power law between the 20-per-decade points, and the devices were summed by block. The sum of all devices equals the bench's onoise_total within 0.01% in every run. The per-device totals of ngspice's noise2 plot were not used. The deck ran through `tools/bench.py` (its `run()` with the deck copy and `core=build/layout/vref_core.extracted.spice`), so the figures are from the extracted core with the other blocks as schematics.

| block, uVrms at VREF | fast, low-power | fast, fast | tt, low-power | tt, fast |
|---|---|---|---|---|
| input pair | 10.78 | 12.45 | 7.16 | 7.94 |
| nMOS mirror (with its fast-mode switches) | 12.19 | 7.63 | 8.06 | 4.88 |
| core resistors | 4.61 | 4.61 | 4.03 | 4.03 |
| of which RC1 and RC2 | 3.90 | 3.90 | 3.26 | 3.26 |
| of which R1, R2 and trim units | 1.90 | 1.90 | 1.74 | 1.74 |
| of which the divider | 1.55 | 1.55 | 1.58 | 1.58 |
| npn array and sense unit | 1.32 | 1.32 | 1.41 | 1.41 |
| bias with the VCAS generator | 0.15 | 0.16 | 0.14 | 0.15 |
| second stage, pull-ups and Cc, Rz | 0.06 | 0.06 | 0.03 | 0.03 |
| tail | 0.03 | 0.03 | 0.02 | 0.02 |
| cascodes, start-up, trim switches and inverters, mode ramps | under 0.02 | under 0.02 | under 0.02 | under 0.02 |
| total | 16.97 | 15.37 | 11.60 | 10.25 |

- The pair and the mirror carry 92% of the noise power in low-power mode at the fast corner and 90% in fast mode.
- Both grow by a factor of 1.5 from tt to fast, the same for the pair and the mirror, so the growth is the noise gain G rather than the devices. VT in G's numerator rises by 19% at 85 C, and the bcs rhigh lowers IC·RC in its denominator.
- The mirror leads in low-power mode. In fast mode its units carry five times the current at five times the area, so it falls, while the pair at five times the current moves towards moderate inversion and gets noisier.
- The core's own resistors and the npn array set a floor of about 4.8 uVrms at the fast corner. Everything else is negligible.

## Change

The mirror's units got rhigh source degeneration: one 135 kOhm strip (0.5 by 41.5 um) under each always-on unit, and four in parallel under each group of four fast units, so that every unit sees the same drop. Degeneration divides the mirror's flicker current by 1 + gm·R. The tail is VT·ln 8 over the bias's rhigh resistor, and the mirror runs in weak inversion, so gm·R is a ratio of two rhigh values and holds over temperature and the rhigh corners. An operating point on the extracted core gave gm·R of 1.12 to 1.27 and drops of 32 to 54 mV over the three corners in both modes. XMN2 is not degenerated, to keep the second pole where it was.

The fast-mode switches XSA and XSB went from 4 to 3 um, because the degeneration made both the change to fast mode and the fast-mode start-up at the slow corner sensitive to how fast the fast units turn on (see below).

The same ranking after the change (same deck copy, extracted core):

| block, uVrms at VREF | fast, low-power | fast, fast | tt, low-power | tt, fast |
|---|---|---|---|---|
| input pair | 10.79 | 12.46 | 7.16 | 7.94 |
| mirror transistors and switches | 4.85 | 3.21 | 3.22 | 1.93 |
| degeneration strips | 2.16 | 1.37 | 1.25 | 0.78 |
| core resistors | 4.61 | 4.61 | 4.03 | 4.03 |
| npn array and sense unit | 1.32 | 1.32 | 1.41 | 1.41 |
| everything else | under 0.13 | under 0.13 | under 0.12 | under 0.12 |
| total | 12.95 | 13.80 | 9.03 | 9.25 |

The mirror's transistors fell by a factor of 2.5, a little more than 1 + gm·R, and the strips' own rhigh flicker adds back a little. Fast mode at the fast corner is now set by the pair, which a larger area would only reach through the sizing.

Neither the core nor the sizes changed. `make rebuild` gives the committed `circuit/amp_sizes.spice` again (G 1.577, pair 61.5 um, mirror 72 um), so the layout stays as it is.

## Tried and not kept

- A lower pair-and-mirror line in the sizing. At 8 uVrms the sizing gives a pair of 95 um and a mirror of 108 um, at 7.5 uVrms 107.5 and 121.5 um. A copy of the extracted core with the pair's fingers widened (no new drawing) gave 13.72 and 12.09 uVrms (8 uVrms) and 12.94 and 11.34 uVrms (7.5 uVrms) at the fast corner in low-power and fast mode. But the sizing's tests fix the 10 uVrms line: a line of 7.6 uVrms fails two of them (equal devices at 45 um, a noisier mirror at 67 um). The line stays at 10 uVrms. The sizing then holds the pair and mirror to 10 uVrms at the typical operating point whatever G is, so a higher IC·RC alone would only shrink the devices.
- Degeneration of 270 kOhm (one divider unit, gm·R near 2.3) gave 12.34 and 13.56 uVrms at the fast corner, but the change to fast mode stepped VREF by 21.7 mV there with 4 um switches. Switch widths of 1, 2, 2.5, 3, 5, 6 and 16 um gave 36.5, 18.1, 17.4, 18.3, 25.8, 30.2 and 53.2 mV, against the row's 12 mV. With the switch between the units and the resistors instead of below the resistors it was 23.6 mV.
- A longer XMN2 (3 and 2 times the mirror's length instead of a quarter), to bring OUTB to OUTA's level with the 270 kOhm degeneration, stepped VREF by 71.5 and 44.5 mV.
- With the 135 kOhm degeneration, the switch width sets the mode step at the fast corner and the fast-mode start-up at the slow corner (function bench and a one-case copy of the startup bench, extracted core):

| XSA, XSB | mode step, fast | start-up, fast mode, slow |
|---|---|---|
| 2 um | 9.29 mV | 39.49 us |
| 2.5 um | 9.32 mV | 40.34 us |
| 3 um (kept) | 9.98 mV | 39.12 us |
| 3.5 um | | 39.12 us |
| 4 um | 12.46 mV | 40.41 us |

Some of these runs were made before the 2 fF wire loads on DA and DB were added. The start-up figure is the last time VREF leaves the 0.5% window. In fast mode the extra units only come in once LPB ramps up after the kick, and VREF dips by about 75 mV near 34 us at the slow corner whatever the switches. With degeneration the recovery rings further (overshoot of 11 mV against 5 mV on the landed circuit), so the window is left for the last time at 39 to 40.4 us instead of 37.9 us, and the figure jumps with small changes. 100 kOhm of degeneration with 3 um switches gave 39.25 us.

## Results

`signoff sim signoff/vref.toml dc noise iq psrr startup loop function line --corner C` on the extracted core (the amplifier, bias and start-up as schematics):

| row | tt | slow | fast | landed, worst |
|---|---|---|---|---|
| noise, low-power | 9.03 uVrms | 6.44 uVrms | 12.95 uVrms | 16.97 uVrms, fast |
| noise, fast | 9.25 uVrms | 6.44 uVrms | 13.80 uVrms | 15.37 uVrms, fast |
| VREF, code 8, 27 C | 1.2058 V | 1.2131 V | 1.2014 V | |
| supply current, low-power and fast (tt only) | 3.89 and 13.49 uA | | | 3.89 and 13.5 uA |
| rejection at 100 Hz, low-power and fast | 89.5 and 89.0 dB | 88.5 and 88.3 dB | 86.7 and 85.6 dB | |
| start-up, low-power and fast | 31.3 and 29.4 us | 41.0 and 39.1 us | 27.7 and 25.5 us | 39.8 and 37.9 us, slow |
| phase margin, low-power and fast | 76.9 and 78.3 deg | 67.7 and 69.3 deg | 84.9 and 89.0 deg | 73.7 and 72.8 deg, slow |
| settled error through the mode changes | 0.48% | 0.77% | 0.03% | |
| start-up with +3 and -3 mV, 10 ms ramp, dip | 31.5, 31.1, 0, 9.4 us | 41.0, 40.8, 0, 11.5 us | 27.8, 27.7, 0, 8.0 us | |
| supply step dip and recovery | 15.0 mV, 3.7 us | 21.5 mV, 5.6 us | 15.2 mV, 3.0 us | 23.6 mV, 10.4 us, slow |
| mode step | 7.2 mV | 6.9 mV | 10.0 mV | 9.2 mV, fast |

Every row is met. The worst stretch figure is 13.80 uVrms, fast mode at the fast corner, where the pair alone gives 12.45 uVrms. The noise runs give 12.95 and 13.80 uVrms at the fast corner against 16.97 and 15.37 before. The degeneration lowered the phase margin at slow by about 6 deg in low-power mode and 3.5 deg in fast mode, and took the supply step at slow from 23.6 to 21.5 mV.

Note that the startup bench's offset cases put 3 mV on XMNB's threshold. With gm·R near 1.15 that is about 1.7 mV at the input now, rather than the 3.6 to 3.8 mV that the bench states.

The pair, the core and the sizes are unchanged, but the amplifier's systematic offset moved VREF by up to 0.4 mV, so the trim bench ran again on the extracted core (`signoff sim signoff/vref.toml trim --corner slow,fast --samples 0` and `--corner tt --samples 30`):

| trim bench | tt | slow | fast | 30 samples, tt |
|---|---|---|---|---|
| code | 7 | 4 | 8 | 1 to 13, no end code |
| box coefficient | 7.26 ppm/C | 7.97 ppm/C | 6.64 ppm/C | 6.25 to 8.85 ppm/C, worst sample 9 |

Before the change these were 7.52, 7.54 and 6.13 ppm/C at codes 7, 4 and 8, and 5.8 to 8.7 ppm/C over the samples.
