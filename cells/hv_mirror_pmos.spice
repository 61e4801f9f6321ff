* hv_mirror_pmos.spice  Netlist of the hv_mirror_pmos cell
* Generated from cells/hv_mirror_pmos.toml by: python3 -m alrune.compiler build cells/hv_mirror_pmos.toml --gds build/gds/hv_mirror_pmos.gds --netlist build/netlist/hv_mirror_pmos.spice

.subckt hv_mirror_pmos G D2 D3 VDDA VSUB
XMA G G VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4
XMB D2 G VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4
XMC D3 G VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4
.ends hv_mirror_pmos
