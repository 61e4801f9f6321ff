* garbled_mos, extracted by Magic
.subckt garbled_mos D G S VSS
X0 D G w=2u S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u l=0.5u
.ends garbled_mos
