.subckt vref_core VDD VSS VREF VCAS TAIL OUTA OUTB TRIM3 TRIM2 TRIM1 TRIM0 SENSE

* CASCODES
* Joined sources put cascode and VCAS noise in common mode on both collectors.
XMCA VDD VCAS S VSS sg13_hv_nmos w=2u l=2u   ; 0.5 uA each, weak inversion
XMCB VDD VCAS S VSS sg13_hv_nmos w=2u l=2u

* COLLECTOR RESISTORS
* rhigh's -2300 ppm/K nearly cancels the PTAT rise of IC, so IC*RC stays near 0.3 V.
XRCA S C1 VSS rhigh w=1u l=440u   ; 650 kOhm, IC*RC of 0.33 V
XRCB S C2 VSS rhigh w=1u l=440u

* NPN ARRAY
* Q1 is four units, Q2 is 32, so each of the nine sites holds four and the area draw averages.
XQ1A C1 VB E VSS npn13G2 Nx=1 selft=0   ; selft off: no heating at 125 nA, and it stalls at zero current
XQ1B C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1C C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1D C1 VB E VSS npn13G2 Nx=1 selft=0
XQ2_1 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_2 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_3 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_4 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_5 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_6 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_7 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_8 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_9 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_10 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_11 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_12 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_13 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_14 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_15 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_16 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_17 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_18 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_19 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_20 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_21 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_22 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_23 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_24 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_25 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_26 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_27 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_28 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_29 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_30 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_31 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_32 C2 VB E2 VSS npn13G2 Nx=1 selft=0

* START-UP SENSE
* One more unit beside Q1 carries current only while the core runs. Its own cascode holds its
* collector near the others, because VDD less a pMOS VGS is past npn13G2's VCE limit of 1.6 V.
XMCS SENSE VCAS QSC VSS sg13_hv_nmos w=2u l=2u
XQS QSC VB E VSS npn13G2 Nx=1 selft=0

* PTAT RESISTORS
* R1 of four 27 kOhm rppd units sets IC = VT*ln(8)/R1, about 0.5 uA.
XR1A E2 R1A VSS rppd w=1u l=104.8u
XR1B R1A R1B VSS rppd w=1u l=104.8u
XR1C R1B R1C VSS rppd w=1u l=104.8u
XR1D R1C E VSS rppd w=1u l=104.8u

* R2 from the same unit, then the trim units at the grounded end.
XR2A E R2A VSS rppd w=1u l=104.8u
XR2B R2A R2B VSS rppd w=1u l=104.8u
XR2C R2B R2C VSS rppd w=1u l=104.8u
XR2D R2C R2D VSS rppd w=1u l=104.8u
XR2E R2D R2E VSS rppd w=1u l=104.8u
XR2F R2E R2F VSS rppd w=1u l=104.8u
XR2G R2F R2G VSS rppd w=1u l=104.8u
XR2H R2G R2H VSS rppd w=1u l=104.8u
XR2I R2H R2I VSS rppd w=1u l=104.8u
XR2J R2I R2J VSS rppd w=1u l=104.8u
XR2K R2J R2K VSS rppd w=1u l=104.8u
XR2L R2K R2L VSS rppd w=1u l=104.8u
XR2M R2L R2M VSS rppd w=1u l=104.8u
XR2N R2M T0 VSS rppd w=1u l=28u   ; centres R2/R1 on the zero-TC point

* TRIM
* Units of 0.53% of R2; a set bit opens its switch and adds its units, so VREF rises with the code.
XRT0 T0 T1 VSS rppd w=1u l=7.45u
XRT1A T1 T1A VSS rppd w=1u l=7.45u
XRT1B T1A T2 VSS rppd w=1u l=7.45u
XRT2A T2 T2A VSS rppd w=1u l=7.45u
XRT2B T2A T2B VSS rppd w=1u l=7.45u
XRT2C T2B T2C VSS rppd w=1u l=7.45u
XRT2D T2C T3 VSS rppd w=1u l=7.45u
XRT3A T3 T3A VSS rppd w=1u l=7.45u
XRT3B T3A T3B VSS rppd w=1u l=7.45u
XRT3C T3B T3C VSS rppd w=1u l=7.45u
XRT3D T3C T3D VSS rppd w=1u l=7.45u
XRT3E T3D T3E VSS rppd w=1u l=7.45u
XRT3F T3E T3F VSS rppd w=1u l=7.45u
XRT3G T3F T3G VSS rppd w=1u l=7.45u
XRT3H T3G VSS VSS rppd w=1u l=7.45u

* Wide switches keep their on-resistance, and its temperature drift, near 1% of a unit.
XMT0 T0 TB0 T1 VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMT1 T1 TB1 T2 VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMT2 T2 TB2 T3 VSS sg13_hv_nmos w=20u l=0.5u ng=2
XMT3 T3 TB3 VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2

XIP0 TB0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN0 TB0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP1 TB1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN1 TB1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP2 TB2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN2 TB2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP3 TB3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIN3 TB3 TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* DIVIDER
* rhigh units of about 270 kOhm: Ra of two and Rb of 13 give VREF = VB*15/13 with 470 kOhm Thevenin.
XRAA VREF RAA VSS rhigh w=0.5u l=83u
XRAB RAA VB VSS rhigh w=0.5u l=83u
XRBA VB RBA VSS rhigh w=0.5u l=83u
XRBB RBA RBB VSS rhigh w=0.5u l=83u
XRBC RBB RBC VSS rhigh w=0.5u l=83u
XRBD RBC RBD VSS rhigh w=0.5u l=83u
XRBE RBD RBE VSS rhigh w=0.5u l=83u
XRBF RBE RBF VSS rhigh w=0.5u l=83u
XRBG RBF RBG VSS rhigh w=0.5u l=83u
XRBH RBG RBH VSS rhigh w=0.5u l=83u
XRBI RBH RBI VSS rhigh w=0.5u l=83u
XRBJ RBI RBJ VSS rhigh w=0.5u l=83u
XRBK RBJ RBK VSS rhigh w=0.5u l=83u
XRBL RBK RBL VSS rhigh w=0.5u l=83u
XRBM RBL VSS VSS rhigh w=0.5u l=83u

* INPUT PAIR
* The gate on C1 drives the output side, so a rising VB pulls VREF down.
XMPA OUTA C2 TAIL TAIL sg13_hv_pmos w=w_pair l=l_pair
XMPB OUTB C1 TAIL TAIL sg13_hv_pmos w=w_pair l=l_pair

.ends vref_core
