# Amplifier and bias: VREF on a fast supply step

The line bench steps VDD from 2.7 to 3.6 V and back with 1 us edges, with 1 fF and with 10 pF on VREF, in both modes. It prints the peak deviation from the value settled before each step (`dip_mv`) and the time until VREF stays within 0.5% of that value (`recover_us`). On the landed circuit (8-unit core, slow corner, schematic) the fall to 2.7 V took VREF to 0.759 V with 1 fF (447 mV low) and 91 mV low with 10 pF, back within 0.5% after 12.3 and 14.4 us. Every rising step moved VREF by about 30 mV.

## Cause

The waveforms of the bias and amplifier nodes through the fall (line bench deck with the nodes saved, slow corner, low-power, 1 fF) show the pMOS gate nodes lagging VDD:

- PG, the beta multiplier's pMOS gate, was 70 mV above its settled value at the end of the edge. xp3 fell from 26 nA to 2.9 nA, NB sagged and the IBO sink fell from 54 nA to 11 nA.
- IBO was then 140 mV above its settled value, and each pull-up unit fell from 54 nA to 1.4 nA for several microseconds.
- VCAS, fed by xpv from PG, fell from 2.36 V to 1.82 V, and the collectors dropped with it.

Each node has junction and wire capacitance to VSS (xn2's drain on PG, the sink drains and the pull-up units' gate-drain overlap on IBT and IBO), and the sinks that must discharge it carry 26 to 54 nA at the slow corner. A cap to VDD does not remove that charge, but it shares it, so the gate voltage moves less during the edge.

With the 16-unit core a second path appears. VCAS is one diode (xrep) above VX, and VX sits on xrs, a PTAT resistor of several megohms. A change in xpv's current therefore moves VCAS by hundreds of millivolts. On a rising step at tt in fast mode (extracted core) PG lagged VDD by only 22 mV, but that raised xpv's current from 150 to about 280 nA for a microsecond, and VCAS rose from 2.39 to 2.82 V and took 8 us to return. The cascodes' source node follows, C2 follows it later than C1 because it carries the array's load, and the collectors parted by up to 14 mV.

## Fix

- The sinks on IBT and IBO are one device each (the amplifier switches its own units with the mode), so five drains no longer load each node.
- PG, IBT and IBO run between VDD shields, and their wire loads return to VDD.
- A 1.3 pF cap across xrs (xcvx, VX to VY) gives the extra current a path into xqv, so VCAS moves only by the change in two junction voltages. VCAS then rose by 0.11 V instead of 0.43 V, and the worst case at tt (fast mode, 10 pF, rise) fell from 76.6 to 29.2 mV. Fast-mode start-up at slow went from 30.9 to 28.9 us in the same deck copy, since the cap only holds the PTAT drop.
- Caps to VDD of 0.38 pF on PG, 0.29 pF on IBT and 0.43 pF on IBO hold the gate voltages through a fall. The cap on PG must be discharged at start-up by xn2, whose current xr limits while the bias is kicked, so it is kept small. The caps on IBT and IBO are discharged by the sinks once NB is up and cost little start-up time.

## Tried and not kept

- MIM caps of 1 pF from PG, IBT and IBO to VDD brought the worst dip at slow to 27 mV on the 8-unit core, but fast-mode start-up at slow rose past the 30 us budget. With the 16-unit core, 0.3 pF on each node and 0.5 pF from VCAS to VSS gave 47 mV at slow, but fast-mode start-up took 40.4 us and the startup bench stopped with a time step too small at the fast corner.
- A C1 load equal to C2's, in a copy of the core's wire loads, halved the worst dip at slow (322 to 145 mV). That is a layout matter of the array and is not changed here.
- A 1.3 pF cap from VX to VSS gave 26.5 mV at tt as well, but it must be charged to 1.4 V at start-up, where the cap across xrs charges only to the PTAT drop.
- Narrowing the beta multiplier's pMOS devices, xpv, xn5 and the sinks by four changed neither figure (29.6 mV at tt, 89.4 mV at slow). Narrowing xn1 and xn2 as well left the start-up kicking, because the start-up's threshold device is sized as a quarter of xn1.
- An nMOS from PG to NB with its gate on KICK, meant to discharge PG while the kick holds KICK above NB, did not conduct at the slow corner (0.53 V of gate drive at -40 C), and start-up did not change.

The cap sizes were chosen with the worst line case (low-power, 1 fF, the fall) at slow and tt, and with the 10 us ramp cases of the startup bench at slow, all on the extracted core. Dips come from a copy of the line bench deck run for that one case or from the line bench itself. Start-up times marked as a deck copy come from a copy of the startup bench deck with the fast-mode case alone, and the others are those the startup bench prints (see Figures for why its rows stay unmeasured).

