.subckt vref_startup VDD VSS KICK VREF OUTB SENSE

* RUN stays low while the core carries no current, and every kick is
* on. It rises once four times the SENSE current beats the threshold.
* Junction areas and perimeters come from the kit subcircuit (as=0).

* CORE CURRENT SENSE
xsense SENSE SENSE VDD VDD sg13_hv_pmos w=1u l=10u ; strong inversion, SENSE stays above 1.7 V at 2.7 V
xcopy1 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u  ; four copies of xsense, to beat the threshold while the kick inflates it
xcopy2 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy3 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy4 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u

* THRESHOLD
* The bias kick flows through the bias diode, so while it is on the
* threshold rises several times. That is the hysteresis of RUN.
xthr RUN KICK VSS VSS sg13_hv_nmos w=2u l=4u      ; a quarter of the bias diode, 12.5 nA once running
xcrun RUN VSS cap_cmim w=5u l=5u                  ; holds RUN low while VDD ramps

* KICK ENABLE
xen1p ENABLE RUN VDD VDD sg13_hv_pmos w=0.5u l=2u ; long, to limit crowbar current while RUN moves
xen1n ENABLE RUN VSS VSS sg13_hv_nmos w=0.5u l=2u
xen2p KICKN ENABLE VDD VDD sg13_hv_pmos w=0.5u l=1u
xen2n KICKN ENABLE VSS VSS sg13_hv_nmos w=0.5u l=1u

* KICKS
XKICKB KICK KICKN VDD VDD sg13_hv_pmos w=0.5u l=100u ; 0.2 to 0.7 uA into the bias diode
XKICKO OUTB ENABLE VSS VSS sg13_hv_nmos w=1u l=1u    ; sinks far over 5.4 uA with OUTB below 0.2 V
XKICKV VREF KICKN VDD VDD sg13_hv_pmos w=0.5u l=20u  ; 1.1 to 3.6 uA into VREF

* WIRE LOADS
xcw1 RUN VSS cparasitic c=3f
xcw2 ENABLE VSS cparasitic c=5f
xcw3 KICKN VSS cparasitic c=5f
xcw4 SENSE VSS cparasitic c=10f

.ends vref_startup
