# Bias: VCAS replica density

VCAS must sit one core-cascode VGS above the 1.4 V joined-source node. The first replica was the core's own device (w=2u, l=2u) run as a diode at the generator's 0.15 uA.

## Cause

At a third of the current density its VGS came out 63 mV lower than that of a core cascode at 0.5 uA with its drain at VDD, so the joined sources would have sat near 1.34 V rather than 1.4 V. A narrow replica (w=0.6u) at the right density still came out 26 mV low.

## Fix

The replica keeps w=2u and takes l=6.6u, which scales W/L by 0.15/0.5. Its VGS then matches the core cascode within 11 mV at tt, ss and ff over -40 to 85 C. The block testbench prints the joined-source voltage of two real cascodes on VCAS (vsrc_v), 1.405 V at typical.

The generator current follows the bias while the core current does not, so the match loosens over corners. We see vsrc_v from 1.285 V (slow) to 1.546 V (fast), most of it from VX rising about 1 mV/K, which one VBE plus a PTAT drop cannot avoid at 1.4 V.
