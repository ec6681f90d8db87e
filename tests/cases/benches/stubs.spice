* The start-up's labelled nets that the benches read. ENABLE, high while a start-up kicks, stays low
* below the temperature kick_above, and RUN is its inverse.
.param kick_above=1000
.subckt stub_start VDD VSS
BENABLE ENABLE VSS V = v(VDD)*u(temper - kick_above)
BRUN RUN VSS V = v(VDD) - v(ENABLE)
.ends stub_start

* OUTA, into which the startup bench forces its offset current
.subckt stub_amp VDD VSS OUTA
ROUTA OUTA VSS 1meg
.ends stub_amp
