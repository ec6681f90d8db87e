# Benches: transients that did not start from zero

The supply source of the benches carries a DC value of VDD for the operating-point benches and a ramp from 0 V for the transients. ngspice 45 uses the DC value for a transient's initial operating point ("dc value used for op instead of transient time=0 value"), so the start-up, iq and function transients began from the running reference and then saw the supply drop to 0 V at the first step.

## Fix

These transients run with uic, so every node starts at 0 V with the supply ramp. At typical the start-up times rose from 21 to 30 us in low-power mode and from 15 to 21 us in fast mode (startup bench, schematic), so the earlier figures were optimistic.
