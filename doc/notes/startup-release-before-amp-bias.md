# Start-up: the kicks ended before the amplifier's bias ran

Below 10 pF on VREF, fast-mode start-up at the slow corner missed the specification's 40 us, and with little load the core's npn13G2 went past the 1.6 V collector-emitter voltage that the kit's card states. The startup bench ran 10 pF alone, where both hid. The deck `bench/startup_load.sp` now runs the 10 us ramp in both modes with none, 1, 3, 5, 7 and 10 pF and two 10 ms ramps, and gives the largest VCE of Q1, Q2 and the sense unit from the core's labelled nets. Before the fix it gave, at the slow corner (core, amplifier and bias extracted, start-up schematic; `make bench BENCH=startup_load CORNER=slow LEAVES=extracted`):

| load on VREF | fast-mode start-up | low-power start-up | overshoot | largest VCE |
|---|---|---|---|---|
| none | 39.9 us | 74.6 us | 4.5% | 1.94 V |
| 1 pF | 39.1 us | 74.5 us | 4.4% | 1.81 V |
| 3 pF | 40.7 us | 74.7 us | 26.2% | 1.34 V |
| 5 pF | 41.8 us | 74.7 us | 29.9% | 1.11 V |
| 7 pF | 42.2 us | 74.5 us | 29.4% | 1.04 V |
| 10 pF | 37.1 us | 72.8 us | 7.9% | 1.02 V |

## Cause

RUN ends every kick once the core conducts, which needs VCAS, and VCAS follows PG at once. The amplifier's tail and load sources need IBT and IBO, which the bias's 100 nA sinks pull down from VDD only once NB runs, against about 1.3 and 1.8 pF (their hold caps and the amplifier's gates). At the slow corner RUN rose at 19.7 us and IBT and IBO arrived at 31 to 36 us. In that gap nothing held VREF: it sagged to 0.5 V with no load, VB fell to 0.48 V, the core turned off, and its collectors followed the cascodes to 1.8 to 1.9 V above the emitters. When the amplifier came up it pulled VREF back from wherever the load had left it, so the settling time and the overshoot depended on the load.

## Fix

An eighth of each sink (xtk and xok, a quarter of xn1's size) now mirrors xn1 on KICK, and xt and xo keep seven eighths on NB. Running, xn1 and xn5 carry the same current, so IBT and IBO stay at 100 nA. While the start-up kicks, xn1 carries many times its current, so the sinks bring IBT and IBO within 75 mV of their level at 15.1 and 17.5 us at the slow corner with no load, before PG brings VCAS to 1 V at 19.3 us (RUN rises at 26.5 us). RUN then needs VCAS, VCAS needs PG down, and with PG down NB holds the sinks, so the amplifier runs before the kicks can end, at every corner. VCAS stays low until then, which keeps the collectors low while the core is off.

Attempts, all at the slow corner on the extracted core and amplifier with the bias as a schematic copy:

1. A quarter of each sink on KICK: the largest VCE fell to 1.33 V and fast-mode start-up to 27.5 to 28.0 us, but the overshoot rose to 19.7 to 21.5% with 3 to 7 pF: the amplifier, biased five times over during the kick with the core still off, slews VREF up once the OUTB kick lets go.
2. A quarter on IBT and an eighth on IBO: overshoot up to 14.8%, and one low-power run with 5 pF stopped with a time step too small at 21 us.
3. An eighth on each: taken.

The sinks' eighths have another finger than the nMOS row's units, so they follow the row at its gap, and their drains rise between VDD lines like the other sinks'. The first drawing stood those VDD lines on nothing (the plane's band stopped at the PG drains), so they floated with 4 fF to IBT and IBO each; at the slow corner the supply step's dip on mismatch sample 10 rose from 23.7 to 30.4 mV. The band now runs on under them, and that sample gives 24.8 mV.

With the fix drawn and extracted (`make bench BENCH=startup_load CORNER=... LEAVES=extracted`, start-up schematic), fast-mode start-up takes 20.2 to 21.0 us at tt, 28.3 to 29.2 us at slow, 15.9 to 23.5 us at fast, 23.7 to 24.4 us at slow process and 3.6 V and 18.6 to 18.8 us at fast process and 2.7 V over the six loads; low-power start-up takes at most 54.0 us (slow, 7 pF). The largest VCE is 1.49 V (fast process, 2.7 V, 10 pF), and 1.04 V at the slow corner. The mode step (5.8 and 8.4 mV at slow and fast), the phase margin at slow (67.6 and 70.3 deg) and the supply current at tt (3.86 and 13.4 uA) stay where they were. The supply-step dip at the slow corner, already over its 24 mV, grows from 24.3 to 25.2 mV: the four sinks' added drain and gate capacitance costs 0.5 mV on the schematic (the same devices with their gates on NB give the same), and the drawing 0.4 mV more. Larger hold caps on IBT and IBO, which the kick now discharges, bring the dip to 20.6 mV (xcibt and xcibo one finger more each) and 16.6 mV (both doubled) on the schematic, but they delay IBO, so VCAS comes up further ahead of VREF: the largest VCE at fast process, 2.7 V and 10 pF rises to 1.56 and 1.60 V, and the overshoot at slow to 8.9 and 15.9%. They are not taken; `signoff/pending` holds the dip.

The deck's 10 us ramps run with a truncation tolerance of 1 and its 10 ms ramps with reltol 1e-4: with the startup bench's 7 and 1e-3, one run at slow process and 3.6 V stopped at 2.8 us and the fast-mode 10 ms ramp at the slow corner at 3.3 ms, each with a time step too small on an npn unit of the extracted array.
