* ota_mb5.spice  Netlist of the ota_mb5 cell
* Generated from cells/ota_mb5.toml by: python3 -m alrune.compiler build cells/ota_mb5.toml --gds build/gds/ota_mb5.gds --netlist build/netlist/ota_mb5.spice

.subckt ota_mb5 VBP2 VDDA VSUB
XMB5 VBP2 VBP2 VDDA VDDA sg13_hv_pmos w=1.24u l=0.8u ng=1
.ends ota_mb5
