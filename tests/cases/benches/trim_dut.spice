* Stand-in reference: code 8 gives 1.2 V at 27 C, each code adds 2.5 mV, the slope is zero at code
* copt, and a curvature of 1e-7/K^2 is common to every code.
.include stubs.spice
.param copt=3
.subckt vref VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0
BCODE CODE VSS V = 8*u(v(TRIM3) - 1) + 4*u(v(TRIM2) - 1) + 2*u(v(TRIM1) - 1) + u(v(TRIM0) - 1)
RCODE CODE VSS 1meg
BOUT VREF VSS V = 1.2 + 2.5m*(v(CODE) - 8) + 20u*(v(CODE) - copt)*(temper - 27) - 1.2e-7*(temper - 27)*(temper - 27)
XSTART VDD VSS stub_start
.ends vref
