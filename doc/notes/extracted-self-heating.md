# Extracted core: npn self-heating back on, shorted dummies out

The first sign-off run of the drawn core (`signoff run signoff/vref_core.toml`) stopped in the core bench at the fast corner. At code 14 and 46 C the DC sweep ended with "timestep too small", blamed on one of the dummy npn13G2 units, so `core_tc` had no value there. Typical and slow gave their figures.

## Cause

Magic's netlist carries each device's geometry and nothing else. Every schematic npn13G2 sets `selft=0`, because self-heating stalls the solver at zero current and heats nothing at these currents, but every extracted npn13G2 took the kit's default of `selft=1`. The 52 dummy units, with all terminals on VSS, sit at exactly the zero current where the thermal node stalls.

## Fix

`make extracted` runs Magic's extraction (`signoff extract layout/extract.toml vref_core`) and `layout/extracted.py`, which writes `build/layout/vref_core.extracted.spice` with `selft=0` on every npn13G2 instance and changes nothing else. Both configurations name that netlist as the core's `extracted` netlist, which signoff holds to the schematic and to Magic's capacitance. The failing deck of that run, given the restored netlist, ran all 16 codes to 8.2 ppm/C at code 10. The next `signoff run signoff/vref_core.toml` met `core_tc` at all three corners.

## Shorted dummies

With the whole reference on the extracted core, the trim bench at typical then lost its operating point at most codes: gmin and source stepping failed and ngspice fell back to a transient operating point, and the bench voided codes 0 and 1 (`signoff sim signoff/vref.toml trim --corner tt --samples 0`). The same bench on the schematic core gave 6.58 ppm/C at code 9. The extracted netlist differs by the parasitic capacitors, which do not enter an operating point, and by 62 dummy devices with every terminal on one net, 52 of them npn13G2 units on VSS. `layout/extracted.py` now leaves such devices out, as LVS does, since they carry no current and no charge. The trim bench on that netlist gave 6.58 ppm/C at code 9 at typical (`make bench BENCH=trim CORE=...`), like the schematic.
