# Layout: start-up nMOS fed through the substrate

The start-up's nMOS segment has a ptap strip of its own on VSS, and the substrate ring round the cell drops into the lowest channel, where the VSS port track starts. Magic's extraction matched the schematic, but `signoff run signoff/vref_startup.toml --only drc,lvs` failed LVS with "the device at (151.64, 20.04) reaches the rest of its net only through the well or substrate", on a finger of xvd.

## Cause

The ring's drop was added to the lowest channel after the Metal4 connectors between channels had been chosen. At that point, VSS had pins in the nMOS segment's channel only, so no connector joined that track to the port's. Magic merged the two through the substrate under the ties, which hid the open from the netgen match.

## Fix

The ring's drop goes into its channel before the connectors are chosen, so the nMOS segment's VSS track reaches the port on metal. LVS passes.
