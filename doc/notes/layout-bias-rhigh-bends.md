# Layout: the bias resistors keep their PCell bends

The bias has two bent rhigh resistors, xr (w=0.5u, l=36u, b=9, 1.08 MΩ) and xrs (b=44, 4.9 MΩ). We first turned them into straight strips in series, 8 and 36 strips of 45.8 um, which keeps their effective length within 0.1%. The dc bench at the slow corner (`python3 tools/bench.py dc --corner slow --core build/layout/vref_core.extracted.spice`) then lost its operating point: gmin and source stepping failed, and the transient fallback left VREF at 4.6 mV. With the bent resistors it gives 1.209 V.

## Cause

The operating point fails once xrs, in the VCAS replica between VX and VY, has many inner nodes. With xrs as 18 or 36 strips it failed, with 2 or 4 strips or as one straight strip it converged, and xr as 8 strips was harmless. The nodesets of `bench/guess.spice` reach VX and VY but none of the inner nodes.

## Fix

The netlist keeps both resistors bent, and the layout draws each with the rhigh PCell's own bends. At the kit's default ps of 0.18 um the PCell draws b=9 and b=44 as one unbroken poly path (the broken even b needs ps of 0.4 um or more). Magic extracts them with the netlist's l, b and ps, and LVS matches (`signoff extract signoff/vref_bias.toml vref_bias`). The start-up bench at the slow corner in low-power mode gave the same lp_us with both forms (38.2 and 38.1 us).
