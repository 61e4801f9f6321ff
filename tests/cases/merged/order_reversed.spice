* order_reversed, extracted by Magic
.subckt order_reversed A B G VSS VDD
X0 B G VDD VDD sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.13u
Cw0 A B 1.5e-15
X1 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X3 B G VDD VDD sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.13u
X5 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
.ends order_reversed
