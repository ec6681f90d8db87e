.subckt vref_core VDD VSS VREF VCAS TAIL OUTA OUTB TRIM3 TRIM2 TRIM1 TRIM0 SENSE

* CASCODES
* Joined sources put cascode and VCAS noise in common mode on both collectors.
XMCA VDD VCAS S VSS sg13_hv_nmos w=2u l=2u   ; 0.5 uA each, weak inversion
XMCB VDD VCAS S VSS sg13_hv_nmos w=2u l=2u

* COLLECTOR RESISTORS
* rhigh's -2300 ppm/K nearly cancels the PTAT rise of IC, so IC*RC stays near 0.3 V.
* Each is eight equal strips in series, a length that the PCell draws straight.
XRCA_1 S RCA_1 VSS rhigh w=1u l=55u   ; 650 kOhm in all, IC*RC of 0.33 V
XRCA_2 RCA_1 RCA_2 VSS rhigh w=1u l=55u
XRCA_3 RCA_2 RCA_3 VSS rhigh w=1u l=55u
XRCA_4 RCA_3 RCA_4 VSS rhigh w=1u l=55u
XRCA_5 RCA_4 RCA_5 VSS rhigh w=1u l=55u
XRCA_6 RCA_5 RCA_6 VSS rhigh w=1u l=55u
XRCA_7 RCA_6 RCA_7 VSS rhigh w=1u l=55u
XRCA_8 RCA_7 C1 VSS rhigh w=1u l=55u
XRCB_1 S RCB_1 VSS rhigh w=1u l=55u
XRCB_2 RCB_1 RCB_2 VSS rhigh w=1u l=55u
XRCB_3 RCB_2 RCB_3 VSS rhigh w=1u l=55u
XRCB_4 RCB_3 RCB_4 VSS rhigh w=1u l=55u
XRCB_5 RCB_4 RCB_5 VSS rhigh w=1u l=55u
XRCB_6 RCB_5 RCB_6 VSS rhigh w=1u l=55u
XRCB_7 RCB_6 RCB_7 VSS rhigh w=1u l=55u
XRCB_8 RCB_7 C2 VSS rhigh w=1u l=55u

* NPN ARRAY
* Q1 is 16 units and Q2 is 128, so each of the nine sites holds 16 and the kit's area draw of
* each instance averages. Every unit is its own instance, named for its place in the layout.
XQ1_1 C1 VB E VSS npn13G2 Nx=1 selft=0   ; selft off: no heating at 31 nA, and it stalls at zero current
XQ1_2 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_3 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_4 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_5 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_6 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_7 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_8 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_9 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_10 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_11 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_12 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_13 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_14 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_15 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ1_16 C1 VB E VSS npn13G2 Nx=1 selft=0
XQ2_1 C2 VB E2 VSS npn13G2 Nx=1 selft=0   ; 3.9 nA each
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
XQ2_33 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_34 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_35 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_36 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_37 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_38 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_39 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_40 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_41 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_42 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_43 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_44 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_45 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_46 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_47 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_48 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_49 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_50 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_51 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_52 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_53 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_54 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_55 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_56 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_57 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_58 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_59 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_60 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_61 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_62 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_63 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_64 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_65 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_66 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_67 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_68 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_69 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_70 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_71 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_72 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_73 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_74 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_75 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_76 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_77 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_78 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_79 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_80 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_81 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_82 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_83 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_84 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_85 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_86 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_87 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_88 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_89 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_90 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_91 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_92 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_93 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_94 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_95 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_96 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_97 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_98 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_99 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_100 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_101 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_102 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_103 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_104 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_105 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_106 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_107 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_108 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_109 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_110 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_111 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_112 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_113 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_114 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_115 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_116 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_117 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_118 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_119 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_120 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_121 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_122 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_123 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_124 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_125 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_126 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_127 C2 VB E2 VSS npn13G2 Nx=1 selft=0
XQ2_128 C2 VB E2 VSS npn13G2 Nx=1 selft=0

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
XR2N R2M R2N VSS rppd w=1u l=104.8u
XR2O R2N R2O VSS rppd w=1u l=104.8u
XR2P R2O T0 VSS rppd w=1u l=72.0u   ; centres the trim range on the mismatch samples' codes

* TRIM
* Units of 0.62% of R2; a set bit opens its switch and adds its units, so VREF rises with the code.
XRT0 T0 T1 VSS rppd w=1u l=10.8u
XRT1A T1 T1A VSS rppd w=1u l=10.8u
XRT1B T1A T2 VSS rppd w=1u l=10.8u
XRT2A T2 T2A VSS rppd w=1u l=10.8u
XRT2B T2A T2B VSS rppd w=1u l=10.8u
XRT2C T2B T2C VSS rppd w=1u l=10.8u
XRT2D T2C T3 VSS rppd w=1u l=10.8u
XRT3A T3 T3A VSS rppd w=1u l=10.8u
XRT3B T3A T3B VSS rppd w=1u l=10.8u
XRT3C T3B T3C VSS rppd w=1u l=10.8u
XRT3D T3C T3D VSS rppd w=1u l=10.8u
XRT3E T3D T3E VSS rppd w=1u l=10.8u
XRT3F T3E T3F VSS rppd w=1u l=10.8u
XRT3G T3F T3G VSS rppd w=1u l=10.8u
XRT3H T3G VSS VSS rppd w=1u l=10.8u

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
