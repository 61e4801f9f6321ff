* swapped, extracted by Magic
.subckt swapped D G S VSS
X0 D G S VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=2u l=0.5u pre_layout=0
X1 D G S VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=2u l=0.5u pre_layout=0
X2 S G D VSS sg13_hv_nmos ad=5p pd=10u as=1p ps=2u w=2u l=0.5u pre_layout=0
.ends swapped
