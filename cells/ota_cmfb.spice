* ota_cmfb.spice  Netlist of the ota_cmfb cell
* Generated from cells/ota_cmfb.toml by: python3 -m alrune.compiler build cells/ota_cmfb.toml --gds build/gds/ota_cmfb.gds --netlist build/netlist/ota_cmfb.spice

* subcircuit of cells/ota_cmfb_n.toml
.subckt ota_cmfb_n RP1 RN1 RP2 RN2 CMC VOUTP VOUTN VBT VCM PHI1 PHI2 PHI1B PHI2B PHI1D PHI1DB VSSA VDDA VSUB
XS1P RP1 PHI1 CMC VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS1N RN1 PHI1 CMC VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS2P RP2 PHI1D VOUTP VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS2N RN2 PHI1D VOUTN VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS4P RP1 PHI2 VBT VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS4N RN1 PHI2 VBT VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS5P RP2 PHI2 VCM VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS5N RN2 PHI2 VCM VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XI1N PHI1B PHI1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XI2N PHI2B PHI2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XI3N PHI1D PHI1B VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=2
XI4N PHI1DB PHI1D VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=2
.ends ota_cmfb_n

* subcircuit of cells/ota_cmfb_sn.toml
.subckt ota_cmfb_sn VOUTP VOUTN PHI1 VSSA VDDA VSUB
XS7 VOUTP PHI1 VOUTN VSSA sg13_hv_nmos w=10u l=0.45u ng=2
.ends ota_cmfb_sn

* subcircuit of cells/ota_cmfb_sp.toml
.subckt ota_cmfb_sp VOUTP VOUTN PHI1B VDDA VSUB
XS8 VOUTP PHI1B VOUTN VDDA sg13_hv_pmos w=20u l=0.45u ng=2
.ends ota_cmfb_sp

* subcircuit of cells/ota_cmfb_p.toml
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

.subckt ota_cmfb VOUTP VOUTN CMC VBT VCM PHI1 PHI2 VDDA VSSA VSUB
XN RP1 RN1 RP2 RN2 CMC VOUTP VOUTN VBT VCM PHI1 PHI2 PHI1B PHI2B PHI1D PHI1DB VSSA VDDA VSUB ota_cmfb_n
XSN VOUTP VOUTN PHI1D VSSA VDDA VSUB ota_cmfb_sn
XSP VOUTP VOUTN PHI1DB VDDA VSUB ota_cmfb_sp
XP RP2 RN2 VOUTP VOUTN VCM PHI1 PHI2 PHI1B PHI2B PHI1D PHI1DB VDDA VSUB ota_cmfb_p
XCRP RP1 RP2 cap_cmim w=8.16u l=8.16u
XCSP CMC VOUTP cap_cmim w=8.16u l=8.16u
XCSN CMC VOUTN cap_cmim w=8.16u l=8.16u
XCRN RN1 RN2 cap_cmim w=8.16u l=8.16u
.ends ota_cmfb
