# Crossings

Before the corners count as closed, each block's shortest bench is run once outside CI at the crossings of the specification's ranges. With the core drawn, the runs below used `tools/bench.py` (`make bench ... CORE=build/layout/vref_core.extracted.spice`) on the extracted core, with the other blocks as schematics: slow process at -40 C and 3.6 V, fast process at 85 C and 2.7 V, and the passives set against the transistors (slow process with bcs passives, fast with wcs). The core bench stands for the core, the dc bench for the bias, the loop bench for the amplifier and the startup bench's fast-mode case for the start-up.

| bench, figure | slow, -40 C, 3.6 V | fast, 85 C, 2.7 V | slow, bcs passives | fast, wcs passives |
|---|---|---|---|---|
| core: box coefficient, code | 8.26 ppm/C, 7 | 6.86 ppm/C, 11 | 6.92 ppm/C, 11 | 8.26 ppm/C, 7 |
| dc: VREF at code 8, start-up current | 1.2032 V, 15.6 nA | 1.1912 V, 27.3 nA | not run | 1.2053 V, 28.9 nA |
| loop: margin low-power, fast | not finished | 90.3 and 90.0 deg | not run | 86.6 and 79.9 deg |
| startup: fast mode from a 10 us ramp | not run | 20.3 us | not run | 22.7 us |

Every run that finished gave its figures, and every figure meets its row. The slow-process runs of the loop and startup benches, and the dc bench at slow with bcs passives, were stopped unfinished or not started to free the machine for the sign-off run, so those crossings of the amplifier, the start-up and the bias are not covered on the extracted core. The first landing's schematic runs below covered them. The core's code follows the npn corner (hbt), not the MOS process or the supply, because the core bench feeds VCAS and the tail from the bench.

## First landing

With the first landing's schematic core of four npn units a site, every bench of the whole reference was run once outside CI at the crossings of the specification's ranges. The runs used `tools/bench.py` (`make bench`) on the schematic, at each process corner (typical, and slow and fast with their own passives) with -40 and 85 C and 2.7 and 3.6 V, and with the passives set against the transistors (slow with bcs passives, fast with wcs, typical with each). The trim bench sweeps its own temperatures and was run at both supplies. Every run gave its figures. The worst of each figure over these 106 runs is below.

| figure | worst | where |
|---|---|---|
| VREF before trim, code 8 | 1.1953 to 1.2095 V | fast, 85 C, 3.6 V and slow, 85 C, 2.7 V |
| start-up current while running | 38.7 nA | fast, 85 C, 3.6 V |
| box coefficient at the best code | 8.1 ppm/C | slow process with bcs passives |
| noise, low-power and fast | 17.6 and 16.3 uVrms | fast, 85 C, 3.6 V |
| rejection at 100 Hz, low-power and fast | 76.8 and 77.1 dB | 85 C, 2.7 V (fast and slow process) |
| phase margin, low-power and fast | 60.3 and 66.9 deg | slow, -40 C |
| settled error through the mode changes | 0.80% | slow, 85 C, 2.7 V |
| peak step on a mode change | 30.6 mV | fast, 85 C, 3.6 V |
| start-up, low-power and fast | 36.1 and 22.1 us | slow, -40 C, 2.7 V |
| start-up with +3 mV and -3 mV, after a dip | 36.0, 36.2 and 12.8 us | slow, -40 C, 2.7 V |

Two cases needed a change before they ran. The start-up bench's 10 ms ramp stopped with "timestep too small" at typical process with bcs passives, so its largest step was cut from 10 to 5 us. At fast process, -40 C and 2.7 V it stopped on the trim pins, which then took their bits through step functions of one code voltage, so each pin now takes a fixed bit again.
