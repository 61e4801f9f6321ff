* ota_cmfb_p.spice  Netlist of the ota_cmfb_p cell
* Generated from cells/ota_cmfb_p.toml by: python3 -m alrune.compiler build cells/ota_cmfb_p.toml --gds build/gds/ota_cmfb_p.gds --netlist build/netlist/ota_cmfb_p.spice

.subckt ota_cmfb_p RP2 RN2 VOUTP VOUTN VCM PHI1 PHI2 PHI1B PHI2B PHI1D PHI1DB VDDA VSUB
XS3P RP2 PHI1DB VOUTP VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XS3N RN2 PHI1DB VOUTN VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XS6P RP2 PHI2B VCM VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XS6N RN2 PHI2B VCM VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XI1P PHI1B PHI1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XI2P PHI2B PHI2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XI3P PHI1D PHI1B VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2
XI4P PHI1DB PHI1D VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2
.ends ota_cmfb_p
