# Layout: EXTBlock notches between resistor strips

Neighbouring resistor strips are joined on EXTBlock by a bridge over the gap between them. The kit's DRC deck gave 118 markers of EXTB.a (0.31 um width) and 240 of EXTB.b (0.31 um space or notch) along the resistor strips.

## Cause

The rppd and rhigh PCells draw EXTBlock 0.02 um narrower over the heads than over the body. The bridges were cut to the body's edges, so at each head a slot 0.01 um wide stayed between the bridge and the head's EXTBlock.

## Fix

Each strip also gets the full box of its own EXTBlock (and of SalBlock, pSD and nSD), so the bridges meet straight edges. DRC is clean.
