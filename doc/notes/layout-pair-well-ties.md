# Layout: input pair too far from its well ties

The input pair is one row of six pMOS in a well on TAIL (dummy, A, B, B, A, dummy), each half of a device one parallel unit. The first drawing had one ntap1 at the left end of the row, and the kit's DRC deck gave five markers of LU.a (P+Activ in NWell within 20 um of an N+ tie) on the devices away from it. With a second tap between the two B units, LU.a stayed.

## Cause

The row is about 70 um long. A pSD rectangle drawn over the whole group also covered the new centre tap, which made it P+ and no tie at all.

## Fix

The pair has ntap1 ties at both ends and between the B units, so the row stays symmetric about its centre. The pMOS keep only their own pSD, which are 1.9 um apart and need no bridge. LU.a and every other rule pass.

## Three fingers a half

With a longer trim unit the rebuilt pair is 61.5 um wide. Each half of 30.75 um cannot take two fingers, since 15.375 um is off the kit's 10 nm grid, so the layout script gives it three of 10.25 um. The row then grew, and the kit's DRC gave two LU.a markers in the pair's well, one on each side between the end tie and the centre tie (`signoff run signoff/vref_core.toml`). A tie between A and B on each side, five in all, keeps the row symmetric and clears LU.a; LVS and the rest of the DRC pass.
