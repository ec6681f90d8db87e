# Layout: pSD notches at the corners of the amplifier's substrate ring

The substrate ring round `vref_amp` is four ptap1 strips. Where two strips meet, their contact arrays would come closer than Cnt.b, so the strips stop 0.3 um short of each other and Metal1 bridges each corner. The kit's DRC deck then gave four markers of pSD.b (0.31 um), one at each corner of the ring.

## Cause

The ptap1 PCell draws pSD only 0.03 um past its Activ, so the 0.3 um gap in Activ left a 0.24 um gap in pSD.

## Fix

A pSD rectangle covers each corner across both strips, under the Metal1 bridge. Activ keeps its gap, so the contact arrays stay apart. DRC is clean (`signoff run signoff/vref_amp.toml --only drc,lvs`).
