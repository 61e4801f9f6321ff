* ota_cmfb_sp.spice  Netlist of the ota_cmfb_sp cell
* Generated from cells/ota_cmfb_sp.toml by: python3 -m alrune.compiler build cells/ota_cmfb_sp.toml --gds build/gds/ota_cmfb_sp.gds --netlist build/netlist/ota_cmfb_sp.spice

.subckt ota_cmfb_sp VOUTP VOUTN PHI1B VDDA VSUB
XS8 VOUTP PHI1B VOUTN VDDA sg13_hv_pmos w=20u l=0.45u ng=2
.ends ota_cmfb_sp
