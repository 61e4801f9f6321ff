* ota_pbias.spice  Netlist of the ota_pbias cell
* Generated from cells/ota_pbias.toml by: python3 -m alrune.compiler build cells/ota_pbias.toml --gds build/gds/ota_pbias.gds --netlist build/netlist/ota_pbias.spice

.subckt ota_pbias VBP1 VBQ VBT VDDA VSUB
XMB3 VBP1 VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
XMB6 VBQ VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
XMB8 VBT VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
.ends ota_pbias
