.subckt vref_amp VDD VSS LP TAIL OUTA OUTB VREF IBT IBO

* MODE
* LPB is high and LPD low in fast mode. They switch the extra units of every stage at their sources
* while the bias currents stay put, so no gate node moves on a mode change. Both come from
* current-starved inverters at 100 nA into 2.4 pF, so their edges are linear ramps of equal slope
* that the loop can follow, and two diodes clamp each a little past the switch threshold, so that
* the nMOS and pMOS switches turn on and off together. LPB's cap returns to VSS and LPD's to VDD, so
* that each holds its switches off through a supply step in low-power mode.
* The step grows with any skew between the two ramps, in either order (a skew of 15% of a ramp took
* it from 10 to 27 mV at the fast corner with 1.2 pF), and the ramp sources' mismatch sets that skew.
* The ramps are therefore twice as slow, which left 20 mV for the same skew, and the sources have
* four times the gate area of a tail unit, which halves their mismatch.
* Each switch turns off once its ramp has crossed from the clamp to the switch threshold. XIDD1 has
* its own well, since in the VDD well its body effect stretched that distance at the slow corner and
* the pMOS units turned off 2.7 us after the nMOS units.
XMSP SN IBT VDD VDD sg13_hv_pmos w=2u l=4u   ; 100 nA, as a tail unit
XMSN SN SN VSS VSS sg13_hv_nmos w=4u l=8u   ; diode for the ramp sinks
XIFP LPF LP VDD VDD sg13_hv_pmos w=1u l=0.5u
XIFN LPF LP VSS VSS sg13_hv_nmos w=0.5u l=0.5u

XILP LPB LP SBP VDD sg13_hv_pmos w=1u l=0.5u
XILCP SBP IBT VDD VDD sg13_hv_pmos w=4u l=8u   ; 100 nA
XILN LPB LP SBN VSS sg13_hv_nmos w=0.5u l=0.5u
XILCN SBN SN VSS VSS sg13_hv_nmos w=4u l=8u   ; 100 nA
XILD1 LPB LPB LBC VSS sg13_hv_nmos w=2u l=4u   ; clamp at two VGS
XILD2 LBC LBC VSS VSS sg13_hv_nmos w=2u l=4u
XCLPB LPB VSS cap_cmim w=40u l=40u   ; 2.4 pF, about 0.04 V/us

XIDP LPD LPF SDP VDD sg13_hv_pmos w=1u l=0.5u
XIDCP SDP IBT VDD VDD sg13_hv_pmos w=4u l=8u   ; 100 nA
XIDN LPD LPF SDN VSS sg13_hv_nmos w=0.5u l=0.5u
XIDCN SDN SN VSS VSS sg13_hv_nmos w=4u l=8u   ; 100 nA
XIDD1 LPD LPD LDC LDC sg13_hv_pmos w=3u l=2u   ; clamp at two VSG below VDD; own well, so no body effect
XIDD2 LDC LDC VDD VDD sg13_hv_pmos w=3u l=2u   ; W/L 1.5 puts the clamp within 60 mV of LPB's at every corner
XCLPD LPD VDD cap_cmim w=40u l=40u   ; as XCLPB

* POWER-UP PRESET
* The ramps need IBT, which runs only 10 to 20 us after the supply, so without a preset fast mode
* started as the low-power amplifier and switched its units in once the start-up was done. PU follows
* the supply ramp through XPUC and sets both ramps to fast mode until the bias runs, when XPUD (a
* ramp sink unit) discharges it in a few us. A supply step moves PU too, but only towards fast mode,
* whose ramps are then already there or which the low-power ramps pull back within a few us.
XPUC VDD PU cap_cmim w=12u l=12u   ; 0.2 pF, PU near VDD at the end of a 10 us ramp
XPUD PU SN VSS VSS sg13_hv_nmos w=4u l=8u   ; 100 nA, as XMSN
XPUB VDD PU LPB VSS sg13_hv_nmos w=1u l=0.5u   ; lifts LPB to a threshold below PU
XPDA LPD PU VSS VSS sg13_hv_nmos w=1u l=0.5u   ; pulls LPD low

* TAIL SOURCE
XMBT IBT IBT VDD VDD sg13_hv_pmos w=2u l=4u   ; diode, 100 nA
XMT1 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u   ; six units, 0.6 uA low-power
XMT2 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT3 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT4 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT5 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT6 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMTF1 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u   ; 24 more in fast mode, 3.0 uA in all; a quarter of the gate area, so FT couples less into IBT
XMTF2 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF3 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF4 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF5 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF6 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF7 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF8 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF9 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF10 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF11 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF12 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF13 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF14 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF15 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF16 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF17 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF18 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF19 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF20 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF21 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF22 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF23 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XMTF24 TAIL IBT FT VDD sg13_hv_pmos w=1u l=2u
XST FT LPD VDD VDD sg13_hv_pmos w=8u l=0.5u   ; wide, so its drop at 2.4 uA is a few mV

