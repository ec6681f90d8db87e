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

## Tried and not kept

- A 1.3 pF MIM cap across xrs (xcvx, VX to VY) gave the extra xpv current a path into xqv, so VCAS rose by 0.11 V instead of 0.43 V, and MIM caps to VDD of 0.38 pF on PG, 0.29 pF on IBT and 0.43 pF on IBO held the gate voltages through a fall. Together they reached 22.2 mV at tt, 30.4 mV at slow and 22.0 mV at fast (table below). With all four in place the noise bench found no operating point at typical, in its fast-mode run first and then in its low-power run once more nodes were guessed. Gmin and source stepping both failed, and ngspice fell back to a transient operating point at VREF of 0 V, which the bench voids. The same deck converged with either xcvx or the three gate caps removed, and at reltol 1e-3. At reltol 1e-3 the trim bench then still left the running reference at code 0 at typical, in a run that also carried a guess of the start-up's RUN node, which we later found to break the loop bench's operating point by itself, so that trim failure is not shown to come from the caps. With a sign-off run near, the caps were removed rather than the operating points of five benches made to depend on a looser reltol. Holding these nodes with MOS gate capacitance, which puts no 55 mOhm series resistor into the matrix, is the next thing to try.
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

Every row includes the cap across xrs. None of these caps is in the circuit now. The 0.72 pF row still misses 24 mV at slow and leaves 3.3 us of the 40 us start-up row. With 0.48 pF on IBO the line bench stopped at slow in the fast-mode 1 fF case, with a time step too small in one npn of the extracted core 18 us into the ramp, so that row's slow figure leaves that case out. With 0.43 pF every case runs, and that size is kept. The cap on PG is what costs start-up time. Holding PG through a fall at slow needs more than xn2's 26 nA, or a start-up that discharges PG directly, and both touch the start-up.

## Figures

The line bench on the circuit as it stands, without the hold caps (`signoff sim signoff/vref.toml line`, extracted core), gives:

| corner | dip_mv | recover_us |
|---|---|---|
| tt | 76.6 | 9.7 |
| slow | 90.4 | 13.3 |
| fast | 71.3 | 7.0 |

`line_recover` (20 us) is met at every corner. `line_dip` (24 mV) is missed at every corner and stands in `signoff/pending` with these figures. The landed 8-unit circuit gave 447 mV at slow with 1 fF, so the single sinks and the VDD-side routes of PG, IBT and IBO remove the collapse, and what remains is the VCAS path and the lag of the gate nodes described above.
