* Stand-in for the kit's sg13_hv parameter file, oxide lines only
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '7.5e-09*sg13g2_hv_nmos_toxo'                   epsroxo       =  3.9
+ toxovo        =  '7.5e-09*sg13g2_hv_nmos_toxovo'

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      tr            =  27.0
+ toxovo        =  '6.0e-09*sg13g2_hv_pmos_toxovo'
+ toxo          =  '7.0e-09*sg13g2_hv_pmos_toxo'                   epsroxo       =  3.9
