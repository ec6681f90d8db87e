# geode-vref

geode-vref is a 1.200 V microwatt bandgap voltage reference, hard IP for the always-on domain of a power-management chip on IHP SG13G2. It is a Brokaw cell with npn13G2 transistors at a 1:8 ratio, sensed by a two-stage Miller amplifier whose input pair and mirror are sized from a fitted flicker-noise model. It runs from 2.7 to 3.6 V over -40 to 85 C, drives 10 pF with no DC load, and has a low-power mode for sleep and a fast mode for when the regulators switch. Four trim pins set the PTAT resistor ratio in 16 steps.

## Block diagram

```
 VDD ──┬───────────────┬──────────────────────────┬───────────────────────────┐
       │               │                          │                           │
   ┌───┴─────┐ IBT,IBO ┌┴─────────────────┐  VCAS ┌┴───────────────────────┐   │
   │ bias    ├────────►│ amp              │  ┌───►│ core                   │   │
   │ beta    │ 100 nA  │ tail, mirror,    │  │    │ two cascodes, one      │   │
   │ mult.   ├─ VCAS ──┼──────────────────┼──┘    │ source node, RC1, RC2  │◄──┼── TRIM[3:0]
   │ rhigh   │         │ 2nd stage, Cc+Rz │◄─────►│ pMOS pair on C1, C2    │   │
   └────▲────┘         └──▲─────┬─────────┘ TAIL  │ Q1: 16 npn, Q2: 128 npn│   │
        │ KICK      LP ───┘     │ VREF      OUTA  │ sense npn, R1, R2 with │   │
   ┌────┴─────┐    OUTB         │           OUTB  │ binary trim, Ra/Rb     │   │
   │ startup  │◄─── SENSE ──────┼─────────────────┤                        │   │
   │          ├──── OUTB, VREF ─┤                 └────────────────────────┘   │
   └──────────┘                 └──► VREF pin, 10 pF                           │
 VSS ──────────────────────────────────────────────────────────────────────────┘
```

| pin | direction | description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | 1.200 V, up to 10 pF, no DC load |
| LP | input | 1 selects low-power mode, 0 fast mode; VDD-level CMOS, must be driven |
| TRIM[3:0] | input | PTAT trim code 0 to 15, mid code 8; a higher code raises VREF and its slope |

The circuit is four hand-written SPICE subcircuits in `circuit/`, joined by `circuit/vref.spice`: `vref_core` (npn array, core resistors with the trim switches, cascodes, input pair, divider, start-up sense unit), `vref_amp`, `vref_bias` and `vref_startup`. The sizes of the input pair and the mirror are in `circuit/amp_sizes.spice`, which `make size MODE=lp` writes from the flicker fit. The IP holds no logic. LP and TRIM[3:0] are static CMOS inputs, so no logic bench, flow or logic fault applies.

`vref_core` is drawn. `make layout` runs `layout/vref_core.py`, a gdstk script that places the kit's npn13G2 cell and the kit's KLayout PCells (made one at a time by `layout/devices.py`) and wires the cell, taking every size from the netlist. The 144 npn units form a 3×3 common centroid of 16-unit sites with Q1 on the centre site and a ring of dummy units. R1, R2 and the trim units are one interleaved rppd array, RC1 and RC2 are interleaved rhigh strips, the divider is one rhigh array and the input pair is an ABBA row, each with dummies. Every bench of the whole reference simulates the extracted core, and the blocks that are not drawn are simulated as schematics with estimated wire loads.

![Drawn core](doc/img/vref_core_layout.png)

## Results

Every figure below is from the schematic of the whole reference (transistors, kit models, estimated wire loads), from `signoff run signoff/vref.toml` at the typical, slow (ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 85 C) corners, with 30 fixed-seed mismatch samples at typical. No figure here comes from an extracted layout or from the model, since neither exists yet.

