# Amplifier and bias: VREF step on a mode change

The function bench switches fast, low-power and fast again and prints the peak deviation of each change from the value before it (`step_mv`). The first whole reference stepped VREF by 114 mV on the change to fast mode and by 40 mV on the change to low-power (typical corner, schematic). Moving the bias's sink switches into the units' sources, weakening the amplifier's LPB inverter and giving the mirror's fast-mode units full length brought it to 19 mV at typical, 13 mV at slow and 31 mV at fast. The rest of this note covers that remaining step.

## Cause

We read the waveform of every amplifier and bias node around each change at the fast corner (function bench deck with the nodes saved, schematic, 8-unit core):

- The bias switched its sink units through its own minimum-size inverter, within 50 ns of the LP edge. IBO and IBT then moved by n·VT·ln 5 (2.665 to 2.909 V) with the time constant of their diodes, over 2 to 3 us.
- The amplifier switched its mirror and second-stage nMOS units with LPB in about 0.3 us.
- On the change to low-power mode the second-stage nMOS units were off by 150.4 us while the pull-up units still carried 353 nA each (200 nA once settled), so the remaining unit took 5.7 uA, OUTB rose by 41 mV and VREF reached 1.2253 V.
- On the change to fast mode the nMOS units were on by 650.4 us while the pull-up units carried 567 nA (975 nA once settled), and VREF fell to 1.1713 V.

The step therefore comes from the pMOS sources following a bias node with an RC-like lag while the nMOS units follow a fast switch edge.

## Fix

The bias now gives 100 nA on IBT and IBO in both modes, and the amplifier switches the extra units of every stage at their sources: 24 tail units and 60 pull-up units through pMOS switches on LPD, the mirror and second-stage nMOS units through nMOS switches on LPB, as before. IBT, IBO and OUTB then stay put across a mode change. Three further problems had to be solved on the way:

- Source-switched pMOS units couple their source swing into the gate node. With units of the low-power size, FL swung 0.4 V and pushed IBO up by 42 mV, and VREF fell 36 mV. The extra pMOS units now have a quarter of the gate area (1 by 2 um, equal W/L), which brought the kick on IBO to about 14 mV.
- Edges from weak inverters into MIM caps are RC-shaped, so a switch near the far rail turns off late. The nMOS units turned off 0.2 us before the pMOS units and VREF rose 27 mV. LPB and LPD now come from current-starved inverters (100 nA into 0.8 pF), which give linear ramps of equal slope, and two diodes clamp each ramp a little past the switch threshold, so every switch turns off within a few microseconds of the edge.
- Fast edges (strong inverters) gave steps of up to 50 mV, and an LPD slaved to LPB through an nMOS detector (XDET) gave 24 to 33 mV, because LPD moved too slowly behind it. Neither was kept.

On the 8-unit core the starved ramps gave 8.1, 13.1 and 9.6 mV at tt, slow and fast. On the 16-unit core, with Cc of 8.4 pF, the function bench gives the figures below (`signoff sim signoff/vref.toml function --corner ...`, schematic).

| corner | to low-power | to fast | settled error |
|---|---|---|---|
| tt | 11.3 mV | 19.2 mV | 0.19% |
| slow | 10.7 mV | 11.5 mV | 0.55% |
| fast | 13.4 mV | 11.1 mV | 0.32% |

## Still open

The `mode_step` row (12 mV) is met at slow and missed at tt and fast, and it is listed in `signoff/pending`. The switches turn on where LPB passes the nMOS threshold and LPD passes the pMOS threshold, and the two thresholds differ from corner to corner, so equal ramps match the switches only roughly. A faster turn-on ramp (300 nA) shortened fast-mode start-up but raised the step at tt to 37.8 mV, so it was not kept.

The landed start-up does not release with the 16-unit core, and its kicks act on OUTB and VREF during the changes. With its pull-up copies grown fourfold, in a copy outside the configuration, the function bench gives 9.2 mV at tt, 19.4 mV at slow and 13.4 mV at fast (all on the change to low-power mode). At slow the pMOS units then turn off about 2 us after the nMOS units (LPB and LPD both ramp at 0.058 V/us there). Pulling the LPD clamp 70 mV closer to VDD (clamp diodes of W/L 32) made every corner worse (12 to 37 mV), so it was not kept. The next step is a turn-off that does not depend on two thresholds, for example one ramp that drives both switch types through matched devices.

