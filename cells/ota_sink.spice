* ota_sink.spice  Netlist of the ota_sink cell
* Generated from cells/ota_sink.toml by: python3 -m alrune.compiler build cells/ota_sink.toml --gds build/gds/ota_sink.gds --netlist build/netlist/ota_sink.spice

.subckt ota_sink XP XN IBIAS VSSA VDDA VSUB
XMKP XP IBIAS VSSA VSSA sg13_hv_nmos w=232.44u l=3u ng=26
XMKN XN IBIAS VSSA VSSA sg13_hv_nmos w=232.44u l=3u ng=26
.ends ota_sink
