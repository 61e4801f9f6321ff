* ==============================================================================
* array_no_device.spice  Parasitics only, no cap_cmim device
* ==============================================================================
.subckt array XP XN C1P C2P C1N C2N VSSA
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
