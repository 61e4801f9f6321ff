* ota_ncas.spice  Netlist of the ota_ncas cell
* Generated from cells/ota_ncas.toml by: python3 -m alrune.compiler build cells/ota_ncas.toml --gds build/gds/ota_ncas.gds --netlist build/netlist/ota_ncas.spice

.subckt ota_ncas VOUTP VOUTN VBN2 XP XN VSSA VDDA VSUB
XMNP VOUTP VBN2 XP VSSA sg13_hv_nmos w=218.02u l=3u ng=22
XMNN VOUTN VBN2 XN VSSA sg13_hv_nmos w=218.02u l=3u ng=22
.ends ota_ncas
