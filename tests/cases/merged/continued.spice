* continued, extracted by Magic
.subckt continued D G S VSS
X0 D G S VSS sg13_hv_nmos
+ ad=1p pd=2u as=3p ps=6u
+ w=2u l=0.5u
X1 S G D VSS sg13_hv_nmos ad=3p pd=6u as=1p
+ ps=2u w=2u l=0.5u
Cw0 D S
+ 2.5e-15
.ends continued
