# Amplifier and bias: VREF on a fast supply step

The line bench steps VDD from 2.7 to 3.6 V and back with 1 us edges, with 1 fF and with 10 pF on VREF, in both modes. It prints the peak deviation from the value settled before each step (`dip_mv`) and the time until VREF stays within 0.5% of that value (`recover_us`). On the landed circuit (8-unit core, slow corner, schematic) the fall to 2.7 V took VREF to 0.759 V with 1 fF (447 mV low) and 91 mV low with 10 pF, back within 0.5% after 12.3 and 14.4 us. Every rising step moved VREF by about 30 mV.

## Cause

The waveforms of the bias and amplifier nodes through the fall (line bench deck with the nodes saved, slow corner, low-power, 1 fF) show the pMOS gate nodes lagging VDD:

- PG, the beta multiplier's pMOS gate, was 70 mV above its settled value at the end of the edge. xp3 fell from 26 nA to 2.9 nA, NB sagged and the IBO sink fell from 54 nA to 11 nA.
- IBO was then 140 mV above its settled value, and each pull-up unit fell from 54 nA to 1.4 nA for several microseconds.
- VCAS, fed by xpv from PG, fell from 2.36 V to 1.82 V, and the collectors dropped with it.

Each node has junction and wire capacitance to VSS (the five sink drains on IBO and IBT, 25 fF of routes, xn2's drain on PG), and the sinks that must discharge it carry 26 to 54 nA at the slow corner.

With the 16-unit core a second path appears. xpv's drain junction couples VDD into VCAS, which rose from 2.36 V to 2.74 V on a rising step. The cascodes' source node follows, and C2 follows it later than C1 because it carries the array's 335 fF against C1's 65 fF. The difference reaches the pair directly (26 mV between C1 and C2 in the run we read), and VREF rose by up to 146 mV.

## Fix

- The sinks on IBT and IBO are now one device each (the amplifier switches its own units with the mode), so five drains no longer load each node.
- PG, IBT and IBO run between VDD shields, and their wire loads return to VDD. This took the worst dip at slow from 100 mV to 35 mV on the 8-unit core (with 0.3 pF to VDD on each node, low-power).

## Tried and not kept

- MIM caps of 1 pF from PG, IBT and IBO to VDD brought the worst dip at slow to 27 mV (8-unit core), and 0.3 pF brought it to 35 mV. Each node must then be discharged by its 50 to 100 nA sink at start-up, and fast-mode start-up at slow rose past the 30 us budget. With the 16-unit core, 0.3 pF on each node and 0.5 pF from VCAS to VSS brought the worst dip at slow from 146 mV to 47 mV, but fast-mode start-up at slow took 40.4 us (row 40 us) and the startup bench stopped with a time step too small at the fast corner. With the VCAS cap alone the bench stopped the same way at both slow and fast.
- A C1 load equal to C2's, in a copy of the core's wire loads, halved the worst dip at slow (322 to 145 mV). That is a layout matter of the array and is not changed here.
- The landed start-up does not release with the 16-unit core, and it kicks again during a fall at slow. With its pull-up copies grown fourfold, in a copy outside the configuration, the worst dip is 154 mV at tt and 202 mV at slow. Adding 0.5 pF from VCAS to VSS then gives 51 mV at tt and 78 mV at slow. Start-up takes 24.6 and 21.7 us at fast and 39.2 and 36.9 us at slow (low-power, fast), so fast mode at slow is past its 30 us budget. With the landed start-up the same cap stops the startup bench, so it is not in the circuit.

## Figures

The final runs (`signoff sim signoff/vref.toml line --corner tt|slow|fast`, schematic, 16-unit core with the estimated array loads) give:

| corner | dip_mv | worst case | recover_us |
|---|---|---|---|
| tt | 153 | fast, 10 pF, rise | 10.8 |
| slow | 322 | fast, 10 pF, fall | 14.3 |
| fast | 114 | fast, 10 pF, rise | 7.9 |

`line_recover` (20 us) is met at every corner. `line_dip` (24 mV) is missed everywhere and stands in `signoff/pending`. Holding VCAS needs capacitance to VSS that the VCAS generator can charge at start-up, or a VCAS generator that sources more than 150 nA. Holding PG, IBT and IBO needs the bias to discharge them faster than 50 nA allows. Both touch start-up, which is still held back by the 16-unit core (see the pending list).
