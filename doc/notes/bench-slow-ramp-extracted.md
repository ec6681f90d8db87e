# Start-up bench: the 10 ms ramp stops on the extracted core

With the extracted core in the whole reference, the startup bench at the slow corner stopped its 10 ms ramp case with "timestep too small" at 3.20 ms, where VDD passes about 0.86 V and the npn array starts to conduct at -40 C. ngspice blamed one Q2 unit. The transient ended there, so the case reported its whole 1 ms window and the run gave no value for any start-up row (`signoff sim signoff/vref.toml startup --corner slow`, extracted core). The schematic core had passed the same case at every corner.

## Cause

The extraction adds the array's coupling capacitance between C2, VB and E2, which the solver must resolve as the 128 Q2 units turn on together from near zero current. A largest step of 2 us instead of 5 us stopped at the same instant, so the step was not the cause. A shunt of 10 GOhm on every node passed the ramp but moved the settled VREF to 1.268 V, so it is not usable.

## Fix

The 10 ms ramp case alone runs at `reltol=1e-3`, set after each `reset`, because `reset` restores the deck's `.options`. The other cases keep `reltol=1e-4`. The case's 0.5% window is five times reltol. The same run then gave 0 us for the slow ramp, with 36.9 and 34.6 us for the 10 us ramps in low-power and fast mode, 37.4 and 37.0 us with the forced offsets and 14.4 us after the dip (slow corner, extracted core).

## After the bias's hold caps

With the MOS hold caps and the MIM cap across xrs in the bias (the note on the line step), the same case stopped again with "timestep too small" in one Q2 unit, near 0.87 V at the slow corner, and other circuits tried on the way stopped it at typical or fast instead. Copies of the bench deck with this case alone (slow corner, extracted core) showed which settings pass it: reltol 3e-3 and vntol 100 uV did not; abstol 10 pA, chgtol 1e-16 and trtol 1 each did, and chgtol and trtol also at typical and fast. Of these, trtol 1 (the default is 7) only shortens the steps, so the case now runs with it, on top of reltol 1e-3. Every transient bench also runs at vntol 10 uV instead of 1 uV: with another bias tried on the way, the line bench's fast-mode case at slow had stopped the same way at 1 uV and passed at 10 uV.
