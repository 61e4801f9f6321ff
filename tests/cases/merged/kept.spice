* kept, extracted by Magic
.subckt kept A B VSS VSUB
X0 A B VSS VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u
X1 A VSS cap_cmim l=5u w=5u
X2 A VSS cap_cmim l=5u w=5u
X3 A B VSS VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u
X4 A B VSUB rsil w=0.5u l=2u
Cw0 A B 1.2e-15
Cw1 A VSS 3.4e-16
Cw2 B VSUB 7.89e-17
Rtie0 VSS VSUB 0
Rlabel0 A A 0
Rfloat0 B VSUB 1e12
Rw0 A B 0.5
.ends kept
