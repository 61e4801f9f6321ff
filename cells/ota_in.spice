* ota_in.spice  Netlist of the ota_in cell
* Generated from cells/ota_in.toml by: python3 -m alrune.compiler build cells/ota_in.toml --gds build/gds/ota_in.gds --netlist build/netlist/ota_in.spice

.subckt ota_in QN QP VINP VINN TAIL VSSA VDDA VSUB
XMIP QN VINP TAIL VSSA sg13_hv_nmos w=386.1u l=0.5u ng=39
XMIN QP VINN TAIL VSSA sg13_hv_nmos w=386.1u l=0.5u ng=39
.ends ota_in
