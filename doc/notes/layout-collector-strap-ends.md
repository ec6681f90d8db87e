# Layout: collector straps that missed their column

The collectors of a row of npn units share one Metal3 strap, and a Metal4 column strap of each net takes a via on it 0.6 um right of the unit's centre. On the rows of the centre site the collector strap is cut into C2, C1 and C2 segments. Magic's extraction then found eight groups of npn units where the schematic has three, with the Q2 units of those rows on nets of their own.

## Cause

Each segment ended 0.3 um past the centre of its last unit, so on the cut rows the column strap's via at 0.6 um fell beyond the segment's end. The rows outside the centre site were not affected, because their strap runs on across the whole array.

## Fix

A segment runs 0.9 um past the centres of its end units, which leaves 4.9 um between the segments of C1 and C2. The npn units now merge into Q1, Q2 and the sense unit, and LVS matches (`signoff extract signoff/vref_core.toml vref_core`).
