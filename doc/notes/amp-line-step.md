# Amplifier and bias: VREF on a fast supply step

The line bench steps VDD from 2.7 to 3.6 V and back with 1 us edges, with 1 fF and with 10 pF on VREF, in both modes. It prints the peak deviation from the value settled before each step (`dip_mv`) and the time until VREF stays within 0.5% of that value (`recover_us`). On the landed circuit (8-unit core, slow corner, schematic) the fall to 2.7 V took VREF to 0.759 V with 1 fF (447 mV low) and 91 mV low with 10 pF, back within 0.5% after 12.3 and 14.4 us. Every rising step moved VREF by about 30 mV.

## Cause

The waveforms of the bias and amplifier nodes through the fall (line bench deck with the nodes saved, slow corner, low-power, 1 fF) show the pMOS gate nodes lagging VDD:

- PG, the beta multiplier's pMOS gate, was 70 mV above its settled value at the end of the edge. xp3 fell from 26 nA to 2.9 nA, NB sagged and the IBO sink fell from 54 nA to 11 nA.
- IBO was then 140 mV above its settled value, and each pull-up unit fell from 54 nA to 1.4 nA for several microseconds.
- VCAS, fed by xpv from PG, fell from 2.36 V to 1.82 V, and the collectors dropped with it.

Each node has junction and wire capacitance to VSS (xn2's drain on PG, the sink drains and the pull-up units' gate-drain overlap on IBT and IBO), and the sinks that must discharge it carry 26 to 54 nA at the slow corner. A cap to VDD does not remove that charge, but it shares it, so the gate voltage moves less during the edge.

With the 16-unit core a second path appears. VCAS is one diode (xrep) above VX, and VX sits on xrs, a PTAT resistor of several megohms. A change in xpv's current therefore moves VCAS by hundreds of millivolts. On a rising step at tt in fast mode (extracted core) PG lagged VDD by only 22 mV, but that raised xpv's current from 150 to about 280 nA for a microsecond, and VCAS rose from 2.39 to 2.82 V and took 8 us to return. The cascodes' source node follows, C2 follows it later than C1 because it carries the array's load, and the collectors parted by up to 14 mV.

## What remained

With the single sinks and the VDD-side routes the collapse was gone, and the worst deviation was 76.6, 90.4 and 71.3 mV at tt, slow and fast (extracted core). With MOS hold caps of 20 by 10 um on PG, 16 by 10 on IBT and 24 by 10 on IBO, and a pMOS cap across xrs (below), it was 27.7 mV at slow, in low-power mode with 1 fF on the fall. Copies of the line bench deck for that case (slow corner, extracted core, nodes saved) split it by replacing one part at a time with an ideal one:

| deck copy | VREF | VSG of PG | IBT | VCAS |
|---|---|---|---|---|
| as built | -27.7 mV | -29.2 mV | -38.6 mV | -182 mV |
| xpv an ideal 150 nA source | -24.6 mV | -31.7 mV | -40.3 mV | -9 mV |
| xt and xo ideal 100 nA sinks | -11.6 mV | -29.2 mV | -2.9 mV | -182 mV |
| both | -4.5 mV | -31.7 mV | -3.1 mV | -9 mV |

Each column is the peak deviation from the value settled before the fall. Most of the dip came through the sinks: their gate NB follows the beta multiplier's current, which falls while PG lags VDD, and IBT and IBO then lag as well. The rest came through VCAS. Both start at PG. PG must follow VDD down by 0.9 V in 1 us, and the charge of its capacitance to VSS has to leave through xp3 and xn2, which carry 26 nA at the slow corner. Most of that capacitance is xn2's drain, 64 um wide in eight 8 um fingers; PG's other devices are pMOS, whose junctions sit in the VDD well. A drain's junction and overlap scale with its width.

## Fix

