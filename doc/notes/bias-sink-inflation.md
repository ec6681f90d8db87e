# Bias: sinks inflated by the kick

In the first version the IBT and IBO sinks mirrored xn1, the diode on KICK. The whole reference then failed to start at ss, -40 C, 3.6 V in fast mode from a 10 us ramp. VREF settled near 0.4 V in a relaxation cycle of about 40 us, with RUN toggling.

## Cause

XKICKB injects 0.6 uA into KICK at that corner, where the bias runs at 27 nA, so every sink copied more than 20 times its current while the kick was on. The amplifier's second-stage load drove VREF up at about 10 V/us, and VREF overshot to 1.75 V before RUN could release the kicks.

At the same time the bias pMOS gates (PG) were dragged up with VDD through their gate-to-well capacitance, which the 50 nA of xn2 could not discharge during the ramp. VCAS therefore stayed below 0.5 V until the ramp ended. The core's collectors floated, and the sense replica (then without its own cascode) reported current before the loop could hold VREF. After the kicks stopped, the amplifier pulled VREF down into the region where the core is off.

## Fix

The sinks were moved to xn5, a diode fed by xp5 from the xn2 branch. (An eighth of each has since gone back to xn1, so that the kick brings IBT and IBO down before the start-up lets go; see the note on the start-up's release before the amplifier's bias.) A kick into KICK raises that branch only logarithmically (we see at most twice its settled current during start-up), so the amplifier is no longer overdriven while the kick is on. This costs 50 nA at typical.

The core's sense unit has since gained its own cascode on VCAS, so it cannot conduct before VCAS is up. Each change alone clears the failing case. With both, the whole reference starts at every corner and crossing we ran (slowest 39.7 us low-power, 22.8 us fast).
