# Crossings

Before the corners count as closed, each block's shortest bench is run once outside CI at the crossings of the specification's ranges. With the core, the amplifier and the bias drawn, the runs below used `tools/bench.py` with `--leaf` for each of the three extractions (`make bench ... LEAVES=extracted`), the start-up as its schematic: slow process at -40 C and 3.6 V, fast process at 85 C and 2.7 V, and the passives set against the transistors (slow process with bcs passives, fast with wcs). The dc bench stands for the bias, the loop bench for the amplifier and the startup bench's fast-mode case for the start-up. The core is unchanged since the crossings of the drawn core below, so its bench was not run again.

| bench, figure | slow, -40 C, 3.6 V | fast, 85 C, 2.7 V | slow, bcs passives | fast, wcs passives |
|---|---|---|---|---|
| dc: VREF at code 8, ENABLE | 1.2099 V, 0 V | 1.2004 V, 0 V | 1.2011 V, 0 V | 1.2146 V, 0 V |
| loop: margin low-power, fast | 82.6 and 100.9 deg | 84.5 and 91.1 deg | 82.1 and 78.9 deg | 79.9 and 79.9 deg |
| startup: fast mode from a 10 us ramp, overshoot | 35.0 us, 20.4% | 18.9 us, 1.7% | 24.1 us, 11.0% | 20.1 us, 6.1% |

Every run gave its figures. The loop and dc benches now settle an operating point that does not converge from their guess by ngspice's transient operating point, 300 us with the supply held, and judge the state that it reaches. Before that the loop bench gave no figure at slow, -40 C, 3.6 V (VREF 1.234 V after the default 10 us) and at slow with bcs passives (a transient operating point that the bench voids), and the dc bench failed at both. The startup bench's low-power cases show that neither crossing has a state the reference can rest in: at slow, -40 C, 3.6 V it starts in 75.0 us from a 10 us ramp and at once after a 10 ms ramp (both offset cases and the dip as well), and with bcs passives in 34.2 us and at once. Two rows fail at these crossings: the fast-mode start-up at slow, -40 C, 3.6 V takes 35.0 us, past the architecture's 30 us though within the specification's 40 us, and the start-up overshoots by up to 20.4%, as it does at the slow corner (`signoff/pending`).

## Drawn core

With the core drawn, the runs below used `tools/bench.py` (`make bench ... CORE=build/layout/vref_core.extracted.spice`) on the extracted core, with the other blocks as schematics: slow process at -40 C and 3.6 V, fast process at 85 C and 2.7 V, and the passives set against the transistors (slow process with bcs passives, fast with wcs). The core bench stands for the core, the dc bench for the bias, the loop bench for the amplifier and the startup bench's fast-mode case for the start-up.

| bench, figure | slow, -40 C, 3.6 V | fast, 85 C, 2.7 V | slow, bcs passives | fast, wcs passives |
|---|---|---|---|---|
| core: box coefficient, code | 8.14 ppm/C, 4 | 6.13 ppm/C, 8 | 5.99 ppm/C, 8 | 8.27 ppm/C, 4 |
| dc: VREF at code 8, start-up current | 1.2092 V, 15.6 nA | 1.2004 V, 27.3 nA | 1.2005 V, 11.5 nA | 1.2146 V, 28.9 nA |
| loop: margin low-power, fast | void: operating point off the running reference | 84.4 and 90.6 deg | void: kicking operating point | 79.9 and 79.2 deg |
| startup: fast mode from a 10 us ramp | 39.5 us | 18.6 us | 26.4 us | 19.8 us |

These runs are of the circuit as it stands: the bias with its hold caps, the mode ramps of 1.2 pF, XR2P of 72.0 um, trim units of 10.8 um and the mirror with rhigh source degeneration. Every figure that a run gave meets its row; the fast-mode start-up at slow process, -40 C and 3.6 V is within 0.5 us of its 40 us row. Two crossings of the loop bench gave no figure, because the bench's operating point was not the running reference, which the bench voids:

- At slow process, -40 C and 3.6 V the loop bench's operating point fell back to ngspice's transient operating point and ended off the running reference: VREF of 1.139 V in low-power mode and 1.271 V with 4.5 uA of kick in fast mode. The dc bench (1.2092 V, 15.6 nA) and the startup bench (from a 10 us ramp) find the running reference at the same crossing. On the cores before this one the loop bench did not finish there within 20 minutes.
- At slow process with bcs passives the loop bench found an operating point with the start-up kicking, 3.7 uA of kick at VREF of 1.15 V in low-power mode and 1.217 V in fast mode. The dc bench (1.2005 V, 11.5 nA) and the startup bench find the running reference there, and a transient from a 10 us ramp in a copy of the dc bench released the kicks (RUN at VDD, ENABLE at 0 V, VREF 1.195 V, on the core before XR2P grew). The loop bench's own guess names schematic nodes of the core, which the extracted core does not have, so it lands on the kicking point; whether that point is stable in time was not shown.

The loop's margin at these two crossings is therefore not covered on the extracted core. The first landing's schematic runs below covered them, and the margins at the slow corner (67.7 and 69.3 deg, CI run) lie between the crossings that were covered.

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
