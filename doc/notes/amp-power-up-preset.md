# Amplifier: fast mode from the first microsecond

Fast-mode start-up at the slow corner took 39.1 us against the specification's 40 us (CI run of the extracted core), and 37 to 46 us over 20 mismatch samples. A waveform of the startup bench at slow, fast mode (extracted core, other blocks as schematics) showed why: the mode ramps LPB and LPD are fed from IBT, which runs only once the bias has come up at 20 to 24 us, so LPB began its ramp at 24 us, the fast units switched in at 33 to 35 us, and until then fast mode ran as the low-power amplifier.

## Fix

A 0.2 pF MIM (XPUC) from VDD to a node PU follows the supply ramp, and PU drives an nMOS that lifts LPB (XPUB) and one that pulls LPD low (XPDA), so both ramps sit at fast mode during the ramp whatever LP says. Once the bias runs, XPUD, a ramp sink unit on SN, discharges PU in a few microseconds and the ramps take over: fast mode stays, and low-power mode ramps down as on any change. A supply step lifts PU only on a rise, and only towards fast mode.

Fast-mode start-up then took 28.5, 29.2 and 24.7 us at tt, slow and fast, with the low-power cases at 24.5 to 40.6 us (startup bench, extracted core, amplifier and bias as schematics). The first form gated XPUB and XPDA with LP, which left two floating nodes between series devices; it stopped the 10 ms ramp case at the slow corner with "timestep too small" at 3.3 ms, so the gates were dropped.

The preset does not yet bound the overshoot, which comes from the VREF kick running on while the bias is still off; the rows `startup_overshoot_lp` and `startup_overshoot_fast` show it.
