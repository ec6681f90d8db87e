# Start-up: VREF kick leaking after release

An intermediate version fed the VREF pull-up from the bias, through a diode-connected pMOS (gate node PV) and an nMOS switch that opened once the core ran. After start-up the pull-up still delivered 5 nA at 200 us and 0.5 nA at 1 ms.

## Cause

With the switch open, nothing drove PV. The diode recharged the 0.75 pF of gate on PV only through its own subthreshold current, which falls as 1/t, and the 40-times pull-up copied that current.

## Fix

The VREF pull-up (XKICKV) is now a long pMOS whose gate is KICKN, which an inverter drives to VDD once RUN rises. Its current after start-up is below 0.1 pA at every corner.
