# Loop bench: current ratio of the wrong sign

The first loop bench gave 84 and 74 degrees at typical in low-power and fast mode, and 79 and 66 degrees at the slow corner (schematic). Its known-answer test, a two-pole stand-in loop whose margin is worked out in the test, then read 100 degrees against 65.6.

## Cause

In the current injection, Tian's ratio needs the current that the driver sends into the injection node, divided by the current that leaves it into the load. The bench took the current into the driver instead, which flips the ratio's sign. With the amplifier's low output resistance the error moved the margin by 10 to 20 degrees and still looked plausible.

## Fix

The ratio is now (1 - i)/i, where i is the current from the probe into the load, and the stand-in test holds the margin within 0.5 degrees. With the corrected bench the margin at the slow corner was 57 and 58 degrees, so the nulling resistor was raised from 50 to 103 kOhm with Cc kept at 5 pF. The margins are now 66 and 73 degrees at slow, 75 and 82 at typical, and 83 and 92 at fast (loop bench, schematic).
