* Stand-in reference: HIGH follows VDD from 0 at 2.7 V to 1 at 3.6 V, and the target leaves 1.2 V
* by d times HIGH less its lag of tau, halved on a rise, with d and tau set for each mode. The target
* moves by shift for good at 3.6 V, and sits offset away from 1.2 V throughout. VREF follows it through
* 200 kOhm into the bench's load.
.include stubs.spice
.param dlp=60m taulp=1u dfast=20m taufast=8u shift=0 offset=0
.subckt vref VDD VSS VREF LP TRIM3 TRIM2 TRIM1 TRIM0
BHIGH HIGH VSS V = min(max((v(VDD) - 2.7)/0.9, 0), 1)
RLAGLP HIGH LAGLP 1meg
CLAGLP LAGLP VSS {taulp/1meg}
RLAGFAST HIGH LAGFAST 1meg
CLAGFAST LAGFAST VSS {taufast/1meg}
BTARGET TARGET VSS V = 1.2 + offset + shift*v(HIGH)
+ + u(v(LP) - 1.5)*dlp*(v(HIGH) - v(LAGLP))*(1 - 0.5*u(v(HIGH) - v(LAGLP)))
+ + (1 - u(v(LP) - 1.5))*dfast*(v(HIGH) - v(LAGFAST))*(1 - 0.5*u(v(HIGH) - v(LAGFAST)))
RFOLLOW TARGET VREF 200k
XSTART VDD VSS stub_start
.ends vref
