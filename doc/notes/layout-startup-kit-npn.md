# Layout: a second top cell from the kit's npn

`python3 layout/rules.py build/layout/vref_startup.gds` refused the first start-up GDS with "has 2 top cells". Every `Kit` adds the npn13G2 cell of `sg13g2_pr.gds` and its subcells to the library, and the start-up places no npn, so that cell remained unreferenced at the top.

## Fix

`Kit` in `layout/parts.py` now adds the npn13G2 cell to a library only when a layout places it, so the start-up's and the amplifier's libraries hold no stray top cell.