* MIRROR
* Fast mode adds four more units on each side, so the current density and OUTB stay put, and the
* mirror's flicker noise in fast mode is that of the same area per unit.
* Every unit has rhigh source degeneration (one 135 kOhm strip per always-on unit, four in parallel
* per group of fast units), which divides the mirror's flicker current by 1 + gm*R, about 2.1. The
* tail follows VT*ln(8) over the bias's rhigh, so gm*R stays at 1.12 to 1.27 over the corners and
* the drop at 32 to 54 mV. XMN2 stays undegenerated to keep the second pole.
XMNA OUTA OUTA DA VSS sg13_hv_nmos w=w_mirror l=l_mirror   ; area from the flicker fit
XMNB OUTB OUTA DB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XRDA DA VSS VSS rhigh w=0.5u l=41.5u
XRDB DB VSS VSS rhigh w=0.5u l=41.5u
XMNAF1 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNAF2 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNAF3 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNAF4 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF1 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF2 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF3 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF4 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XRFA1 FA FAS VSS rhigh w=0.5u l=41.5u
XRFA2 FA FAS VSS rhigh w=0.5u l=41.5u
XRFA3 FA FAS VSS rhigh w=0.5u l=41.5u
XRFA4 FA FAS VSS rhigh w=0.5u l=41.5u
XRFB1 FB FBS VSS rhigh w=0.5u l=41.5u
XRFB2 FB FBS VSS rhigh w=0.5u l=41.5u
XRFB3 FB FBS VSS rhigh w=0.5u l=41.5u
XRFB4 FB FBS VSS rhigh w=0.5u l=41.5u
* The degeneration made the change to fast mode, and the fast-mode start-up at the slow corner,
* sensitive to how fast these switches turn on. 4 um gave a 12.5 mV mode step at the fast corner.
XSA FAS LPB VSS VSS sg13_hv_nmos w=3u l=0.5u
XSB FBS LPB VSS VSS sg13_hv_nmos w=3u l=0.5u

* SECOND STAGE
* The pull-up carries the divider current plus the nMOS's own minimum at the slow corner.
XMBO IBO IBO VDD VDD sg13_hv_pmos w=2u l=4u   ; diode, 100 nA
XML1 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u   ; 15 units, 1.5 uA low-power
XML2 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML3 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML4 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML5 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML6 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML7 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML8 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML9 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML10 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML11 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML12 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML13 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML14 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XML15 VREF IBO VDD VDD sg13_hv_pmos w=2u l=4u
XMLF1 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u   ; 60 more in fast mode, 7.5 uA in all; a quarter of the gate area, so FL couples less into IBO
XMLF2 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF3 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF4 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF5 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF6 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF7 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF8 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF9 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF10 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF11 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF12 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF13 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF14 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF15 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF16 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF17 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF18 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF19 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF20 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF21 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF22 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF23 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF24 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF25 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF26 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF27 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF28 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF29 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF30 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF31 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF32 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF33 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF34 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF35 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF36 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF37 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF38 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF39 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF40 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF41 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF42 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF43 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF44 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF45 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF46 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF47 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF48 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF49 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF50 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF51 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF52 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF53 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF54 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF55 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF56 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF57 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF58 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF59 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XMLF60 VREF IBO FL VDD sg13_hv_pmos w=1u l=2u
XSL FL LPD VDD VDD sg13_hv_pmos w=20u l=0.5u   ; wide, so its drop at 6 uA is a few mV
XMN2 VREF OUTB VSS VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'   ; same density as the mirror at 1.24 uA
XMN2F1 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'   ; five more units in fast mode
XMN2F2 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XMN2F3 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XMN2F4 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XMN2F5 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XS2 F2 LPB VSS VSS sg13_hv_nmos w=20u l=0.5u

* COMPENSATION
* Sized with the loop bench in fast mode at the slow corner, with the array's C2 and VB wiring
* estimated in the core. Those poles move with neither mode nor bias. A larger Rz puts the zero so
* low that fast mode crosses over near them, so Cc is grown instead.
XCCA VREF CZ cap_cmim w=37.5u l=75u   ; 8.4 pF in two halves, since one cap_cmim stops at 8 pF
XCCB VREF CZ cap_cmim w=37.5u l=75u
XRZ1 CZ RZ1 VSS rppd w=1u l=50u   ; 103 kOhm in eight strips of 50 um
XRZ2 RZ1 RZ2 VSS rppd w=1u l=50u
XRZ3 RZ2 RZ3 VSS rppd w=1u l=50u
XRZ4 RZ3 RZ4 VSS rppd w=1u l=50u
XRZ5 RZ4 RZ5 VSS rppd w=1u l=50u
XRZ6 RZ5 RZ6 VSS rppd w=1u l=50u
XRZ7 RZ6 RZ7 VSS rppd w=1u l=50u
XRZ8 RZ7 OUTB VSS rppd w=1u l=50u

.ends vref_amp
