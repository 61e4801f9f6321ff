* ota_mb7.spice  Netlist of the ota_mb7 cell
* Generated from cells/ota_mb7.toml by: python3 -m alrune.compiler build cells/ota_mb7.toml --gds build/gds/ota_mb7.gds --netlist build/netlist/ota_mb7.spice

.subckt ota_mb7 VBN2 VSSA VDDA VSUB
XMB7 VBN2 VBN2 VSSA VSSA sg13_hv_nmos w=1.64u l=3u ng=1
.ends ota_mb7
