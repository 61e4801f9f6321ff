* ==============================================================================
* array_missing_unit.spice  One C1P unit missing from the extraction
* ==============================================================================
.subckt array XP XN C1P C2P C1N C2N VSSA
X0 XP C1P cap_cmim l=10u w=10u
X1 XP C2P cap_cmim l=10u w=10u
X2 XN C1N cap_cmim l=10u w=10u
X3 XN C2N cap_cmim l=10u w=10u
X4 XN C2N cap_cmim l=10u w=10u
X5 XN C1N cap_cmim l=10u w=10u
X6 XP C2P cap_cmim l=10u w=10u
Cw0 C1P XP 2f
Cw1 C2P XP 2.02e-15
Cw2 C1N XN 2.4f
Cw3 C2N XN 2.43f
Cw4 C2N XP 0.099f
Cw5 C1P XN 1e-17
Cw6 C1P VSSA 12f
Cw7 VSSA XP 30f
Rsubstrate untied_substrate 0 1m
.ends array
