# Bias: beta multiplier current

The first cut sized the beta-multiplier resistor from I = n·VT·ln K / R with n near 1.35, which gave 1.47 MΩ. At typical, 27 C, the branches settled at 38 nA instead of 50 nA, and IBT at 76 nA.

## Cause

The wide device xn2 has its body at VSS while its source sits on the resistor. In weak inversion the source then acts with weight 1 rather than 1/n, so the resistor drop is VT·ln K, and n drops out of the current.

## Fix

We sized the resistor from I = VT·ln 8 / R, which gives 1.08 MΩ of rhigh for 50 nA. IBT now reads 104 nA at typical in the block testbench, and the remaining 4% comes from the sinks' longer drain-source voltage.
