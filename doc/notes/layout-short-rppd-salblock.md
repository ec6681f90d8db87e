# Layout: SalBlock over the lower heads of short rppd strips

The rppd array has the long strips of R1 and R2 and, at its end, the shorter centring strip of R2 and the trim units, all with their upper heads on one line. The strips sit 0.6 um apart, closer than SalBlock, EXTBlock and pSD may be spaced, so the first drawing covered each of those layers with one rectangle over the whole array. LVS then failed with one rppd more in the layout than in the schematic, and Magic gave the short strips w = 0.93 um and l of 0.2 um more than drawn.

## Cause

The rectangle reached down to the lower ends of the long strips, so it also covered the lower heads of the short strips. Their contacts lost their silicide, Magic counted the heads as resistor body, and the node between the last long unit of R2 and the centring strip no longer merged in series.

## Fix

Each layer is drawn as the box of each strip, bridged to its neighbour only over the height where both strips run. A short strip's lower head stays clear of its long neighbour's SalBlock, and LVS matches.
