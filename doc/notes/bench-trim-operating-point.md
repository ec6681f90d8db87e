# Benches: operating points that fall into another state

The first trim bench swept temperature from -40 C for each code. At the slow corner, and in about half of the mismatch samples at typical, ngspice failed the operating point at the first temperature, fell back to a transient operating point, and continued the sweep from a state with VREF near 0 V or 1.9 V. The bench's own check voided those runs, as intended.

## Cause

Every DC sweep starts from a fresh operating point, and the reference has a zero-current state besides the running one. Without a guess, Newton iteration and gmin stepping from all-zero nodes do not reach the running state at cold and slow corners.

## Fix

Each code is now swept in two halves, from 27 C down to -40 C and from 27 C up to 85 C, and every operating-point bench carries a .nodeset on the core, bias, amplifier and start-up nodes. A nodeset is a starting guess only, and every bench still voids a run whose VREF or start-up current shows another state.
