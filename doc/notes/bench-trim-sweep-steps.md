# Trim bench: two mismatch samples void on the extracted core

In the sign-off run of `signoff/vref.toml` with the extracted core, mismatch samples 6 and 7 of `tc_mismatch` gave no value. ngspice stopped the trim sweep with "Transient op failed, timestep too small", and so `tc_mismatch` had no figure. The same 30 samples had all run on the schematic core.

## Cause

A rerun of samples 1 to 7 (`signoff sim signoff/vref.toml trim --samples 7`, extracted core) stopped the same two samples at the same point: the sweep up from 27 C, at 75.3 C, with ngspice naming one Q2 unit. In sample 6 this was code 14. A copy of that sample's deck for code 14 alone showed:

- The step from 65.7 to 75.3 C did not converge from the previous point within the sweep's iteration limit. Gmin and source stepping then failed, and the transient operating point that ngspice tries last stopped with a time step too small.
- With `itl2=500` the sweep ran on, but VREF fell from 1.215 V at 56 C to 1.180, 0.485 and 0.412 V at 66, 75 and 85 C: the solver had left the running branch.
- An operating point at 75.3 C by itself, from the bench's guess, gave the running reference (VREF 1.2159 V, the cascodes and the pair where they belong).

So the running reference exists at 75 C for that sample; a 10 C step was too long for the solver to follow it on the extracted core.

The same reading showed that the bench's start-up check did less than it said. It summed start-up device currents (`@n...[ids]`) over each sweep, but ngspice keeps no device current at the steps of a dc sweep, so each sum was the value at the sweep's last temperature alone.

## Fix

- Both sweeps step about 3.2 C: 22 temperatures down to -40 C and 19 up to 85 C, with 27 C counted once in the mean of the box coefficient. The copy of sample 6 then stayed on the running branch at every temperature, with and without `itl2=500`; one code's two sweeps took 6.9 s against 3.8 s at 10 C steps.
- The start-up check reads ENABLE, the start-up node that is high while any kick is on, at every temperature of both sweeps (it must stay below half of VDD). Node voltages are kept at every step. A test runs the bench on its stand-in reference with ENABLE raised above 70 C and expects the run to be void.
