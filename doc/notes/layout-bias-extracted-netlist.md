# Layout: the bias's npn loses selft=0 in extraction

The first full run of `signoff/vref_bias.toml` stopped the start-up bench at every corner with "timestep too small", blamed on the bias's npn13G2 (xqv).

## Cause

Magic's netlist carries only each device's geometry, so xqv took the kit's default of `selft=1`, as the core's units did (see the note on the extracted core's self-heating). xqv starts from zero current, where the thermal node stalls the solver.

## Fix

`layout/extracted.py` writes `build/layout/vref_bias.extracted.spice` with `selft=0` on xqv and without the shorted dummies, and the configuration names it as the bias's `extracted` netlist. Note that `signoff extract` with a configuration that names an `extracted` netlist matches the layout and writes that given netlist back to `build/extracted/vref_bias.spice`. Magic's own netlist, which `layout/extracted.py` reads, therefore comes from a configuration without it, as `layout/extract.toml` does for the core.
