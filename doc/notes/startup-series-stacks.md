# Start-up: the series units stop the transients

The fix below and its figures come from runs on a copy of the project with the series-unit netlist; `circuit/vref_startup.spice` still holds the single long devices, and the start-up stays undrawn until that netlist is taken over, drawn and signed off (`signoff/pending`).

The long pMOS of the start-up became series units of at most 10 um, as the kit's PCell allows: xrefa and xrefb 27 units each, XKICKB 10, xvu and XKICKV 2. With the extracted core, the startup bench then stopped with "timestep too small" in the 10 us ramp at typical (8.0 us), in the 10 ms ramp at slow (3.28 ms) and in the 10 us ramp at fast (15.2 us), blaming VDD or a Q2 unit. The single devices had passed every case at every corner.

## Cause

The stops are not small steps. With `set ngdebug` every one reports "non-convergence, node vdd is nan": the solution is NaN, so each shorter step starts from the same NaN and fails too. A copy of the kit's PSP source compiled with a check on its outputs showed where the NaN comes from. Newton iterates put the inner nodes of a stack at tens of volts up to megavolts, alternating in sign along the chain, and the junction model returns NaN once a junction is forward biased by that much.

The inner nodes carry fA to pA on 0.35 fF while a stack is off or the supply ramps, so the chain is close to singular. During the 10 us ramp they float together and lag VDD, and each unit turns on in turn as a front walks down the stack. At typical the stop at 8.0 us is the moment the top unit xrefa1 turns on and RA1 leaves RA2 to RA26. The 54 reference units with xrefn alone stop the same way, and so does one 27-unit stack with a resistor load. 1 fF to VDD on each inner node removes the stops there, while caps to VSS or to the gate, a larger rshunt and a smaller chgtol do not. The kick stacks fail at the release, when KICKN turns all their units off and leaves the chain floating.

The reference current itself is unchanged. An operating point of the 27-unit stacks without the benches' 1 TOhm shunt fails gmin and source stepping and returns 2.1 nA at slow, which is not a solution (the unit currents along the chain differ by seven decades). With the shunt, or with a nodeset and a 20 ms transient without it, the stacks give 0.51 to 0.59 nA at slow against 0.57 nA for the single devices, and 5.1 and 9.6 nA at typical and fast.

## Fix

- Every inner stack node gets a dummy pMOS with gate and well at VDD (w 1 um, l 0.5 um, about 1 fF). It carries no DC current.
- In each kick only the top unit switches. The units below have their gates at VSS, so after the release they stay weakly on and tie their nodes to KICK, VREF or LOWV. A switch at the bottom instead stopped 9 of 72 perturbed case runs.
- XKICKB is 7 units of 0.3 um (0.32 to 0.47 uA over the corners, the single device gave 0.32 to 0.50 uA). At 0.5 um its channel charge drained into KICK after the release and delayed fast-mode start-up at typical by 1 to 2 us.
- The estimated wire loads are back, as signoff simulates the start-up from its schematic until it is drawn. They alone move fast_us at typical by 1 to 2 us.

The deck's options are unchanged. With the deck's own options and under seven small changes of vntol, abstol and chgtol, one of 144 case runs stopped (the dip case at typical, with abstol 1.1 pA), against none with the single devices and 42 with the series units as first drawn.

## Figures

Extracted core, `tools/bench.py`:

| figure | tt | slow | fast |
|---|---|---|---|
| lp_us | 25.5 | 40.0 | 26.9 |
| fast_us | 28.5 | 29.5 | 24.4 |
| offset_pos_us | 21.2 | 49.0 | 26.3 |
| offset_neg_us | 26.3 | 47.7 | 27.2 |
| slow_ramp_us | 0 | 0 | 0 |
| dip_us | 15.0 | 13.7 | 9.2 |
| dc vref_v | 1.20573 | 1.20922 | 1.20037 |
| own draw once running (nA) | 23.1 | 8.9 | 42.7 |

The line bench at slow gives dip_mv 22.2 and recover_us 9.2. ENABLE ends below 0.1 uV and RUN within 4 mV of VDD in every case at every corner.
