# Layout: the MIM PCell and its terminals

The Miller cap and the two ramp caps of `vref_amp` are cap_cmim devices. The first call to `layout/devices.py` stopped with "SG13_dev has no PCell cap_cmim".

## Cause

The kit's PCell library names the device `cmim`; cap_cmim is only the model's name. The PCell draws the MIM layer, the Metal5 bottom plate 0.6 um past it and the TopMetal1 top plate with its Vmim array, and nothing that reaches the wiring below Metal5.

## Fix

The layout script calls `cmim` with the netlist's w and l, and brings both plates down to Metal4 pins under the cap's lower edge:

- bottom plate: a Metal5 tab out of the plate with one Via4;
- top plate: a TopMetal1 strip 2.4 um wide down past the bottom plate to a Metal5 island 0.6 um from the plate, joined by one TopVia1 (0.42 um, enclosed by 0.1 um of Metal5 and 0.42 um of TopMetal1), and a Via4 from the island.

Magic extracts both MIMs of the Miller cap with VREF on the top plate, as the netlist has them, and LVS merges them into one device.
