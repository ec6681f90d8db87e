# Layout: base island too close to the emitter pad

Each active npn13G2 unit takes its collector and base up to the Metal3 row straps through a Metal2 island over the cell's Metal1 pad. The first drawing placed the base island from the pads of the base subcell as they are written in `sg13g2_pr.gds`, 0.215 um below the emitter's Metal2 pad. The kit's DRC deck gave 37 markers of M2.b (0.21 um), all at 0.20 um.

## Cause

The npn13G2 cell places its base subcell mirrored in y. The emitter pad then spans -0.785 to 0.77 um about the unit's centre instead of -0.77 to 0.785 um, so the island on the lower (base) pad came 15 nm closer than drawn.

## Fix

The base island spans -1.30 to -1.00 um, 0.215 um from the mirrored emitter pad, and still encloses its vias by 0.035 um or more. DRC is clean (`signoff run signoff/vref_core.toml --only drc,lvs`).
