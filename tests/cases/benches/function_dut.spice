* Stand-in reference: low-power mode sits dlp above 1.2 V, and fast mode after 600 us sits dlate above it.
* VREF follows through 200 kOhm into the bench's 10 pF, so a step of d settles within 1 mV after
* 2 us ln(d/1 mV).
.include stubs.spice
.param dlp=10m dlate=5m
.subckt vref VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0
BTARGET TARGET VSS V = 1.2 + dlp*u(v(LP) - 1.5) + dlate*(1 - u(v(LP) - 1.5))*u(time - 600u)
RFOLLOW TARGET VREF 200k
XSTART VDD VSS stub_start
.ends vref
