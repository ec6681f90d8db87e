* Stand-in reference for the start-up load bench: VREF steps to 1.2 V at 10 us through 1 MOhm in
* low-power mode and 250 kOhm in fast mode, so it settles to 0.5% at 10 us + R*CLOAD*ln(200). The
* core's labelled nets give collector-emitter voltages of 0.3, 0.4 and 0.5 times VDD (Q1, Q2 and the
* sense unit), the last only in low-power mode.
.include stubs.spice
.subckt vref VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0
BSTEP STEP VSS V = 1.2*u(time - 10u)
BOUT STEP VREF I = (v(STEP) - v(VREF))/(0.25meg + 0.75meg*u(v(LP) - 1.5))
XCORE VDD VSS LP stub_core
XSTART VDD VSS stub_start
XAMP VDD VSS OUTA stub_amp
.ends vref

.subckt stub_core VDD VSS LP
BE E VSS V = 0.1
BE2 E2 VSS V = 0.2
BC1 C1 VSS V = 0.1 + 0.3*v(VDD)
BC2 C2 VSS V = 0.2 + 0.4*v(VDD)
BQSC QSC VSS V = 0.1 + 0.5*v(VDD)*u(v(LP) - 1.5)
.ends stub_core
