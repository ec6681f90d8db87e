# Amplifier: fast-mode margin with the 16-unit array

With Q1 of 16 and Q2 of 128 units, the collector node C2 and the base node VB carry far more wiring than the device models see. We estimate it in the core's wire loads from the cell and strap geometry: about 2 fF of collector and 3 fF of base wiring in each npn cell, and about 0.1 fF/um for the minimum-width Metal4 straps across the array (about 640 um on the Q2 collectors, 960 um on the bases and 180 um on the Q1 collectors). That adds 320 fF to C2, 480 fF to VB and 50 fF to C1 beyond the routes between the blocks. These figures must be checked again on the extraction.

## Cause

C2 sees RC2 (650 kOhm) and VB sees the divider's 470 kOhm, so the two loads put poles near 0.7 MHz. Neither moves with the mode or the bias. With the landed Cc of 5 pF and Rz of 103 kOhm the loop bench gave the margins below (schematic, estimated array loads).

| corner | low-power | fast |
|---|---|---|
| tt | 65.4 deg | 53.2 deg |
| slow | 52.0 deg | 43.6 deg |
| fast | 77.6 deg | 64.3 deg |

## Fix

We swept Cc and Rz with the loop bench (`python3 tools/bench.py loop --corner ...`, schematic). A larger Rz helps low-power mode but moves the zero so low that fast mode crosses over near the array's poles (Rz of 155 kOhm gave 38.7 deg in fast mode at slow). Growing Cc works in both modes.

| Cc, Rz | slow, low-power | slow, fast | tt, fast | fast, fast |
|---|---|---|---|---|
| 5.0 pF, 103 kOhm | 52.0 deg | 43.6 deg | 53.2 deg | 64.3 deg |
| 6.9 pF, 103 kOhm | 65.3 deg | 55.3 deg | 64.5 deg | 75.1 deg |
| 8.4 pF, 64 kOhm | 64.6 deg | 58.9 deg | 71.5 deg | 86.5 deg |
| 8.4 pF, 103 kOhm | 71.9 deg | 61.7 deg | 70.5 deg | 80.7 deg |
| 10.0 pF, 103 kOhm | 77.1 deg | 67.0 deg | 75.4 deg | 85.3 deg |

We keep 8.4 pF (75 by 75 um of cap_cmim) and 103 kOhm. The final loop runs (`signoff sim signoff/vref.toml loop --corner tt|slow|fast`, schematic) give 82.2 and 70.2 deg at tt, 72.1 and 61.3 deg at slow, and 90.2 and 80.9 deg at fast (low-power, fast).

The larger Cc slows start-up a little. With the landed amplifier and the 16-unit core, fast-mode start-up at the fast corner takes 34.4 us with 5 pF and 36.2 us with 8.4 pF (startup bench, schematic), against the row's 40 us.
