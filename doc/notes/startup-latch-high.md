# Start-up: VREF latched near 2 V

After the dead state was removed, the trim bench still voided about a quarter of its mismatch samples at typical. In those samples a DC sweep ended with VREF at 1.7 to 2.2 V and the start-up drawing 120 to 280 nA, so its kicks were on.

## Cause

With VREF far above 1.2 V, VB is high enough to saturate the npn units. The sense unit's collector is held near 1.46 V by its cascode, so in saturation it carries almost no collector current, and the start-up reads the core as off. Its OUTB kick then holds the second-stage nMOS off and the pull-up keeps VREF high, which is a second DC state of the whole reference. Without the start-up, an operating point from the same guess returns to 1.2 V.

A second part of the failures was the solver. A fresh operating point at a cold temperature often failed, and ngspice's fallback ran at the supply's pwl value at time 0, which is 0 V. The sweep then continued from that state.

## Fix

The OUTB kick now runs through xkog, whose gate LOWV is pulled up by xvu only while the kicks are on and pulled down by xvd once VREF passes about one nMOS threshold. The core is well into conduction by then, so the amplifier has the right sign. The branch draws nothing once the reference runs. The benches also carry a 1 TOhm shunt on every node (rshunt), which moves VREF by under 0.2 mV and lets each operating point converge directly.

All 30 mismatch samples of the trim bench now give a figure (worst 46.5 ppm/C, schematic). Start-up times at typical are 17.6 us in low-power mode and 15.8 us in fast mode (startup bench, schematic).
