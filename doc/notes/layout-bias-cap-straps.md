# Layout: cap straps at the end of the well tie strip

Only the gate of a hold cap drops to the channel. Its drain and source strips, both on VDD, run down on Metal1 onto the ntap strip under its row. A trial netlist with one more hold cap, drawn at the left end of its row, gave two markers of M1.a (0.16 um width) where its first strap met the strip.

## Cause

The strip ran exactly from the first device's Activ to the last one's, and the ntap1 PCell keeps its Metal1 0.13 um inside its Activ. The first strap, 0.07 to 0.23 um from the Activ's edge, met the strip's Metal1 only in part and left a 0.06 um step.

## Fix

The strip reaches 0.5 um past the devices at both ends, so every strap lands wholly on its Metal1. DRC is clean on the trial netlist and on the bias as drawn.
