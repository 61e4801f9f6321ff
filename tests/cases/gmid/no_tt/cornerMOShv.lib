* ==============================================================================
* cornerMOShv.lib  HV MOS corners without the typical section
* ==============================================================================

.LIB mos_tt_stat
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include sg13g2_moshv_stat.lib
.ENDL mos_tt_stat

.LIB mos_ss
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include sg13g2_moshv_mod.lib
.ENDL mos_ss