| row | limit | typical | worst, where | status |
|---|---|---|---|---|
| box coefficient after trim, -40 to 85 C (tc_trimmed) | at most 60 ppm/C | 7.5 ppm/C, code 8 | 7.9 ppm/C, slow | met |
| box coefficient after trim, 30 mismatch samples (tc_mismatch) | at most 100 ppm/C | | 46.5 ppm/C, sample 19 | met |
| VREF before trim, code 8, 27 C (vref_untrimmed) | 1.176 to 1.224 V | 1.2015 V | 1.1971 to 1.2087 V over process and supply | met |
| noise 0.1 to 10 Hz, low-power (noise_lp) | at most 25 uVrms | 12.0 uVrms | 17.6 uVrms, fast | met |
| noise stretch, low-power and fast | at most 15 uVrms | 12.0 and 10.7 uVrms | 17.6 and 16.3 uVrms, fast | missed (stretch) |
| supply current, low-power (iq_lp) | at most 6 uA | 3.87 uA | | met |
| supply current, fast (iq_fast) | at most 30 uA | 13.4 uA | | met |
| rejection at 100 Hz, low-power and fast (psrr_lp, psrr_fast) | at least 40 dB | 87.3 and 87.6 dB | 84.9 and 85.7 dB, fast | met |
| start-up to 0.5%, low-power (startup_lp) | at most 400 us | 18.2 us | 36.1 us, slow | met |
| start-up to 0.5%, fast (startup_fast) | at most 40 us | 15.8 us | 22.1 us, slow | met |
| phase margin, low-power and fast (pm_lp, pm_fast) | at least 55 deg | 69.6 and 76.4 deg | 60.3 and 67.0 deg, slow | met |
| settled error through ramp, fast, low-power, fast (function_tt, function) | at most 2% | 0.13% | 0.48%, slow | met |
| model against transistors (model) | at most 1.5 mV | | | not built |
| start-up with +3 mV and -3 mV on the pair, 10 ms ramp, dip (our own rows) | at most 400 us | 17.6, 17.7, 0 and 5.9 us | 36.0, 36.2, 0 and 12.8 us, slow | met |

A mode change steps VREF by 19 mV at typical (31 mV at the fast corner) and settles within 1 mV in 4.4 us (function bench). No row bounds it, and it stays listed in `signoff/pending`.

![VREF against temperature at five codes](doc/img/vref_temperature.png)
![Start-up from a 10 us ramp](doc/img/startup.png)

The two curves come from `make plots` (`tools/plots.py`), which runs the decks in `bench/plot/` on the schematic at the typical corner.

## Using it

Two commands set up and run everything on a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and `signoff`:

- `make` runs every bench of the whole reference at the typical corner and prints its figures.
- `make test` builds the device tables, the flicker fit, the operating point and the amplifier sizes from source, runs the tests (pytest), runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

While designing, `make bench BENCH=noise MODE=fast CORNER=slow TEMP=-40` runs one bench at one corner on the schematic (`VDD=` sets the supply, `PASSIVES=bcs` or `wcs` the corner of the resistors, capacitors and npn, and `CORE=build/layout/vref_core.extracted.spice` the extracted core), and `signoff sim signoff/vref.toml noise --corner slow` runs it through sign-off on the extracted core.

| command | what it does |
|---|---|
| `make tables DEV=pmos L=4u` | sweeps sg13_hv devices in ngspice and writes gm/ID, intrinsic gain, fT and 1 Hz flicker density at VDS of 50 mV and in saturation to `build/tables/` |
| `make noisefit` | fits Sv = KF/(Cox W L f^EF) to all tabled geometries and prints the residual by regime |
| `make size MODE=lp` | takes the noise gain G from the typical operating point and writes `circuit/amp_sizes.spice` |
| `make op` | writes the typical operating point that the sizing reads to `build/op/tt.txt` |
| `make layout` | draws the core into `build/layout/vref_core.gds` |
| `make extracted` | extracts the drawn core with Magic (`signoff extract`) and writes the netlist that every bench simulates, `build/layout/vref_core.extracted.spice`, with the schematic's `selft=0` on each npn13G2 |
| `make layout-png` | writes the picture of the drawn core, `doc/img/vref_core_layout.png` |
| `python3 layout/rules.py build/layout/vref_core.gds` | measures LU.b (every N+ area outside NWell within 20 um of a substrate tie) and the wide-metal spacing rules, which the kit's KLayout deck does not hold, and prints each violation and their count |

The flicker fit and the sizing are Python (numpy, scipy, pytest), in `flicker/`. The benches are plain ngspice decks in `bench/`, and `tools/bench.py` runs one of them at one corner outside sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification at the typical, slow and fast corners and over 30 fixed-seed mismatch samples, checks the committed sizes against a rebuild, and plants the faults listed in `signoff/vref.toml`. Only a last line of SIGNOFF PASS is signed off. Until the whole specification is built, rows and parts not done yet stand in `signoff/pending` with their reasons, and the run ends in SIGNOFF OPEN.

## Documents

- `doc/design_review.rst`: the review's findings and the run or test that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/crossings.md`: every bench run once outside CI at the crossings of the specification's ranges.
- The flicker fit follows section 2 of "Comments on Existing 1/f Noise Models: SPICE, HSPICE and BSIM3v3 for MOSFETs in Circuit Simulators" (Rhayem et al.), and its tests regenerate the HSPICE nMOS parameters of section 3.
