* Stand-in reference: VREF rises as 1.2 V (1 - exp(-(t - 10 us)/tau)), tau 20 us in low-power mode
* and 5 us in fast mode.
.include stubs.spice
.subckt vref VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0
BOUT VREF VSS V = 1.2*(1 - exp(-max(time - 10u, 0)/(5u + 15u*u(v(LP) - 1.5))))
XSTART VDD VSS stub_start
XAMP VDD VSS OUTA stub_amp
.ends vref
