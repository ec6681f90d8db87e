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

## Clamp levels on the extracted core

With the core drawn and extracted, the function bench gave 8.6 mV at tt, 17.3 mV at slow and 10.5 mV at fast, the slow figure on the change to low-power mode. At slow the nMOS units turned off 2.7 us before the pMOS units. Each switch turns off after its ramp has crossed the distance from its clamp to its threshold, and the two distances differed by corner:

| corner | LPB clamp | LPD clamp below VDD | LPB ramp |
|---|---|---|---|
| slow | 1.542 V | 1.695 V | 0.06 V/us |
| tt | 1.373 V | 1.408 V | 0.12 V/us |
| fast | 1.232 V | 1.150 V | 0.25 V/us |

The switches turned off together when the LPD clamp sat 20 to 40 mV deeper than the LPB clamp. The LPD clamp spread over the corners almost twice as far as the LPB clamp, because XIDD1 sat in the VDD well and its body effect added to its threshold. A shorter XIDD moves the clamp by the same amount at every corner, so it trades slow against tt and fast. With XIDD1 in its own well tied to its source, the spread comes within 60 mV of the LPB clamp's (0.27 to 0.37 V against 0.31 V from slow to fast), and the width then sets the level.

| XIDD1 and XIDD2 | tt | slow | fast |
|---|---|---|---|
| 8/1 um, VDD well (landed) | 8.6 mV | 17.3 mV | 10.5 mV |
| 2/0.5 um, VDD well | | 14.9 mV | |
| 8/0.5 um, VDD well | 18.3 mV | 8.5 mV | |
| 8/0.6 um, VDD well | 12.2 mV | 10.5 mV | |
| 8/0.65 um, VDD well | 9.1 mV | 12.2 mV | 21.0 mV |
| 8/0.7 um, VDD well | 9.0 mV | 13.4 mV | |
| 8/0.5 um, VDD well, XILD 2/0.5 um | 8.5 mV | 15.4 mV | |
| 8/1 um, XILD1 a pMOS in its own well | 19.0 mV | 19.5 mV | |
| 1/2 um, XIDD1 in its own well | 10.6 mV | 11.5 mV | 11.8 mV |
| 3/2 um, XIDD1 in its own well (kept) | 9.4 mV | 8.6 mV | 11.2 mV |

These come from a copy of the function bench deck with the nodes saved (extracted core). We keep 3/2 um with XIDD1 in its own well. The final runs (`signoff sim signoff/vref.toml function --corner tt|slow|fast`, extracted core) give:

| corner | to low-power | to fast | settled error |
|---|---|---|---|
| tt | 6.7 mV | 9.5 mV | 0.17% |
| slow | 2.4 mV | 7.3 mV | 0.27% |
| fast | 9.0 mV | 11.8 mV | 0.74% |

The `mode_step` row (12 mV) was met at every corner. These runs included the MIM supply step caps of the bias that were later removed (see the note on the line step), which had moved the fast corner's figure from 11.7 to 11.8 mV.

## Slower ramps

The bias's MOS hold caps (the note on the line step) took the step at the fast corner to 12.1 mV, past the row, and 12.6 mV with a shorter beta multiplier that was tried with them (function bench at the fast corner, extracted core). Since the step comes from the units' turn-on, a slower turn-on is the direct lever: XCLPB and XCLPD grew from 0.8 to 1.2 pF (28 by 28 um), so both ramps fall to about 0.08 V/us at typical. The step at the fast corner fell to 9.2 mV with that shorter beta multiplier, and the fast-mode settling after the change rose from 4.9 to 5.9 us.

## Still open

Before the slower ramps, the change to fast mode at the fast corner stepped VREF by 10.5 to 11.9 mV whatever the LPD clamp, with both switch types turning on within 0.1 us of each other. The step comes from the turn-on itself (charge injection and the loop's response to the units' current).