- The sinks on IBT and IBO are one device each (the amplifier switches its own units with the mode), so five drains no longer load each node.
- PG, IBT and IBO run between VDD shields, and their wire loads return to VDD.
- pMOS gate capacitance to VDD holds PG, IBT and IBO through a step: xcpg (30 by 10 um, 0.65 to 0.9 pF over the corners), xcibt (16 by 10 um, 0.5 to 0.65 pF) and xcibo (24 by 10 um, 0.75 to 0.95 pF). Each is an hv pMOS with its source, drain and well on VDD and its gate on the node, which sits 0.54 to 0.82 V below VDD; the values come from an ac reading of the kit's model at each corner's VSG. Unlike the MIM caps tried before on these nodes, they left every operating point in place.
- A 1.35 pF MIM cap across xrs (xcvx, 30 by 30 um) holds VX against a change of xpv's current, so VCAS moves far less. Without it the fast-mode cases dipped 53 to 56 mV at every corner.
- The amplifier's mode ramps got 1.2 pF instead of 0.8 pF. The hold caps had taken the mode step at the fast corner from 11.5 to 12.1 mV, past its own row of 12 mV; the slower ramps bring it under 9 mV (the note on the mode step).
- The transient benches (line, startup, function, iq) run at vntol 10 uV: at the default 1 uV several of the circuits tried here stopped a transient with a time step too small in one npn unit of the extracted array, each in a different case and corner.

The cap on PG trades the slow corner's dip against its fast-mode start-up: 20 by 10 um (0.45 pF at slow) gave 26.5 mV and 33.6 us, 30 by 10 um (0.65 pF at slow) gave 23.4 mV and 38.2 us (line and startup benches at the slow corner, extracted core), against 24 mV and 40 us; with the core as it stands, 23.6 mV and 37.9 us. Both rows pass there with little to spare, and the slow corner is where both are worst.

## Tried and not kept

