# Start-up bench: the 10 ms ramp stops on the extracted core

With the extracted core in the whole reference, the startup bench at the slow corner stopped its 10 ms ramp case with "timestep too small" at 3.20 ms, where VDD passes about 0.86 V and the npn array starts to conduct at -40 C. ngspice blamed one Q2 unit. The transient ended there, so the case reported its whole 1 ms window and the run gave no value for any start-up row (`signoff sim signoff/vref.toml startup --corner slow`, extracted core). The schematic core had passed the same case at every corner.

## Cause

The extraction adds the array's coupling capacitance between C2, VB and E2, which the solver must resolve as the 128 Q2 units turn on together from near zero current. A largest step of 2 us instead of 5 us stopped at the same instant, so the step was not the cause. A shunt of 10 GOhm on every node passed the ramp but moved the settled VREF to 1.268 V, so it is not usable.

## Fix

The 10 ms ramp case alone runs at `reltol=1e-3`, set after each `reset`, because `reset` restores the deck's `.options`. The other cases keep `reltol=1e-4`. The case's 0.5% window is five times reltol. The same run then gave 0 us for the slow ramp, with 36.9 and 34.6 us for the 10 us ramps in low-power and fast mode, 37.4 and 37.0 us with the forced offsets and 14.4 us after the dip (slow corner, extracted core).
