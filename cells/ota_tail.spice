* ota_tail.spice  Netlist of the ota_tail cell
* Generated from cells/ota_tail.toml by: python3 -m alrune.compiler build cells/ota_tail.toml --gds build/gds/ota_tail.gds --netlist build/netlist/ota_tail.spice

.subckt ota_tail TAIL VBT CMC VSSA VDDA VSUB
XMT TAIL CMC VSSA VSSA sg13_hv_nmos w=262.17u l=1u ng=27
XMB9 VBT VBT VSSA VSSA sg13_hv_nmos w=9.71u l=1u ng=1
.ends ota_tail
