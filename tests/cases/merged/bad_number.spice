* bad_number, extracted by Magic
.subckt bad_number D G S VSS
X0 D G S VSS sg13_hv_nmos ad=1.88xp pd=2u as=1p ps=2u w=2u l=0.5u
.ends bad_number
