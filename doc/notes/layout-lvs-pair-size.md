# Layout: LVS could not size the input pair

The input pair's width and length are parameters (w_pair, l_pair) that `circuit/amp_sizes.spice` sets, and `circuit/vref_core.spice` does not include that file. The first `signoff extract signoff/vref_core.toml vref_core` stopped before any match, because it could not work out w_pair from the schematic's files.

## Fix

The core configuration lists both files as the schematic (`circuit/amp_sizes.spice`, then `circuit/{cell}.spice`), so LVS reads the sizes that the benches simulate.
