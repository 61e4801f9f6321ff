* ota_incas.spice  Netlist of the ota_incas cell
* Generated from cells/ota_incas.toml by: python3 -m alrune.compiler build cells/ota_incas.toml --gds build/gds/ota_incas.gds --netlist build/netlist/ota_incas.spice

.subckt ota_incas FP FN VBQ QP QN VSSA VDDA VSUB
XMQP FP VBQ QP VSSA sg13_hv_nmos w=51.24u l=0.5u ng=6
XMQN FN VBQ QN VSSA sg13_hv_nmos w=51.24u l=0.5u ng=6
.ends ota_incas
