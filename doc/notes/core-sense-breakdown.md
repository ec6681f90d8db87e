# Core: start-up sense unit past its VCE limit

The first core fed the start-up sense unit (XQS) straight from the start-up's pMOS diode, so its collector sat at VDD less one pMOS VGS, about 2.35 V at 3.3 V. The psrr bench then gave 54 dB in both modes at typical, the same in both modes, which pointed at a path outside the loop gain.

## Cause

npn13G2 is specified to a VCE of 1.6 V. At a VCE of 1.9 to 2.9 V the unit's weak avalanche pushes 3 to 15 nA out of its base into VB, and that current grows with VDD. Through Ra it moved VREF by 0.85 mV for 0.3 V of supply.

## Fix

The sense unit has its own cascode (XMCS, the same device as the core cascodes, gate on VCAS), so its collector sits near 1.46 V with the others' below 1.25 V. Rejection at 100 Hz rose to 84 to 87 dB at all three corners (psrr bench, schematic), and the start-up now sees core current only once VCAS is up.
