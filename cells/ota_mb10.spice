* ota_mb10.spice  Netlist of the ota_mb10 cell
* Generated from cells/ota_mb10.toml by: python3 -m alrune.compiler build cells/ota_mb10.toml --gds build/gds/ota_mb10.gds --netlist build/netlist/ota_mb10.spice

.subckt ota_mb10 VBQ VBN2 VSSA VDDA VSUB
XMB10 VBQ VBQ VBN2 VSSA sg13_hv_nmos w=20u l=1u ng=2
.ends ota_mb10
