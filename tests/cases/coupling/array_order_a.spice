* ==============================================================================
* array_order_a.spice  Two cross couplings, smaller excess first
* ==============================================================================
.subckt array XP XN C1P C2P C1N C2N VSSA
X0 XP C1P cap_cmim l=10u w=10u
X1 XP C2P cap_cmim l=10u w=10u
X2 XN C1N cap_cmim l=10u w=10u
X3 XN C2N cap_cmim l=10u w=10u
X4 XN C2N cap_cmim l=10u w=10u
X5 XN C1N cap_cmim l=10u w=10u
X6 XP C2P cap_cmim l=10u w=10u
X7 XP C1P cap_cmim l=10u w=10u
Cw0 C1N XP 0.03f
Cw1 C1P XP 2f
Cw2 C2P XN 0.08f
Cw3 C2P XP 2f
Cw4 C1N XN 2.4f
Cw5 C2N XN 2.4f
Rsubstrate untied_substrate 0 1m
.ends array
