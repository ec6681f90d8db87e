# Benches: the core alone needs the sense diode

The core bench judges `vref_core` by itself, as its configuration of kind analog requires. No amplifier closes the loop. The bench drives VREF from a source, holds both pair drains at 0.52 V and reads each drain current, and finds the VREF at which the two currents are equal. It does this at the 13 temperatures of the trim bench for all 16 codes and prints the box coefficient of the flattest code with the trim bench's formula, that code, its balance at 27 C (`vref_v`) and the balance at code 8 and 27 C (`mid_vref_v`).

The other pins are fed as the rest of the reference would feed them:

| pin | source |
|---|---|
| VCAS | 2.40 V at 27 C rising 1.2 mV/K, through 200 kOhm (the whole reference gives 2.33 to 2.48 V at typical) |
| TAIL | a copy of the amplifier's tail source, six pMOS units off a diode fed with 100 nA |
| SENSE | a copy of the start-up's sense diode (xsense), diode-connected to VDD |
| TRIM3 to TRIM0 | VDD or 0 V through 1 kOhm |
| OUTA, OUTB | 0.52 V through two ammeters (the loop gives 0.49 and 0.54 V at typical) |

## Cause

SENSE is the drain of the sense unit's cascode. Left open, the sense unit saturates and its base current loads VB. With SENSE open the core bench gives a balance of 1.1821 V at code 8 instead of 1.1978 V and chooses code 14 at 8.01 ppm/C instead of code 9 (typical, schematic, the bench deck without XSENSE). With a copy of xsense the sense unit's collector sits where it does in the whole reference.

## Method

A coarse sweep of VREF from 1.05 to 1.35 V in 30 mV steps at 27 C brackets the balance of each code. Nine points 5 mV apart around it are then swept against temperature, and the balance at each temperature is the root of the quadratic through the two bracketing points and the point below them. A run prints an `Error:` line, which voids it, when a code has no balance in the coarse range or at any temperature within 20 mV of its coarse balance. The known-answer test gives the bench a stand-in core whose balance is known at every code and temperature and whose drain currents are exponential in VREF. It must find the flat code at both ends and in between, the box coefficient within 1% and the balance within 20 uV, and a stand-in with no balance in range must fail.

## Results

| core bench, schematic | tt | slow | fast |
|---|---|---|---|
| code | 9 | 7 | 11 |
| tc_ppm | 6.93 | 8.32 | 6.79 |
| vref_v, V | 1.2008 | 1.2020 | 1.2023 |
| mid_vref_v, V | 1.1978 | 1.2052 | 1.1934 |
| whole loop at code 8 (dc bench), V | 1.1980 | 1.2053 | 1.1936 |
| trim bench code and tc_ppm | 9, 6.58 | 6, 8.32 | 11, 7.21 |

The balance at code 8 lies within 0.2 mV of the whole loop at all three corners (`signoff sim signoff/vref_core.toml core --corner ... --schematic` and `signoff sim signoff/vref.toml dc`). The core bench picks the same code as the trim bench at typical and fast and one code higher at slow, with the same box coefficient of 8.32 ppm/C. A run takes about 42 s on one thread.
