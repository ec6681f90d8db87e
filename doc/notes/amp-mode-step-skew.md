# Amplifier: the mode step against the skew of its two ramps

Over 20 fixed-seed mismatch samples the mode step (10.0 mV nominal at the fast corner) reached 30.3 mV at fast and 31.3 mV at slow, because mismatch moves the pMOS fast units' switching a few hundred nanoseconds against the mirror's. We first looked for an order of the two ramps that mismatch could not reverse.

## What the skew does

We scaled both of LPD's starved sources (XIDCP, XIDCN) by a factor k against LPB's, which moves every pMOS switching event by a fixed share of its ramp, later for k below 1 and earlier above it. Function bench, extracted core, amplifier and bias as schematics (`tools/bench.py function --corner C --core build/layout/vref_core.extracted.spice` on copies of the amplifier), 1.2 pF ramps, worst step of each change in mV:

| k | tt to low-power, to fast | slow | fast |
|---|---|---|---|
| 0.70 | 16.9, 19.7 | 13.2, 18.1 | 20.5, 17.2 |
| 0.85 | 9.3, 11.3 | 9.6, 15.7 | 9.0, 11.5 |
| 1.00 | 1.6, 7.2 | 4.3, 6.9 | 2.1, 10.0 |
| 1.15 | 11.4, 22.6 | 13.4, 16.8 | 8.7, 27.3 |
| 1.40 | 19.1, 36.9 | 21.4, 23.0 | 14.5, 51.5 |

The step is least with the two ramps together and grows with skew in either direction, steeper when the pMOS units lead. An LPD driven from LPB (the pMOS units switching about 9 us after the nMOS units on both changes) gave 18 to 44 mV, like the XDET attempt in the note on the mode step. A designed order therefore costs more step than the mismatch does, and was not kept.

## What was kept

The step per unit of skew falls when the ramps are slower, and the skew falls with the mismatch of the ramp sources. Both ramp caps grew from 1.2 to 2.4 pF (40 by 40 um), and the five starved sources and the SN diode from 2 by 4 um to 4 by 8 um, which halves their sigma. With 2.4 pF the step is 5.2, 5.8 and 9.4 mV at tt, slow and fast (worst change, same bench), and k of 0.85 and 1.15 give at most 11.5 and 20.2 mV against 15.7 and 27.3 mV at 1.2 pF. A mode change now takes about 20 us to settle within 1 mV at the slow corner. Whether every mismatch sample now stays within 12 mV is what the row `mode_step_mismatch` (10 samples at slow and fast) shows.
