* ota_nbias.spice  Netlist of the ota_nbias cell
* Generated from cells/ota_nbias.toml by: python3 -m alrune.compiler build cells/ota_nbias.toml --gds build/gds/ota_nbias.gds --netlist build/netlist/ota_nbias.spice

.subckt ota_nbias IBIAS VBP1 VBP2 VSSA VDDA VSUB
XMB1 IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
XMB2 VBP1 IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
XMB4 VBP2 IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
.ends ota_nbias
