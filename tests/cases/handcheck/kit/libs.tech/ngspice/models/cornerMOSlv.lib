* Corner sections of the hand-check test cards, laid out as the kit's cornerMOSlv.lib

.LIB mos_tt
  .param case_toxo    = 1.0
  .param case_cjorbot = 1.0
  .include case_moslv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param case_toxo    = 1.1
  .param case_cjorbot = '1.0 + 0.2'
  .include case_moslv_mod.lib
.ENDL mos_ss
