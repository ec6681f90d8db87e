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

`model/vref.va` is a Verilog-A model of the whole reference for simulations of the chip around it, compiled by OpenVAF. It gives VREF from Q1's VBE with its curvature term, the PTAT term VT·ln 8 scaled by 2·R2(code)/R1, the divider and the offset that the amplifier leaves, with one pole, an output resistance and white and flicker noise in each mode. Its parameters come from runs of the blocks at each corner (`bench/model.py`), and the datasheet lists them.

`vref_core`, `vref_amp` and `vref_bias` are drawn, each by a short gdstk script (`layout/vref_core.py`, `layout/vref_amp.py`, `layout/vref_bias.py`) that places the kit's npn13G2 cell and the kit's KLayout PCells (made one at a time by `layout/devices.py`) and wires the cell, taking every size from the netlist; the scripts share the netlist reader, the device calls and the channel wiring of `layout/parts.py`. In the core the 144 npn units form a 3×3 common centroid of 16-unit sites with Q1 on the centre site and a ring of dummy units; R1, R2 and the trim units are one interleaved rppd array, RC1 and RC2 interleaved rhigh strips, the divider one rhigh array and the input pair an ABBA row, each with dummies. In the amplifier the mirror and its degeneration strips form a common centroid with dummies, every stage's fast-mode units sit beside its always-on units in arrays with dummies at the ends, the Miller cap is two MIMs, and IBT and IBO run between VDD shields. In the bias xp3, xp4, xp5 and xpv's units form one row and xn1 and xn5 another, with PG, IBT and IBO between VDD shields. Every bench of the whole reference simulates the three extractions. `vref_startup` is not drawn yet: its 270 um and 100 um pMOS must become series units of 10 um first, and with them the startup bench's transients stop (`signoff/pending`), so it is simulated as its schematic with estimated wire loads.

![Drawn core](doc/img/vref_core_layout.png)
![Drawn amplifier](doc/img/vref_amp_layout.png)
![Drawn bias](doc/img/vref_bias_layout.png)

## Results

The figures below come from `signoff run signoff/vref.toml` as `.ci/run` ran it on a clean clone of this state, at the typical, slow (ss, 2.7 V, -40 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives) corners, with 30 fixed-seed mismatch samples at typical and 10 or 20 at slow and fast where a row says so. Every figure is from transistors with the core, the amplifier and the bias extracted from their drawn layouts and the start-up as its schematic with estimated wire loads (signoff therefore says "met on the schematic"), except the model rows, which compare the model fitted to runs of the blocks with the transistors.

| row | limit | typical | worst, where | status |
|---|---|---|---|---|
| box coefficient after trim, -40 to 85 C (tc_trimmed) | at most 60 ppm/C | 7.19 ppm/C, code 7 | 7.98 ppm/C, slow | met |
| box coefficient after trim, 30 mismatch samples (tc_mismatch) | at most 100 ppm/C | | 8.58 ppm/C, sample 28 | met |
| VREF before trim, code 8, 27 C (vref_untrimmed) | 1.176 to 1.224 V | 1.2057 V | 1.2013 to 1.2131 V over process and supply | met |
| noise 0.1 to 10 Hz, low-power (noise_lp) | at most 25 uVrms | 9.03 uVrms | 12.9 uVrms, fast | met |
| noise stretch, low-power and fast | at most 15 uVrms | 9.03 and 9.26 uVrms | 12.9 and 13.8 uVrms, fast | met (stretch) |
| supply current, low-power (iq_lp) | at most 6 uA | 3.86 uA | | met |
| supply current, fast (iq_fast) | at most 30 uA | 13.4 uA | | met |
| rejection at 100 Hz, low-power and fast (psrr_lp, psrr_fast) | at least 40 dB | 89.5 and 89.0 dB | 86.6 and 85.5 dB, fast | met |
| start-up to 0.5%, low-power, 10 pF (startup_lp) | at most 400 us | 25.0 us | 42.4 us, slow | met |
| start-up to 0.5%, fast, 10 pF (startup_fast) | at most 40 us | 20.9 us | 28.3 us, slow | met |
| phase margin, low-power and fast (pm_lp, pm_fast) | at least 55 deg | 76.9 and 79.2 deg | 67.6 and 70.3 deg, slow | met |
| settled error through ramp, fast, low-power, fast (function_tt, function) | at most 2% | 0.48% | 0.77%, slow | met |
| model against transistors, -40 to 85 C at the chosen code (model) | at most 1.5 mV | 0.24 mV | 0.24 mV, typical (0.13 slow, 0.18 fast) | met |
| trim span of the fitted model (model_trim_span, our own) | 6 to 11% of the PTAT term | 9.49% | 9.47 to 9.50% | met |
| start-up with 50 nA into and out of OUTA, 10 ms ramp, dip (our own rows) | at most 400 us | 29.5, 33.5, 0 and 22.5 us | 71.9, 64.2 us, slow; 22.5 us, tt | met |
| fast-mode start-up, 20 mismatch samples at slow (startup_fast_mismatch, our own) | at most 40 us | | 27.8 to 30.4 us | met |
| start-up to 0.5% with none, 1, 3, 5, 7 and 10 pF, low-power and fast, with slow and fast process at 2.7 and 3.6 V (startup_load_lp, _fast and their _crossing rows, our own) | at most 400 and 40 us | 29.0 and 21.0 us | 52.8 us (slow, 7 pF) and 29.3 us, slow | met |
| largest collector-emitter voltage of the core's npn13G2 over those start-ups and two 10 ms ramps (npn_vce, npn_vce_crossing, our own) | at most 1.6 V | 1.19 V | 1.49 V, fast process at 2.7 V, 10 pF | met |
| start-up overshoot over none to 10 pF, low-power and fast (startup_overshoot_lp, _fast, our own) | at most 5% of 1.200 V | 11.7 and 11.7% (5 pF) | 5.1% at slow, 7.0 and 6.9% at fast | missed, pending |
| mode step (mode_step, our own) | at most 12 mV | 6.4 mV | 8.4 mV, fast | met |
| mode step, 10 mismatch samples at slow and fast (mode_step_mismatch, our own) | at most 12 mV | | 4.5 to 22.8 mV, 8 of 20 over | missed, pending |
| supply step 2.7 to 3.6 V and back, 1 us edges (line_dip, line_recover, our own) | at most 24 mV, 20 us | 17.3 mV, 4.1 us | 25.2 mV, 11.7 us, slow | dip missed, pending |
| supply step, 10 mismatch samples at slow and fast (line_dip_mismatch, our own) | at most 24 mV | | 16.8 to 28.2 mV, 6 of 19 over; fast sample 4 stops with a time step too small | missed, pending |

