* Hand-worked device area: 2 + 8 + 50 + 40 + 10 + 47.637 = 157.637 um2
.param wp=2u
.subckt tiny A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=4u l=0.5u   ; 2 um2
XM2 A B VSS VSS sg13_hv_pmos w=wp l='wp*2' ng=2   ; 2 by 4 um, 8 um2
XC1 A VSS cap_cmim w=10u l=5u   ; 50 um2
XR1 A B VSS rhigh w=0.5u l=20u b=3   ; four legs of 10 um2
XR2 A B VSS rppd w=1u
+ l=10u   ; 10 um2
XQ1 A B VSS VSS npn13G2 Nx=1 selft=0   ; 6.7 by 7.11 um cell, 47.637 um2
XW1 A VSS cparasitic c=5f   ; wire load, no area
.ends tiny
