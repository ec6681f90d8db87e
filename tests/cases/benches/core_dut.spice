* Stand-in core: the pair balances where VREF is 1.2 V at code 8 and 27 C, each code adds 2.5 mV,
* the slope is zero at code copt, and a curvature of curv/K^2 is common to every code. The drain
* currents are exponential in VREF, so a straight line between sweep points misses the balance.
.param copt=3 curv=-1.2e-7 shift=0
.subckt vref_core VDD VSS VREF VCAS TAIL OUTA OUTB TRIM3 TRIM2 TRIM1 TRIM0 SENSE
BCODE CODE VSS V = 8*u(v(TRIM3) - 1) + 4*u(v(TRIM2) - 1) + 2*u(v(TRIM1) - 1) + u(v(TRIM0) - 1)
RCODE CODE VSS 1meg
BBAL BAL VSS V = 1.2 + shift + 2.5m*(v(CODE) - 8) + 10u*(v(CODE) - copt)*(temper - 27) + curv*(temper - 27)*(temper - 27)
RBAL BAL VSS 1meg
BPA VDD OUTA I = 0.3u*exp(min((v(VREF) - v(BAL))/0.05, 5))
BPB VDD OUTB I = 0.3u
RTAIL TAIL VSS 1meg
RCAS VCAS VSS 1g
ISENSE SENSE VSS 31n
.ends vref_core
