# Core: npn mismatch outruns the trim

The first core had four npn13G2 instances on each of the nine sites (Q1 of 4, Q2 of 32). Over 30 fixed-seed mismatch samples at typical the trim bench chose codes over the whole of 0 to 15 (4.95 codes one sigma), and 7 samples took an end code, at 9.1 to 46.5 ppm/C against 6.3 to 8.9 ppm/C for the others (`signoff sim signoff/vref.toml trim`, typical, schematic).

## Cause

The kit's mismatch card draws one area factor, agauss(1, 0.1), for every npn13G2 instance whatever its Nx. We split the draw by the kit's own mismatch sections on the trim bench at typical, with the 4-unit core and seeds 1 to 10. In one set only `hbt_typ_mismatch` was on. In the other the MOS, resistor and capacitor sections were on (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`) and the npn was typical. The decks were those of the signoff run with only the `.lib` sections and the seed changed. A seed draws different numbers in the two sets, so the sets compare as spreads, not sample by sample.

| seed | npn only: code | tc_ppm | MOS, resistors, capacitors: code | tc_ppm |
|---|---|---|---|---|
| 1 | 5 | 8.21 | 7 | 7.21 |
| 2 | 7 | 6.72 | 8 | 6.86 |
| 3 | 0 | 10.73 | 8 | 7.00 |
| 4 | 6 | 7.39 | 7 | 7.34 |
| 5 | 6 | 7.13 | 6 | 6.46 |
| 6 | 14 | 7.15 | 8 | 6.73 |
| 7 | 0 | 8.04 | 8 | 7.03 |
| 8 | 5 | 7.57 | void | |
| 9 | 7 | 6.68 | 9 | 8.45 |
| 10 | 9 | 8.52 | 7 | 7.34 |

The npn draw alone spreads the code by 4.1 codes (one sigma) and reaches both ends, while the MOS and resistor draws spread it by 0.9 codes around the nominal code 8. Seed 8 of the second set was voided by the bench because code 8 left the running reference at one temperature.

## Fix

Each site now holds 16 units (Q1 of 16, Q2 of 128), every unit its own instance so that the layout places it by name, which averages the area draw over four times as many instances. The trim unit grew with R2 (see the note on the zero-TC point), so a code is now 0.55% of R2.

The same split on the 16-unit core, seeds 1 to 10 at typical:

| seed | npn only: code | tc_ppm | MOS, resistors, capacitors: code | tc_ppm |
|---|---|---|---|---|
| 1 | 9 | 7.45 | 9 | 6.80 |
| 2 | 10 | 6.74 | 8 | 7.74 |
| 3 | 6 | 8.23 | 9 | 6.12 |
| 4 | 7 | 8.60 | 9 | 6.60 |
| 5 | 8 | 7.55 | 8 | 8.08 |
| 6 | 14 | 7.25 | 9 | 6.60 |
| 7 | 11 | 8.15 | 10 | 6.33 |
| 8 | 11 | 7.19 | 11 | 6.66 |
| 9 | 8 | 6.66 | 8 | 6.72 |
| 10 | 7 | 7.56 | 10 | 7.32 |

The npn draw now spreads the code by 2.4 codes of 0.55% (1.3% of R2) against 4.1 codes of 0.51% (2.1%) before, and the MOS and resistor draws by 1.0 code.

Over the same 30 seeds at typical the codes run from 1 to 14 (2.74 codes one sigma, about 1.5% of the PTAT term against 2.5% before), no sample takes an end code, and the box coefficient after trim is 6.0 to 8.7 ppm/C, worst at sample 28 (`signoff sim signoff/vref.toml trim --samples 30`, typical, schematic). The spread is near the trim reach, so a future change that shrinks the trim range or biases the codes should be checked against these samples.
