# Layout: bias gates coupled to switched nets in the amplifier

The first extraction of `vref_amp` coupled IBO to FL by 75 fF, IBT to TAIL, LPD and LPB by 32, 24 and 12 fF, and LPB to OUTB by 23 fF. FL is the common source of the 60 fast-mode load units and floats in low-power mode, so on the fall to 2.7 V it held IBO back and the load current collapsed. At the slow corner in low-power mode the line bench gave a dip of 52.4 mV with the extracted amplifier against 22.6 mV with its schematic (the row allows 24 mV). Fast-mode start-up overshot by 21.4% in 30.0 us against 13.0% in 28.3 us.

## Cause

Each row had one channel below it for its gates, drains, sources and switch nodes, and every net that left a channel climbed in one column at the left edge. IBO shared each load channel with FL, IBT ran beside LPD in the tail channel, and the mode ramps ran beside IBT in the mode channel and in the column. Gate drops crossed every track under the row.

Copies of the extracted netlist with single capacitors removed then showed what else counts. On IBO, each fF to a net other than VDD cost about 0.5 mV of dip, since the sink must remove that charge through 100 nA, while a fF to VDD gained only about 0.02 mV. About half of what remained on IBO after the rerouting was the fringe of the units' gate metal to the substrate. In the 1 fF case, VREF's coupling to FL and to VDD added a few mV more.

## Fix

- Each bias gate goes up to a band of its own above its row, between two VDD tracks that the well ties feed. The load gate's shields sit one track away, since its wire capacitance to VDD slows the fast-mode start-up. The mode row's IBT-gated sources sit at the left end of their well, and LP runs above IBT's upper shield.
- The row's n-well reaches under the bias gate's band, which turns the fringe to the substrate into capacitance to VDD (IBO to VSS went from 13.4 to 6.2 fF and the dip from 27.4 to 23.6 mV).
- OUTA and OUTB go up to a band of their own with empty tracks beside them. Where a quiet net shares a band with other nets, as TAIL, VREF, the Miller plate and OUTB's end of the nulling resistor do, it runs at the top of the band between VSS tracks. The nulling resistor now sits at the left end of the passives with both ends on the lower band, so OUTB and CZ no longer cross the strips' nets.
- IBT, IBO and OUTB climb one above the other in a lane at the left edge, IBT and IBO between two VDD lanes, and VREF climbs in a lane of its own. The mode ramps, FL and the supplies climb at the right edge, and the degeneration nets climb beside their strips.

Every coupling left between IBO, IBT, OUTA, OUTB or CZ and a switched net is now within 0.3 fF of what the devices' own terminals give with no wiring at all (IBO to FL is 2.6 fF, of which 2.5 fF is in the units). The cell grew from 236.7 by 191.8 um to 241.9 by 210.6 um.

| bench, slow corner | first layout | this layout | schematic |
|---|---|---|---|
| line.dip_mv, low-power | 52.4 | 23.0 | 22.6 |
| line.dip_mv, fast | 24.1 | 14.0 | 14.4 |
| startup.fast_overshoot_pct | 21.5 | 10.7 | 13.1 |
| startup.fast_us | 30.2 | 29.0 | 28.3 |
| loop.fast_deg | 70.3 | 70.0 | 69.4 |

The table reruns all three with the benches as they now stand, which take the overshoot over 1.2 V. Fast-mode start-up is still 0.7 us slower than with the schematic at -40 C. At -45, -35 and -20 C the schematic takes 29.0 to 29.1 us and this layout 28.9 to 30.0 us, with 0.7 to 2.5% less overshoot throughout. IBO now has 131 fF to VDD inside the amplifier, 65 fF of it in the units' own terminals. The schematic has none of it, and it adds to the bias's hold cap on IBO, which was sized without it.
