# Layout: trim taps on the lower heads

Every resistor strip has a head at each end, and each head drops on Metal4 into a channel above or below its array. A series chain alternates between the upper and the lower heads. The first drawing turned R2 and all 15 trim units as one chain, starting from E on top. LVS then left T1, T2 and T3 unmatched, each with two rppd ends and no switch.

## Cause

T1 follows one trim unit, T2 three and T3 seven, so all three fell on lower heads. The switches sit in the MOS row above the arrays, and only nets with heads in both channels were given a riser, which T1 to T3 did not have at that time.

## Fix

Each trim section between two switch taps starts on an upper head. Only T1, the far end of the single-unit section, stays below, and it climbs on a riser beside the last array, which is now given to every net with heads in the lower channel and pins in either channel above. LVS matches.
