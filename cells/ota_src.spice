* ota_src.spice  Netlist of the ota_src cell
* Generated from cells/ota_src.toml by: python3 -m alrune.compiler build cells/ota_src.toml --gds build/gds/ota_src.gds --netlist build/netlist/ota_src.spice

.subckt ota_src FP FN VBP1 VDDA VSUB
XMSP FP VBP1 VDDA VDDA sg13_hv_pmos w=255.44u l=3u ng=31
XMSN FN VBP1 VDDA VDDA sg13_hv_pmos w=255.44u l=3u ng=31
.ends ota_src
