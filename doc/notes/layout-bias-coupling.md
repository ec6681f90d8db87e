# Layout: PG coupling in the bias

The beta multiplier of `vref_bias` runs in weak inversion, so PG, the gate node of its pMOS mirror, must follow VDD through a supply step to within a few mV. With the first layout the line bench at the slow corner in low-power mode gave a dip of 32.9 mV with the extracted bias against 22.6 mV with its schematic (the row allows 24 mV). PG had 91.8 fF to VDD but also 27.2 fF to other nets: 6.6 fF to VSS, 6.0 to KICK, 5.5 to IBO, 4.2 to NR, 2.3 to VCAS and 1.5 to NB. Without PG's wiring capacitors the dip fell back to 23.2 mV.

## Cause

PG had a shielded track at the top of the channel, but everything that reached it did not. The eight PG drains of xn2 rose on Metal4 over the nMOS row, over the substrate and 2.5 um from the NR drops beside them. The mirror's gates dropped into the channel, and the gate drop of xcpg ran 0.25 um beside the gate drop of xcibo for 24 um. In Magic's extraction a Metal3 to Metal4 crossing gives only 0.04 fF, while a parallel run costs 0.22 fF/um at the minimum Metal4 space and 0.15 fF/um between neighbouring Metal3 tracks. Crossings are therefore cheap and parallel runs are not.

Copies of the extracted netlist with single capacitors changed showed what else counts at the slow corner:

- Each fF from PG to a net other than VDD added about 0.3 mV of dip.
- NB, the sinks' gate, must follow VSS. Its 2.3 fF to IBT and IBO cost 2.4 mV, and 2.9 fF to VDD cost 2.5 mV.
- IBT and IBO must follow VDD. VSS lines beside their drains, which added about 10 fF to VSS on each, cost 4 mV.
- 100 fF more from PG to VDD gained 1.3 mV. Above about 110 fF, however, the low-power start-up overshoot at the slow corner jumps from 8.6% to 15 to 20%, so the layout keeps PG's wire capacitance to VDD near 100 fF.

## Fix

- PG never enters the channel. The mirror's gate bars are joined on Metal1 and the diode's drain runs up into them. xcpg sits on the cap row next to the mirror and reaches the bar on Metal2.
- The PG drains run down on Metal1 to a Metal2 track under the nMOS row, between two VDD tracks, over a VDD Metal1 plane that also flanks each drain on its way down. Between the two groups of xn2 units the plane stays low, clear of the other units' gates on NB.
- One Metal4 trunk with a VDD line on each side joins that track to the mirror's bar.
- Every second unit of a device in a matched row is turned, so that the drains of xn2 face each other and not the next unit's source on NR.
- NB runs between two VSS tracks. The drains of the sinks rise in the gap between units, away from their own gates on NB, between two VDD lines from the plane.
- A hold cap's gate drop leaves its gate bar where it comes least near PG's gates and wiring. The caps on PG take the first row, and later rows stand flush right so that their drops pass beside them.
- The well reaches down under the VDD, IBT and IBO tracks at the top of the channel, and 2 um further over the top row of caps.

| coupling, fF | first layout | this layout |
|---|---|---|
| PG to VDD | 91.8 | 102.3 |
| PG to VSS, KICK, VCAS, NR, NB | 6.6, 6.0, 2.3, 4.2, 1.5 | 3.0, 2.9, 1.1, 0.6, 0.4 |
| PG to IBO, IBT | 5.5, 0.6 | 0.1, 0.1 |
| IBT to VDD, VSS, NB | 41.3, 3.8, 1.2 | 58.9, 1.7, 0.7 |
| IBO to VDD, VSS, NB | 52.0, 3.8, 1.2 | 69.4, 2.6, 0.7 |

Of what remains on PG, about 6.9 fF comes from the devices' own terminals. An extraction of one unit with no wiring gives 0.31 fF from a drain strip to its gate, 0.21 fF from it to the substrate and 0.06 fF to the source strip. Over the eight units of xn2 that is 2.5 fF to KICK, 1.7 fF to VSS and 0.5 fF to NR. The mirror's drains give 0.9 fF to VCAS (xpv) and 0.3 fF each to KICK (xp4) and NB (xp5). The fringe of the PG gates to the substrate at the well's edge gives about 0.7 fF, and a much larger well only took 0.15 fF off it. IBT and IBO each keep 0.64 fF to NB from the drain strips of xt and xo. The cell grew from 130.2 by 64.2 um to 130.2 by 66.4 um.

| bench, low-power | first layout | this layout | schematic |
|---|---|---|---|
| line.dip_mv, slow | 32.9 | 24.3 | 22.6 |
| line.dip_mv, tt | 19.2 | 16.5 | 15.5 |
| line.dip_mv, fast | 14.5 | 12.3 | 11.4 |
| startup.lp_us, slow | 69.0 | 74.1 | 64.8 |
| startup.lp_overshoot_pct, slow | 8.9 | 6.4 | 13.1 |

The dip at the slow corner is still 0.3 mV over the row. The dc bench at the slow corner gives 1.20922 V with either layout.
