# Benches: transients that did not start from zero

The supply source of the benches carries a DC value of VDD for the operating-point benches and a ramp from 0 V for the transients. ngspice 45 uses the DC value for a transient's initial operating point ("dc value used for op instead of transient time=0 value"), so the first start-up, iq and function transients began from the running reference and then saw the supply drop to 0 V at the first step.

Running those transients with uic was not enough on its own. The operating-point guesses (.nodeset) then sat in the same include file, and with uic ngspice took them as initial conditions, so VREF started at 1.1 V with the supply at 0 V (the datasheet's start-up curve showed it).

## Fix

The transients run with uic, and the guesses moved to their own file, which only the operating-point benches include. Every node of a transient now starts at 0 V with the supply ramp. At typical the start-up takes 20 us in low-power mode and 16 us in fast mode (startup bench, schematic).
