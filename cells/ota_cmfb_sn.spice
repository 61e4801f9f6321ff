* ota_cmfb_sn.spice  Netlist of the ota_cmfb_sn cell
* Generated from cells/ota_cmfb_sn.toml by: python3 -m alrune.compiler build cells/ota_cmfb_sn.toml --gds build/gds/ota_cmfb_sn.gds --netlist build/netlist/ota_cmfb_sn.spice

.subckt ota_cmfb_sn VOUTP VOUTN PHI1 VSSA VDDA VSUB
XS7 VOUTP PHI1 VOUTN VSSA sg13_hv_nmos w=10u l=0.45u ng=2
.ends ota_cmfb_sn
