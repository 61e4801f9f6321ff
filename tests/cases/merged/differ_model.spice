* differ_model, extracted by Magic
.subckt differ_model D G G2 S S2 VSS VSUB
X0 D G S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u pre_layout=0
X1 D G S VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u pre_layout=0
.ends differ_model
