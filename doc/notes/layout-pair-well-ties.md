# Layout: input pair too far from its well ties

The input pair is one row of six pMOS in a well on TAIL (dummy, A, B, B, A, dummy), each half of a device one parallel unit. The first drawing had one ntap1 at the left end of the row, and the kit's DRC deck gave five markers of LU.a (P+Activ in NWell within 20 um of an N+ tie) on the devices away from it. With a second tap between the two B units, LU.a stayed.

## Cause

The row is about 70 um long. A pSD rectangle drawn over the whole group also covered the new centre tap, which made it P+ and no tie at all.

## Fix

The pair has ntap1 ties at both ends and between the B units, so the row stays symmetric about its centre. The pMOS keep only their own pSD, which are 1.9 um apart and need no bridge. LU.a and every other rule pass.
