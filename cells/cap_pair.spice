* cap_pair.spice  Netlist of the cap_pair cell
* Generated from cells/cap_pair.toml by: python3 -m alrune.compiler build cells/cap_pair.toml --gds build/gds/cap_pair.gds --netlist build/netlist/cap_pair.spice

.subckt cap_pair XP XN C1P C1N VSSA
XC1P_0 XP C1P cap_cmim w=12.91u l=12.91u
XC1N_0 XN C1N cap_cmim w=12.91u l=12.91u
.ends cap_pair
