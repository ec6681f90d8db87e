# Layout: TopMetal1 slivers at the MIM lead

The hold capacitor xcrun (cap_cmim) sits in the nMOS segment, raised over its two pins. A TopMetal1 lead runs from the top plate down to a TopVia1 on a Metal5 island, and a Via4 takes each plate to its Metal4 drop. With a 5 um cap the kit's DRC was clean. A trial netlist with caps of 8 um and 6 um gave four markers of TM1.a (1.64 um width) where the lead met the plate.

## Cause

The cmim PCell insets its TopMetal1 from the MIM by an amount that depends on the size: -0.02 um at 5 um, 0.22 um at 8 um and 0.48 um at 6 um. The lead had been placed from the Metal5 plate's edge at a fixed height, so it stuck out 0.04 um past the top plate's side and overlapped its lower edge by only 0.02 um.

## Fix

The lead is cut from the PCell's own TopMetal1 shape. Its right edge is flush with the top plate's, and it reaches 1 um into the plate. DRC is clean for the 5, 6 and 8 um caps.
