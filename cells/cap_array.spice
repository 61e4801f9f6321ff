* cap_array.spice  Netlist of the cap_array cell
* Generated from cells/cap_array.toml by: python3 -m alrune.compiler build cells/cap_array.toml --gds build/gds/cap_array.gds --netlist build/netlist/cap_array.spice

.subckt cap_array XP XN C1P C2P C1N C2N VSSA
XC1P_0 XP C1P cap_cmim w=12.91u l=12.91u
XC2P_0 XP C2P cap_cmim w=12.91u l=12.91u
XC1N_0 XN C1N cap_cmim w=12.91u l=12.91u
XC2N_0 XN C2N cap_cmim w=12.91u l=12.91u
XC1N_1 XN C1N cap_cmim w=12.91u l=12.91u
XC2N_1 XN C2N cap_cmim w=12.91u l=12.91u
XC1P_1 XP C1P cap_cmim w=12.91u l=12.91u
XC2P_1 XP C2P cap_cmim w=12.91u l=12.91u
XC2P_2 XP C2P cap_cmim w=12.91u l=12.91u
XC1P_2 XP C1P cap_cmim w=12.91u l=12.91u
XC2N_2 XN C2N cap_cmim w=12.91u l=12.91u
XC1N_2 XN C1N cap_cmim w=12.91u l=12.91u
XC2N_3 XN C2N cap_cmim w=12.91u l=12.91u
XC1N_3 XN C1N cap_cmim w=12.91u l=12.91u
XC2P_3 XP C2P cap_cmim w=12.91u l=12.91u
XC1P_3 XP C1P cap_cmim w=12.91u l=12.91u
.ends cap_array
