# Layout: ThickGateOx of the hold caps over the well tie

The bias's hold caps (pMOS gate capacitors on VDD) sit in rows over the pMOS mirror, in its well, and each row stands on an ntap strip that ties the well under it. With the caps' row 0.6 um above the strip, the kit's DRC deck gave one marker of TGO.a (ThickGateOx extension over Activ, 0.27 um) at the strip.

## Cause

The row's ThickGateOx reaches 0.62 um below its devices, so it ended 0.02 um inside the strip's Activ and crossed it.

## Fix

A row of caps stands 1.0 um above its strip, which leaves the ThickGateOx 0.38 um clear of the strip's Activ. DRC is clean (`signoff run signoff/vref_bias.toml --only drc,lvs`).
