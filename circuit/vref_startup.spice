.subckt vref_startup VDD VSS KICK VREF OUTB SENSE

* RUN stays low while the core carries no current, and every kick is
* on. It rises once 16 times the SENSE current beats the threshold.
* Part of the threshold needs neither the bias nor the core, so no
* operating point can rest with either of them off.
* Junction areas and perimeters come from the kit subcircuit (as=0).

* CORE CURRENT SENSE
xsense SENSE SENSE VDD VDD sg13_hv_pmos w=1u l=10u ; 31 nA from the sense unit, VSG near 0.8 V
xcopy1 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u  ; 16 copies of xsense, to beat the threshold while the kick inflates it
xcopy2 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy3 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy4 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy5 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy6 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy7 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy8 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy9 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy10 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy11 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy12 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy13 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy14 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy15 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u
xcopy16 RUN SENSE VDD VDD sg13_hv_pmos w=1u l=10u

* THRESHOLD
* The bias kick flows through the bias diode, so while it is on the
* threshold rises several times. That is the hysteresis of RUN.
xthr RUN KICK VSS VSS sg13_hv_nmos w=2u l=4u      ; a quarter of the bias diode, 12.5 nA once running
xstat RUN REF VSS VSS sg13_hv_nmos w=1u l=2u      ; half of xrefn, 0.3 to 7 nA, pulls RUN down when KICK is at 0 V
xcrun RUN VSS cap_cmim w=5u l=5u                  ; holds RUN low while VDD ramps

* STATIC REFERENCE
* Two long pMOS diodes take most of the supply, so the current rises
* from 0.6 nA (ss, 2.7 V, -40 C) to 10 nA (ff, 3.6 V). Its least value
* still beats the leakage that lifts RUN with the core off, which stays
* under 0.1 nA at 85 C.
xrefa REFA REFA VDD VDD sg13_hv_pmos w=0.3u l=270u ; kit minimum width, which keeps the length down
xrefb REF REF REFA VDD sg13_hv_pmos w=0.3u l=270u  ; well at VDD, so its body effect takes more of the supply
xrefn REF REF VSS VSS sg13_hv_nmos w=2u l=2u       ; weak inversion, 0.3 to 0.6 V

* KICK ENABLE
xen1p ENABLE RUN VDD VDD sg13_hv_pmos w=0.5u l=2u ; long, to limit crowbar current while RUN moves
xen1n ENABLE RUN VSS VSS sg13_hv_nmos w=0.5u l=2u
xen2p KICKN ENABLE VDD VDD sg13_hv_pmos w=0.5u l=1u
xen2n KICKN ENABLE VSS VSS sg13_hv_nmos w=0.5u l=1u

* KICKS
XKICKB KICK KICKN VDD VDD sg13_hv_pmos w=0.5u l=100u ; 0.2 to 0.7 uA into the bias diode
XKICKO OUTB ENABLE KO VSS sg13_hv_nmos w=1u l=1u     ; sinks far over 5.4 uA with OUTB below 0.2 V
xkog KO LOWV VSS VSS sg13_hv_nmos w=2u l=1u          ; opens the OUTB kick once VREF is up

* VREF GATE
* A saturated core shows no current on SENSE, so with VREF far too high the kicks would hold OUTB
* low and VREF high. The OUTB kick therefore stops once VREF passes an nMOS threshold; the
* amplifier then pulls VREF down. The branch draws current only while the kicks are on.
xvu LOWV KICKN VDD VDD sg13_hv_pmos w=0.5u l=20u     ; 1 to 4 uA while kicking, off once running
xvd LOWV VREF VSS VSS sg13_hv_nmos w=10u l=1u        ; beats xvu once VREF passes 0.54 to 0.72 V over the corners
XKICKV VREF KICKN VDD VDD sg13_hv_pmos w=0.5u l=20u  ; 1.1 to 3.6 uA into VREF

* WIRE LOADS
xcw1 RUN VSS cparasitic c=3f
xcw2 ENABLE VSS cparasitic c=5f
xcw3 KICKN VSS cparasitic c=5f
xcw4 SENSE VSS cparasitic c=10f
xcw5 REF VSS cparasitic c=3f
xcw6 LOWV VSS cparasitic c=3f

.ends vref_startup
