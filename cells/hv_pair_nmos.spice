* hv_pair_nmos.spice  Netlist of the hv_pair_nmos cell
* Generated from cells/hv_pair_nmos.toml by: python3 -m alrune.compiler build cells/hv_pair_nmos.toml --gds build/gds/hv_pair_nmos.gds --netlist build/netlist/hv_pair_nmos.spice

.subckt hv_pair_nmos D1 D2 G1 G2 S VSSA VDDA VSUB
XMA D1 G1 S VSSA sg13_hv_nmos w=250u l=0.5u ng=40
XMB D2 G2 S VSSA sg13_hv_nmos w=250u l=0.5u ng=40
.ends hv_pair_nmos
