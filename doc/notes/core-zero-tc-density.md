# Core: the zero-TC point moves with the npn density

Moving from 4 to 16 units a site lowers the current of each npn unit fourfold (about 31 nA in Q1 and 3.9 nA in Q2 at typical), and the sense unit now adds a sixteenth of Q1's current to R2 instead of a quarter.

## Cause

Both changes lower VB at the old R2. VBE1 falls by about VT·ln 4 (36 mV), and R2 carries 2.06 instead of 2.25 times IC, so the PTAT term falls by about 8%. With the 16-unit core and the old R2 the dc bench gave 1.1182 V at code 8 and voided its run (typical, schematic). The zero-TC VB itself stays near 1.04 V, because a lower VBE needs a larger PTAT term by the same amount.

## Fix

R2 grows by 18%, from 13 units of 104.8 um plus 28 um to 15 units of 104.8 um plus a centring strip (XR2P), all 1 um wide rppd. The trim units grow with it from 7.45 to 9.4 um, 0.55% of R2, so the 16 codes span about ±4.1% of the PTAT term. The divider is unchanged (Ra/Rb of 2/13 rhigh units, 470 kOhm Thevenin), because VB at the zero-TC point did not move.

XR2P was set on the trim bench at typical and then shortened by one trim unit, because the 30 mismatch samples chose codes about one lower than the nominal core. It was 57.9 um.

On the extracted core the 30 samples chose codes 3 to 15, 8.9 on average against the range's centre of 7.5, and sample 15 sat at code 15 with 14.1 ppm/C: its flattest point lay beyond the range (`signoff sim signoff/vref.toml trim --samples 30`, trim sweep in steps of 3.2 C). XR2P therefore grew by one and a half trim units to 72.0 um, which moves every sample's code down by about one and a half. The rebuilt sizes follow from the new operating point (G from the typical operating point; the pair 61 um and the mirror 71 um wide, from 60 and 70), and the layout script draws them. The samples then chose codes 2 to 15: sample 15 still takes code 15, now at 7.0 ppm/C, so its flattest point lies at the end of the range. Across the 30 samples the flattest points spanned about 13.5 codes of the 16, so no centring put all of them on codes 1 to 14.

The trim unit therefore grew by 15%, from 9.4 to 10.8 um (0.62% of R2), so the 16 codes span about ±4.7% of the PTAT term, and XR2P stays at 72.0 um, which keeps the samples' middle near code 7.5. The rebuilt sizes moved again (G 1.577; pair 61.5 um, mirror 72 um), and the pair's halves now take three fingers, which needed two more well ties (the note on the pair's well ties). With the same 30 seeds the samples chose codes 1 to 13, none at an end, at 5.8 to 8.7 ppm/C. A changed netlist changes the draws that each seed gives, so these are not the same 30 individuals as before.

| trim bench | tt | slow | fast |
|---|---|---|---|
| code | 7 | 4 | 8 |
| tc_ppm | 7.52 | 7.54 | 6.13 |
| end_code | 0 | 0 | 0 |

| core bench (core_tc) | tt | slow | fast |
|---|---|---|---|
| code | 7 | 4 | 8 |
| tc_ppm | 7.26 | 7.94 | 6.39 |

The tables are from the extracted core with XR2P of 72.0 um and trim units of 10.8 um: the trim bench from `signoff sim signoff/vref.toml trim --samples 30` (its three corner runs) and the core bench from `signoff run signoff/vref_core.toml`. The figures with XR2P of 57.9 um on the schematic were codes 9, 6 and 11 at 6.58, 8.32 and 7.21 ppm/C, with VREF at code 8 and 27 C of 1.1980, 1.2053 and 1.1936 V. The operating point at typical gives IC of 0.509 uA in Q1, RC of 652 kOhm (IC·RC of 0.33 V), R1 of 108 kOhm and an effective R2 of 454 kOhm, so R2/R1 is 4.2, and `make size MODE=lp` takes a noise gain G of 1.556 from it. The pair grew from 53 to 60 um and the mirror from 62 to 70 um, both 4 um long. With XR2P of 72.0 um and trim units of 10.8 um, G is 1.577, and the pair and mirror are 61.5 and 72 um wide.