| PG | IBT | IBO | dip at slow | dip at tt | fast start-up at slow | low-power start-up at slow |
|---|---|---|---|---|---|---|
| none | none | none | 87.9 mV | | | |
| 1.0 pF | none | none | 39.0 mV | | 40.4 us (deck copy) | |
| 0.38 pF | none | none | 49.6 mV | | 32.4 us (deck copy) | |
| 0.6 pF | none | none | 43.7 mV | | | |
| none | 0.29 pF | 0.29 pF | 57.3 mV | | | |
| 0.6 pF | 0.29 pF | 0.29 pF | 30.3 mV | | 39.6 us (deck copy) | |
| 0.38 pF | 0.21 pF | 0.21 pF | 37.4 mV | 25.9 mV | 32.2 us | 36.7 us |
| 0.48 pF | 0.21 pF | 0.29 pF | | 23.5 mV | 39.3 us | 43.1 us |
| 0.38 pF | 0.21 pF | 0.29 pF | | 24.3 mV | 32.1 us | 36.5 us |
| 0.38 pF | 0.29 pF | 0.48 pF | 29.1 mV | 21.4 mV | 33.4 us | 37.1 us |
| 0.38 pF | 0.29 pF | 0.43 pF (kept) | 30.4 mV | 22.2 mV | 33.4 us | 37.8 us |
| 0.38 pF | 0.48 pF | 0.72 pF | 25.1 mV | | 36.7 us | 40.0 us |

Every row includes the cap across xrs. The 0.72 pF row still misses 24 mV at slow and leaves 3.3 us of the 40 us start-up row. With 0.48 pF on IBO the line bench stopped at slow in the fast-mode 1 fF case, with a time step too small in one npn of the extracted core 18 us into the ramp, so that row's slow figure leaves that case out. With 0.43 pF every case runs, and that size is kept. The cap on PG is what costs start-up time. Holding PG through a fall at slow needs more than xn2's 26 nA, or a start-up that discharges PG directly, and both touch the start-up.

## Figures

The line bench on the landed circuit with the extracted core (`signoff sim signoff/vref.toml line --corner tt|slow|fast`) gave 76.6 mV at tt, 90.4 mV at slow and 71.2 mV at fast, back within 0.5% after 9.7, 13.3 and 7.0 us. With the caps above the same runs give:

| corner | dip_mv | worst case | recover_us |
|---|---|---|---|
| tt | 22.2 | low-power, 1 fF, fall | 4.1 |
| slow | 30.4 | low-power, 1 fF, fall | 10.9 |
| fast | 22.0 | fast, 10 pF, rise | 3.2 |

`line_recover` (20 us) is met at every corner, and `line_dip` (24 mV) at tt and fast. At slow it is missed, and it stands in `signoff/pending`.

The startup bench cannot give its rows on the extracted core. It forces the input offset with `alter` on the schematic's instance name xmpb, which the extracted netlist does not hold, so every row is reported as not measured, and its offset cases run without an offset. Its 10 ms ramp case stops at slow with a time step too small in an npn of the extracted core, and a copy of its deck stops the same way on the landed circuit. The figures it prints for the other cases are as follows (low-power and fast mode, 10 us ramp), against rows of 400 and 40 us:

| corner | low-power | fast | after the dip |
|---|---|---|---|
| tt | 30.2 us | 28.2 us | 5.6 us |
| slow | 37.8 us | 33.4 us | 11.6 us |
| fast | 26.4 us | 24.2 us | 1.4 us |

Fast-mode start-up at slow is past the architecture's 30 us budget, though inside its row. The same deck with the landed amplifier and bias gives 36.9 and 34.6 us at slow, so the caps leave start-up where it was.

The other rows were run again on the extracted core with these caps (the loop run at slow, the psrr run and the iq run with 0.48 pF on IBO). The loop bench gives 73.9 and 72.7 deg at slow and 90.9 and 88.4 deg at fast (low-power, fast), the psrr bench 89.2 and 89.5 dB at slow, the iq bench 3.89 and 13.49 uA at tt, and the noise bench 8.1 and 17.0 uVrms in low-power mode at slow and fast. At tt the loop bench voids its low-power run (the operating point lands with the kicks on) and the noise bench voids its fast-mode run (the operating point lands at VREF of 0 V), while its low-power figure is 11.59 uVrms as before. The caps carry no DC current, so the solver's path rather than the circuit has changed. With the landed amplifier and our bias the noise bench's fast-mode run voids the same way, and with the landed amplifier and bias the loop bench already voided its fast-mode run at tt (kick current 50.6 nA). A nodeset for the bias and start-up nodes in those benches would settle it.
