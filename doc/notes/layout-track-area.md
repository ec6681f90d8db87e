# Layout: Metal3 tracks under the minimum area

The channels carry one Metal3 track segment a net, running 0.15 um past the net's outermost drops. The kit's DRC deck gave two markers of M3.d (0.144 um2 minimum area).

## Cause

Two port nets have a single drop each, VREF in the lower channel (the divider's top head) and SENSE in the upper one (the sense cascode's drain). Their tracks only carry the port label, and they were 0.3 um long and 0.06 um2 in area.

## Fix

A track is at least 0.8 um long, 0.16 um2 at the minimum width of 0.2 um. M3.d passes.