- A 1.3 pF MIM cap across xrs (xcvx, VX to VY) gave the extra xpv current a path into xqv, so VCAS rose by 0.11 V instead of 0.43 V, and MIM caps to VDD of 0.38 pF on PG, 0.29 pF on IBT and 0.43 pF on IBO held the gate voltages through a fall. Together they reached 22.2 mV at tt, 30.4 mV at slow and 22.0 mV at fast (table below). With all four in place the noise bench found no operating point at typical, in its fast-mode run first and then in its low-power run once more nodes were guessed. Gmin and source stepping both failed, and ngspice fell back to a transient operating point at VREF of 0 V, which the bench voids. The same deck converged with either xcvx or the three gate caps removed, and at reltol 1e-3. At reltol 1e-3 the trim bench then still left the running reference at code 0 at typical, in a run that also carried a guess of the start-up's RUN node, which we later found to break the loop bench's operating point by itself, so that trim failure is not shown to come from the caps. With a sign-off run near, the caps were removed rather than the operating points of five benches made to depend on a looser reltol. Holding these nodes with MOS gate capacitance, which puts no 55 mOhm series resistor into the matrix, was tried next and is kept (above).
- MIM caps of 1 pF from PG, IBT and IBO to VDD brought the worst dip at slow to 27 mV on the 8-unit core, but fast-mode start-up at slow rose past the 30 us budget. With the 16-unit core, 0.3 pF on each node and 0.5 pF from VCAS to VSS gave 47 mV at slow, but fast-mode start-up took 40.4 us and the startup bench stopped with a time step too small at the fast corner.
- A C1 load equal to C2's, in a copy of the core's wire loads, halved the worst dip at slow (322 to 145 mV). That is a layout matter of the array and is not changed here.
- A 1.3 pF cap from VX to VSS gave 26.5 mV at tt as well, but it must be charged to 1.4 V at start-up, where the cap across xrs charges only to the PTAT drop.
- Narrowing the beta multiplier's pMOS devices, xpv, xn5 and the sinks by four changed neither figure (29.6 mV at tt, 89.4 mV at slow). Narrowing xn1 and xn2 as well left the start-up kicking, because the start-up's threshold device is sized as a quarter of xn1.
- An nMOS from PG to NB with its gate on KICK, meant to discharge PG while the kick holds KICK above NB, did not conduct at the slow corner (0.53 V of gate drive at -40 C), and start-up did not change.
- MOS hold caps with the beta multiplier as it was (4 um long): 0.35 pF on PG, the IBT and IBO caps above and a 40 by 10 um pMOS across xrs gave 19.6, 27.7 and 17.8 mV at tt, slow and fast, with fast-mode start-up at slow in 32.8 us.
- A larger cap on PG with that beta multiplier: 0.7 pF (40 by 10 um) gave 22.2 mV at slow, but fast-mode start-up at slow took 42.4 us against its 40 us row; 1.4 pF gave 14.0, 19.4 and 11.7 mV at tt, slow and fast, with start-up at slow in 51.3 us; 2.8 pF gave 18.1 mV at slow (deck copy). At the slow corner xn2 discharges PG's cap at about 57 nA after the ramp, because its source resistor limits it, and that sets the start-up time.
- xn1 and xn2 a quarter as wide at the same length (1 by 4 um, and 8 by 4 um): PG's VSG moved 9.4 mV instead of 29 mV and the dip at slow fell to 14.7 mV, but W/L fell fourfold, the pair left weak inversion and the bias current rose by a third. At the fast corner VCAS then sat at 3.05 V, a fall to 2.7 V clipped it, and VREF dipped 92 mV. With 1 um length at W/L 1 the current was 28 and 107 nA at slow and fast; at 0.5 um it rose further.
- A start-up pull-down on PG (an nMOS from PG to VSS on ENABLE, 0.5 by 40 um, with PG a new port of both blocks) discharged PG within the ramp, but it raised KICK to 0.85 V with the rest of the bias, the kick-inflated threshold held RUN at 0.04 V, and the kicks never stopped (slow corner, deck copy).
- xn1 and xn2 a quarter as long and a quarter as wide (2 by 1 um, and 16 by 1 um in eight fingers), which keeps their W/L and cuts xn2's drain on PG fourfold, with 0.45 pF on PG and the pMOS cap across xrs below: 13.1, 17.3 and 12.6 mV at tt, slow and fast, fast-mode start-up at slow in 31.0 us, and the bias current 10 to 13% higher. But from the benches' guess the operating point at typical fell to the zero-current state through ngspice's transient fallback, so the trim bench at typical ran its codes through that fallback and stopped once with a time step too small. The shorter pair would need new guesses and its own mismatch run, and was left for a later change.
- A 40 by 10 um pMOS cap across xrs (VX to VY, in its own well at VX) took 1.7 mV off the worst dip at slow (19.4 against 21.1 mV, with 1.4 pF on PG), but with it the trim bench at typical stopped with a time step too small at its first step up from 27 C, and the startup bench's dip case at typical ran for over 30 minutes against 13 s without it. It was removed.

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
| 0.38 pF | 0.29 pF | 0.43 pF | 30.4 mV | 22.2 mV | 33.4 us | 37.8 us |
| 0.38 pF | 0.48 pF | 0.72 pF | 25.1 mV | | 36.7 us | 40.0 us |

Every row includes the cap across xrs. None of these MIM caps is in the circuit now. The 0.72 pF row still misses 24 mV at slow and leaves 3.3 us of the 40 us start-up row. With 0.48 pF on IBO the line bench stopped at slow in the fast-mode 1 fF case, with a time step too small in one npn of the extracted core 18 us into the ramp, so that row's slow figure leaves that case out. With 0.43 pF every case ran; that set was then removed for the noise bench's operating point. The cap on PG is what costs start-up time. Holding PG through a fall at slow needs more than xn2's 26 nA, or a start-up that discharges PG directly, and both touch the start-up.

## Figures

The line bench on the circuit as it stands (`signoff sim signoff/vref.toml line`, extracted core with XR2P of 72.0 um and trim units of 10.8 um) gives:

| corner | dip_mv | worst case | recover_us |
|---|---|---|---|
| tt | 18.7 | fast mode, 10 pF, rise | 4.3 |
| slow | 23.6 | low-power, 1 fF, fall | 10.4 |
| fast | 18.5 | fast mode, 10 pF, rise | 3.5 |

Both rows, `line_dip` (24 mV) and `line_recover` (20 us), are met at every corner, the dip at the slow corner by 0.4 mV. Before the hold caps the same bench gave 76.6, 90.4 and 71.3 mV, and the landed 8-unit circuit 447 mV at slow with 1 fF.
