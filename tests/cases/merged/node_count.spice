* node_count, extracted by Magic
.subckt node_count D G S VSS
X0 D G S VSS VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u
.ends node_count
