* ==============================================================================
* pair.spice  Reference with 1.0 fF and 1.2 fF own shares
* ==============================================================================
.subckt pair XP XN C1P C1N VSSA
X0 XN C1N cap_cmim l=10u w=10u
X1 XP C1P cap_cmim l=10u w=10u
Cw0 C1N C1P 4.2e-15
Cw1 C1N XN 1.2f
Cw2 C1N VSSA 16.1f
Cw3 C1P XP 1.0e-15
Cw4 C1P VSSA 15.9f
Cw5 VSSA XP 30f
Rsubstrate untied_substrate 0 1m
.ends pair
