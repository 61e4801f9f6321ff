* hv_mirror_nmos.spice  Netlist of the hv_mirror_nmos cell
* Generated from cells/hv_mirror_nmos.toml by: python3 -m alrune.compiler build cells/hv_mirror_nmos.toml --gds build/gds/hv_mirror_nmos.gds --netlist build/netlist/hv_mirror_nmos.spice

.subckt hv_mirror_nmos G D2 D3 VSSA VDDA VSUB
XMA G G VSSA VSSA sg13_hv_nmos w=20u l=2u ng=4
XMB D2 G VSSA VSSA sg13_hv_nmos w=20u l=2u ng=4
XMC D3 G VSSA VSSA sg13_hv_nmos w=20u l=2u ng=4
.ends hv_mirror_nmos
