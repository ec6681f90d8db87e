# Layout: well ties placed by count in the tail row

Each row of units in `vref_amp` takes well or substrate ties at its ends and in between. The first drawing spread the ties by the number of devices, the same count of devices between each pair of ties. The kit's DRC deck gave one marker of LU.a (P+Activ in NWell within 20 um of an nSD tie) in the middle of the tail row.

## Cause

The tail row holds narrow fast-mode units (1u/2u) on the outside and the wider always-on units and the diode (2u/4u) in the middle. A share of the same count was about 40 um wide in the middle, so the P+ at its centre lay over 20 um from either tie.

## Fix

The ties are now cut by width: a tie goes in wherever the running width of the devices passes the next equal share, with about 26 um of devices between two ties. LU.a passes, and `layout/rules.py` still finds no LU.b violation in the nMOS row.
