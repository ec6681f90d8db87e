* Kit devices under the names that the benches read, all off, so a stand-in reference has a start-up
* current of zero and an amplifier mirror to offset. ENABLE, high while a start-up kicks, stays low
* below the temperature kick_above.
.param kick_above=1000
.subckt stub_start VDD VSS
BENABLE ENABLE VSS V = v(VDD)*u(temper - kick_above)
XKICKB VSS VDD VDD VDD sg13_hv_pmos w=0.5u l=1u
XKICKO VDD VSS VSS VSS sg13_hv_nmos w=0.5u l=1u
XKICKV VSS VDD VDD VDD sg13_hv_pmos w=0.5u l=1u
XTHR VDD VSS VSS VSS sg13_hv_nmos w=0.5u l=1u
XSTAT VDD VSS VSS VSS sg13_hv_nmos w=0.5u l=1u
XREFA VSS VDD VDD VDD sg13_hv_pmos w=0.5u l=1u
XVU VSS VDD VDD VDD sg13_hv_pmos w=0.5u l=1u
.ends stub_start

.subckt stub_amp VDD VSS
XMNB VDD VSS VSS VSS sg13_hv_nmos w=0.5u l=1u
.ends stub_amp
