# Layout: nBuLay slivers at the well ties

The ntap1 PCell draws its own nBuLay, 0.24 um around its 1 um square. The kit's DRC deck also derives nBuLay from every NWell (shrunk by 1.495 um, grown by 0.495 um) and joins the two. At the first tie of the input pair it gave two markers of NBL.a (1.0 um width).

## Cause

The NWell rectangle ended 0.24 um past the tie, so the derived nBuLay stopped about 1 um inside the well while the tie's own nBuLay reached nearly to its edge. Their join left slivers 0.03 um wide at the corners.

## Fix

Each NWell rectangle reaches 1.3 um past the outermost well tie or pMOS, so the derived nBuLay covers each tie's own. NBL.a passes.
