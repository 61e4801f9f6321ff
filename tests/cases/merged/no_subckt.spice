* no_subckt, extracted by Magic
X0 D G S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u
Cw0 D S 1e-15
