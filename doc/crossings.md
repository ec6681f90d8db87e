# Crossings

Before the corners count as closed, each block's shortest bench is run once outside CI at the crossings of the specification's ranges. With the core drawn, the runs below used `tools/bench.py` (`make bench ... CORE=build/layout/vref_core.extracted.spice`) on the extracted core, with the other blocks as schematics: slow process at -40 C and 3.6 V, fast process at 85 C and 2.7 V, and the passives set against the transistors (slow process with bcs passives, fast with wcs). The core bench stands for the core, the dc bench for the bias, the loop bench for the amplifier and the startup bench's fast-mode case for the start-up.

| bench, figure | slow, -40 C, 3.6 V | fast, 85 C, 2.7 V | slow, bcs passives | fast, wcs passives |
|---|---|---|---|---|
| core: box coefficient, code | 8.14 ppm/C, 4 | 6.13 ppm/C, 8 | 5.99 ppm/C, 8 | 8.27 ppm/C, 4 |
| dc: VREF at code 8, start-up current | void: operating point at zero current | 1.2007 V, 27.3 nA | 1.2007 V, 11.5 nA | 1.2148 V, 28.9 nA |
| loop: margin low-power, fast | not run (see below) | 89.9 and 90.8 deg | void: kicking operating point | 86.1 and 80.5 deg |
| startup: fast mode from a 10 us ramp | 38.9 us | 23.5 us | 31.0 us | 19.4 us |

These runs are of the circuit as it stands: the bias with its hold caps, the mode ramps of 1.2 pF, XR2P of 72.0 um and trim units of 10.8 um. Every figure that a run gave meets its row. The loop bench at slow process, -40 C and 3.6 V had not finished after 20 minutes on the core with 9.4 um trim units and was stopped, as on the core before it; `tools/bench.py` writes its log only at the end, so where it stalled is not known, and it was not run again. That crossing of the amplifier is not covered on the extracted core; the first landing's schematic run below covered it. Two crossings gave no figure, because the bench's operating point was not the running reference, which the bench voids:

- The dc bench at slow process, -40 C and 3.6 V found no operating point from its guess and fell back to ngspice's transient operating point, which ended at zero current (VREF within 5 mV of 0 V). The startup bench at the same crossing started the reference from a 10 us ramp to 1.2093 V, so the running point exists there; the guess does not reach it. The same crossing gave 1.2032 V and 15.6 nA on the core before XR2P grew, and was void on the two cores since.
- The loop bench at slow process with bcs passives found an operating point with the start-up kicking in low-power mode, 3.6 uA of kick at VREF of 1.17 V; in fast mode it found the running reference (11.5 nA, 1.2007 V), as the dc bench and the startup bench did at the same crossing, and a transient from a 10 us ramp in a copy of the dc bench released the kicks (RUN at VDD, ENABLE at 0 V, VREF 1.195 V, on the core before XR2P grew). The loop bench's own guess (its emitter guesses are older than the other benches') lands on the kicking point; whether that point is stable in time was not shown. The loop bench on the two earlier cores gave the same kicking point in low-power mode at this crossing, and on the one with 9.4 um trim units in fast mode as well.

A second guess of SENSE (0.78 V below VDD, as the trim bench retries) was tried in copies of the dc and loop benches and did not reach the running point at either crossing, so it was not kept. The core's code follows the npn corner (hbt), not the MOS process or the supply, because the core bench feeds VCAS and the tail from the bench.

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
