* Stand-in for the kit's sg13_hv corner file, oxide lines only
.LIB mos_tt
  .param sg13g2_hv_nmos_toxo   = 1.0000
  .param sg13g2_hv_nmos_toxovo = 1.0000
  .param sg13g2_hv_pmos_toxo   = 1.0000
  .param sg13g2_hv_pmos_toxovo = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_hv_nmos_toxo   = 1.0400
  .param sg13g2_hv_nmos_toxovo = 1.0400
  .param sg13g2_hv_pmos_toxo   = 1.0400
  .param sg13g2_hv_pmos_toxovo = 1.0400
.ENDL mos_ss