Each drawn leaf alone, from its configuration of kind analog in the same run (DRC in the kit's KLayout deck, LVS by Magic and netgen, its row on its extraction with the other leaves as schematics, and our own rule check):

| leaf, configuration | area | row | limit | typical | slow | fast | layout_rules | verdict |
|---|---|---|---|---|---|---|---|---|
| vref_core, `signoff/vref_core.toml` | 26,246 um² | core_tc | at most 60 ppm/C | 7.26 | 7.94 | 6.39 | 0 | SIGNOFF PASS |
| vref_amp, `signoff/vref_amp.toml` | 50,931 um² | amp_pm (fast-mode margin) | at least 55 deg | 82.8 | 74.2 | 93.2 | 0 | SIGNOFF PASS |
| vref_bias, `signoff/vref_bias.toml` | 9,349 um² | bias_startup (low-power start-up) | at most 400 us | 23.3 | 38.5 | 19.1 | 0 | SIGNOFF PASS |
| vref_startup, `signoff/vref_startup.toml` | not drawn | startup_fast, on its schematic | at most 40 us | 20.7 | 29.1 | 22.0 | | SIGNOFF OPEN |

The core's own row is the box coefficient of its pair's balance after trim, with the core fed from the bench. Its layout fault (a centre-site strap drawn one row low) is caught by LVS, and the faults of `signoff/vref.toml` (the flicker fit's three, the trim unit length and the amplifier's Rz length) are all caught in the same run.

The model's 0.1 to 10 Hz noise records (`make noise-record`, 300 s each, seeds 1 and 2, fitted at typical in the same sign-off run) give 58.0 uV peak to peak in low-power mode and 76.3 uV in fast mode, model figures. The datasheet, `doc/datasheet.md`, holds the electrical characteristics, the trim table, the model's parameters at each corner, the area and the main curves, and `make datasheet` writes it from the last sign-off run.

![VREF against temperature at five codes](doc/img/vref_temperature.png)
![Start-up from a 10 us ramp](doc/img/startup.png)

The curves come from `make plots` (`tools/plots.py`), which runs the decks in `bench/plot/` on the whole reference with the extracted core at the typical corner; the datasheet has the others.

## Using it

Two commands set up and run everything on a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, OpenVAF, KLayout, Magic and `signoff`. The Python packages (numpy, scipy, pytest, matplotlib, gdstk) go into a virtual environment, which `.ci/run` creates under `build/venv` and puts first on `PATH`, because a current system interpreter refuses pip:

- `make` runs every bench of the whole reference at the typical corner and prints its figures.
- `make test` builds the device tables, the flicker fit, the operating point, the amplifier sizes and the model from source, runs the tests (pytest), runs `signoff run` on each configuration in `signoff/`, writes the datasheet from that run, and prints `signoff/pending`.

While designing, `make bench BENCH=noise MODE=fast CORNER=slow TEMP=-40` runs one bench at one corner on the schematic (`VDD=` sets the supply, `PASSIVES=bcs` or `wcs` the corner of the resistors, capacitors and npn, `LEAVES=extracted` the three drawn leaves' extractions, and `CORE=build/layout/vref_core.extracted.spice` the extracted core alone), and `signoff sim signoff/vref.toml noise --corner slow` runs it through sign-off on the extracted leaves.

| command | what it does |
|---|---|
| `make tables DEV=pmos L=4u` | sweeps sg13_hv devices in ngspice and writes gm/ID, intrinsic gain, fT and 1 Hz flicker density at VDS of 50 mV and in saturation to `build/tables/` |
| `make noisefit` | fits Sv = KF/(Cox W L f^EF) to all tabled geometries and prints the residual by regime |
| `make size MODE=lp` | takes the noise gain G from the typical operating point and writes `circuit/amp_sizes.spice` |
| `make op` | writes the typical operating point that the sizing reads to `build/op/tt.txt` |
| `make layout` | draws the core, the amplifier and the bias into `build/layout/CELL.gds` |
| `make extracted` | extracts each drawn leaf with Magic (`signoff extract layout/extract.toml CELL`) and writes the netlist that every bench simulates, `build/layout/CELL.extracted.spice`, with the schematic's `selft=0` on each npn13G2 and the shorted dummies left out |
| `make layout-png` | writes the pictures of the drawn leaves, `doc/img/CELL_layout.png` |
| `make model` | compiles the Verilog-A model into `build/model/vref.osdi` for ngspice (`pre_osdi`) |
| `make noise-record` | writes 0.1 to 10 Hz noise records of the model in both modes (300 s, seeds 1 and 2) and their peak-to-peak figures to `build/model/noise_record.json`, from the last sign-off run's fit at typical or, without one, from a fresh run of the model bench |
| `make datasheet` | writes `doc/datasheet.md` from the last sign-off run's tables in `build/signoff/` (running `signoff run` first where they are missing), with the trim table, the area and the curves that `make plots` draws on the extracted core |
| `python3 tools/probes.py --leaf vref_amp=build/layout/vref_amp.extracted.spice` | lists every `@` device probe of the decks that run on extracted leaves whose device the extraction lacks |
| `python3 layout/rules.py build/layout/vref_core.gds` | measures LU.b (every N+ area outside NWell within 20 um of a substrate tie) and the wide-metal spacing rules, which the kit's KLayout deck does not hold, and prints each violation and their count |

The flicker fit and the sizing are Python (numpy, scipy, pytest), in `flicker/`. The benches are plain ngspice decks in `bench/`, and `tools/bench.py` runs one of them at one corner outside sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff/vref.toml` (kind models) judges every row of the specification on the whole reference with the drawn core, amplifier and bias extracted at the typical, slow and fast corners and over 30 fixed-seed mismatch samples, with rows of our own for the start-up under mismatch, over every load from none to 10 pF on VREF (with slow and fast process at both supply ends) and its overshoot, for the largest collector-emitter voltage of the core's npn13G2 during those start-ups, and for the mode and supply steps under mismatch; it checks the committed sizes against a rebuild, and plants the flicker-fit faults and two circuit faults: the eight trim units of bit 3 drawn at twice their length, which the fitted model's trim span must catch, and the strips of the amplifier's nulling resistor typed a tenth of their length, which the loop bench's phase margin must catch on the redrawn amplifier. Each drawn leaf has a configuration of kind analog (`signoff/vref_core.toml`, `signoff/vref_amp.toml`, `signoff/vref_bias.toml`) that runs the kit's DRC and Magic's LVS on it, simulates its extraction in its row's bench of the whole reference, and runs our own rule check; the core's plants the layout fault (a centre-site strap drawn one row low, which LVS catches). `signoff/vref_startup.toml` judges the start-up's row on its schematic until it is drawn. Only a last line of SIGNOFF PASS is signed off. What is not met or not built stands in `signoff/pending` with its figure and reason, which leaves a run at SIGNOFF OPEN, and `make test` prints that list.

## Documents

- `doc/design_review.rst`: the review's findings and the run or test that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/crossings.md`: every bench run once outside CI at the crossings of the specification's ranges.
- The flicker fit follows section 2 of "Comments on Existing 1/f Noise Models: SPICE, HSPICE and BSIM3v3 for MOSFETs in Circuit Simulators" (Rhayem et al.), and its tests regenerate the HSPICE nMOS parameters of section 3.
