* ==============================================================================
* zero_coefficient.lib  cap_cmim with no spread in its area term
* ==============================================================================

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param cap_carea_mm='agauss(1, 0, 1)'
C1 PLUS MINUS 1p scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
