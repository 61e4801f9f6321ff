* ==============================================================================
* cornerMOShv.lib  HV MOS corners with the typical section left open
* ==============================================================================

.LIB mos_tt
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include sg13g2_moshv_mod.lib

.LIB mos_ss
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include sg13g2_moshv_mod.lib
.ENDL mos_ss
