* ==============================================================================
* no_area_term.lib  cap_cmim whose spread ignores its area
* ==============================================================================

.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, 1)'
C1 PLUS MINUS 1p scale='cap_carea_mm'
.ends cap_cmim
