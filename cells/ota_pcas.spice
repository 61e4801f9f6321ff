* ota_pcas.spice  Netlist of the ota_pcas cell
* Generated from cells/ota_pcas.toml by: python3 -m alrune.compiler build cells/ota_pcas.toml --gds build/gds/ota_pcas.gds --netlist build/netlist/ota_pcas.spice

.subckt ota_pcas VOUTP VOUTN VBP2 FP FN VDDA VSUB
XMCP VOUTP VBP2 FP VDDA sg13_hv_pmos w=271.32u l=0.8u ng=28
XMCN VOUTN VBP2 FN VDDA sg13_hv_pmos w=271.32u l=0.8u ng=28
.ends ota_pcas
