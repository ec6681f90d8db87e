.subckt vref_amp VDD VSS LP TAIL OUTA OUTB VREF IBT IBO

* MODE
* LPB is high in fast mode and switches in the extra mirror and second-stage units. A weak
* inverter into a MIM cap slows its edge to about half a microsecond, so that the units follow
* the bias currents instead of leading them.
XILP LPB LP VDD VDD sg13_hv_pmos w=0.5u l=10u
XILN LPB LP VSS VSS sg13_hv_nmos w=0.5u l=20u
XCLPB LPB VSS cap_cmim w=16u l=16u   ; 0.4 pF

* TAIL SOURCE
* The bias scales IBT and IBO by five with the mode, so the pMOS sources follow without switches.
XMBT IBT IBT VDD VDD sg13_hv_pmos w=2u l=4u   ; diode, 100 nA low-power
XMT1 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u   ; six units, 0.6 uA low-power
XMT2 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT3 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT4 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT5 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u
XMT6 TAIL IBT VDD VDD sg13_hv_pmos w=2u l=4u

* MIRROR
* Fast mode adds four more units on each side, so the current density and OUTB stay put, and the
* mirror's flicker noise in fast mode is that of the same area per unit.
XMNA OUTA OUTA VSS VSS sg13_hv_nmos w=w_mirror l=l_mirror   ; area from the flicker fit
XMNB OUTB OUTA VSS VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNAF1 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNAF2 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNAF3 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNAF4 OUTA OUTA FA VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF1 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF2 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF3 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XMNBF4 OUTB OUTA FB VSS sg13_hv_nmos w=w_mirror l=l_mirror
XSA FA LPB VSS VSS sg13_hv_nmos w=4u l=0.5u
XSB FB LPB VSS VSS sg13_hv_nmos w=4u l=0.5u

* SECOND STAGE
* The pull-up carries the divider current plus the nMOS's own minimum at the slow corner.
XMBO IBO IBO VDD VDD sg13_hv_pmos w=2u l=4u   ; diode, 100 nA low-power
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
XMN2 VREF OUTB VSS VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'   ; same density as the mirror at 1.24 uA
XMN2F1 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'   ; five more units in fast mode
XMN2F2 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XMN2F3 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XMN2F4 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XMN2F5 VREF OUTB F2 VSS sg13_hv_nmos w=w_mirror l='l_mirror/4'
XS2 F2 LPB VSS VSS sg13_hv_nmos w=20u l=0.5u

* COMPENSATION
* Sized with the loop bench in both modes at every corner. The collector pole moves with neither
* mode nor bias, so the zero is placed below it rather than Cc grown.
XCC VREF CZ cap_cmim w=58u l=58u   ; 5 pF
XRZ CZ OUTB VSS rppd w=1u l=400u   ; 103 kOhm, its zero sits below the collector pole

* WIRE LOADS
XWOA OUTA VSS cparasitic c=5f
XWOB OUTB VSS cparasitic c=5f
XWV VREF VSS cparasitic c=20f
.ends vref_amp
