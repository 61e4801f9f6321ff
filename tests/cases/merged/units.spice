* units, extracted by Magic
.subckt units D G S VSS
X0 D G S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u
X1 D G S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2000n l=500n
.ends units
