* no_width, extracted by Magic
.subckt no_width D G S VSS
X0 D G S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u l=0.5u
.ends no_width
