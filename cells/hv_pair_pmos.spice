* hv_pair_pmos.spice  Netlist of the hv_pair_pmos cell
* Generated from cells/hv_pair_pmos.toml by: python3 -m alrune.compiler build cells/hv_pair_pmos.toml --gds build/gds/hv_pair_pmos.gds --netlist build/netlist/hv_pair_pmos.spice

.subckt hv_pair_pmos D1 D2 G1 G2 S VDDA VSUB
XMA D1 G1 S VDDA sg13_hv_pmos w=80u l=0.5u ng=8
XMB D2 G2 S VDDA sg13_hv_pmos w=80u l=0.5u ng=8
.ends hv_pair_pmos
