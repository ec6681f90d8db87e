# Core: the zero-TC point moves with the npn density

Moving from 4 to 16 units a site lowers the current of each npn unit fourfold (about 31 nA in Q1 and 3.9 nA in Q2 at typical), and the sense unit now adds a sixteenth of Q1's current to R2 instead of a quarter.

## Cause

Both changes lower VB at the old R2. VBE1 falls by about VT·ln 4 (36 mV), and R2 carries 2.06 instead of 2.25 times IC, so the PTAT term falls by about 8%. With the 16-unit core and the old R2 the dc bench gave 1.1182 V at code 8 and voided its run (typical, schematic). The zero-TC VB itself stays near 1.04 V, because a lower VBE needs a larger PTAT term by the same amount.

## Fix

R2 grows by 18%, from 13 units of 104.8 um plus 28 um to 15 units of 104.8 um plus a centring strip (XR2P), all 1 um wide rppd. The trim units grow with it from 7.45 to 9.4 um, 0.55% of R2, so the 16 codes span about ±4.1% of the PTAT term. The divider is unchanged (Ra/Rb of 2/13 rhigh units, 470 kOhm Thevenin), because VB at the zero-TC point did not move.

XR2P was set on the trim bench at typical and then shortened by one trim unit, because the 30 mismatch samples chose codes about one lower than the nominal core. It is 57.9 um.

| trim bench | tt | slow | fast |
|---|---|---|---|
| code | 9 | 6 | 11 |
| tc_ppm | 6.58 | 8.32 | 7.21 |
| range_mv | 44.9 | 44.8 | 45.0 |
| end_code | 0 | 0 | 0 |

| dc bench, code 8, 27 C | tt | slow | fast |
|---|---|---|---|
| vref_v | 1.1980 | 1.2053 | 1.1936 |

Both tables are from `signoff sim signoff/vref.toml trim|dc --corner ...` on the schematic (trim with `--samples 0`). The operating point at typical gives IC of 0.509 uA in Q1, RC of 652 kOhm (IC·RC of 0.33 V), R1 of 108 kOhm and an effective R2 of 454 kOhm, so R2/R1 is 4.2, and `make size MODE=lp` takes a noise gain G of 1.556 from it. The pair grows from 53 to 60 um and the mirror from 62 to 70 um, both 4 um long.
