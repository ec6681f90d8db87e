# geode-vref

geode-vref is a 1.200 V microwatt bandgap voltage reference, hard IP for the always-on domain of a power-management chip on IHP SG13G2. It is a Brokaw cell with npn13G2 transistors at a 1:8 ratio, sensed by a two-stage Miller amplifier whose input pair and mirror are sized from a fitted flicker-noise model. It runs from 2.7 to 3.6 V over -40 to 85 C, drives 10 pF with no DC load, and has a low-power mode for sleep and a fast mode for when the regulators switch. Four trim pins set the PTAT resistor ratio in 16 steps.

## Block diagram

```
 VDD ──┬───────────────┬──────────────────────────┬───────────────────────────┐
       │               │                          │                           │
   ┌───┴─────┐ IBT,IBO ┌┴─────────────────┐  VCAS ┌┴───────────────────────┐   │
   │ bias    ├────────►│ amp              │  ┌───►│ core                   │   │
   │ beta    │ x1, x5  │ tail, mirror,    │  │    │ two cascodes, one      │   │
   │ mult.   ├─ VCAS ──┼──────────────────┼──┘    │ source node, RC1, RC2  │◄──┼── TRIM[3:0]
   │ rhigh   │         │ 2nd stage, Cc+Rz │◄─────►│ pMOS pair on C1, C2    │   │
   └─┬──▲────┘         └────────┬─────────┘ TAIL  │ Q1: 4 npn, Q2: 32 npn  │   │
 LP ─┘  │ KICK                  │ VREF      OUTA  │ sense npn, R1, R2 with │   │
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

The circuit is four hand-written SPICE subcircuits in `circuit/`, joined by `circuit/vref.spice`: `vref_core` (npn array, core resistors with the trim switches, cascodes, input pair, divider, start-up sense unit), `vref_amp`, `vref_bias` and `vref_startup`. The sizes of the input pair and the mirror are in `circuit/amp_sizes.spice`, which `make size MODE=lp` writes from the flicker fit.

## Results

Every figure below is from the schematic of the whole reference (transistors, kit models, estimated wire loads), from `signoff run signoff/vref.toml` (RESULTS_RUN). No figure here comes from an extracted layout or from the model, since neither exists yet.

RESULTS_TABLE

## Using it

Two commands set up and run everything on a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and `signoff`:

- `make` runs every bench of the whole reference at the typical corner and prints its figures.
- `make test` builds the device tables, the flicker fit, the operating point and the amplifier sizes from source, runs the tests (pytest), runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

While designing, `make bench BENCH=noise MODE=fast CORNER=slow TEMP=-40` runs one bench at one corner (`VDD=` sets the supply), and `signoff sim signoff/vref.toml noise --corner slow` runs it through sign-off.

| command | what it does |
|---|---|
| `make tables DEV=pmos L=4u` | sweeps sg13_hv devices in ngspice and writes gm/ID, intrinsic gain, fT and 1 Hz flicker density at VDS of 50 mV and in saturation to `build/tables/` |
| `make noisefit` | fits Sv = KF/(Cox W L f^EF) to all tabled geometries and prints the residual by regime |
| `make size MODE=lp` | takes the noise gain G from the typical operating point and writes `circuit/amp_sizes.spice` |
| `make op` | writes the typical operating point that the sizing reads to `build/op/tt.txt` |

The flicker fit and the sizing are Python (numpy, pytest), in `flicker/`. The benches are plain ngspice decks in `bench/`, and `tools/bench.py` runs one of them at one corner outside sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification at the typical, slow and fast corners and over 30 fixed-seed mismatch samples, checks the committed sizes against a rebuild, and plants the faults listed in `signoff/vref.toml`. Only a last line of SIGNOFF PASS is signed off. Until the whole specification is built, rows and parts not done yet stand in `signoff/pending` with their reasons, and the run ends in SIGNOFF OPEN.

## Documents

- `doc/design_review.rst`: the review's findings and the run or test that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- The flicker fit follows section 2 of "Comments on Existing 1/f Noise Models: SPICE, HSPICE and BSIM3v3 for MOSFETs in Circuit Simulators" (Rhayem et al.), and its tests regenerate the HSPICE nMOS parameters of section 3.
