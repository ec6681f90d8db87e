# Start-up: dead state with the bias off

The start-up cell compares four copies of the core's sense current against a threshold on RUN, and every kick stays on while RUN is low. The threshold was only xthr, a quarter-size mirror of the bias diode on KICK. With the bias and the core both off at a steady supply, KICK sits at 0 V and xthr carries nothing, so RUN was set by leakage alone. The leakage of the SENSE copies pulls it high and turns every kick off, so the cell had a DC operating point with VREF at 0 V. Only the 37 fF of xcrun held RUN low during a ramp.

## Cause

We held KICK and VREF at 0 V in an operating point at every crossing, in both modes. RUN sat at VDD and the kick devices carried under 0.1 pA wherever the solver converged (31 of 36 points). Released from that state at a steady supply, the reference stayed at 0 V for the whole 2 ms at -40 C. At 27 C and 85 C leakage into KICK lifted the bias after 15 us to more than 2 ms. While the transients still started from the operating-point guesses, the 10 ms ramp of the startup bench ended in this state at the slow corner.

## Fix

The threshold now has a static part that needs neither the bias nor the core. Two long pMOS diodes (xrefa and xrefb, 0.3u by 270u) and a small nMOS diode (xrefn) run from VDD to VSS, and xstat, half the size of xrefn, pulls RUN down. The pMOS take most of the supply, so the current follows VDD. xstat sinks at least 0.3 nA (ss, 2.7 V, -40 C) and at least 0.8 nA at 85 C, where the leakage that lifts RUN with the core off is at most 40 pA.

With the bias held off and VREF at 0 V, RUN now stays below 1 mV, XKICKB drives 225 to 724 nA into KICK and XKICKV 1.1 to 3.6 uA into VREF at every crossing in both modes. With only VREF held, XKICKO also sinks 0.35 to 3.3 uA from OUTB. Released from the dead state, the reference reached 1.1 V within 0.37 ms at the nine crossings we ran. The slowest is ss, 2.7 V, -40 C, where xstat discharges RUN with the least current. The block testbench holds this state and voids its run unless XKICKB gives 100 nA and XKICKV 500 nA.

The static branch draws 0.9 to 16.6 nA, read at xrefa and xstat. The start-up's own current while running (the three kicks, xthr and this branch) is then 7 to 39 nA, highest at ff, 3.6 V, 85 C. At typical the supply current rises by 8 nA. Start-up times are unchanged except after a dip, which recovers faster at -40 C (19.6 us instead of 28.9 us at the slow corner).

The table is from the startup bench on the schematic, before the VREF gate of the next note was added.

| startup bench | tt | slow | fast |
|---|---|---|---|
| lp_us | 19.9 | 41.1 | 13.3 |
| fast_us | 15.8 | 22.8 | 12.5 |
| offset_pos_us | 19.8 | 40.7 | 13.3 |
| offset_neg_us | 20.0 | 41.4 | 13.1 |
| slow_ramp_us | 0 | 0 | 0 |
| dip_us | 8.2 | 19.6 | 2.2 |
| start-up current while running, nA | 20.3 | 7.1 | 38.7 |
