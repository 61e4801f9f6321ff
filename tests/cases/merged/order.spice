* order, extracted by Magic
.subckt order A B G VSS VDD
X5 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
Cw0 A B 1.5e-15
X3 B G VDD VDD sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.13u
X1 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X0 B G VDD VDD sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.13u
.ends order
