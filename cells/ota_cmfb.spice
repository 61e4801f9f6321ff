* ota_cmfb.spice  Netlist of the ota_cmfb cell
* Generated from cells/ota_cmfb.toml by: python3 -m alrune.compiler build cells/ota_cmfb.toml --netlist build/netlist/ota_cmfb.spice

.subckt ota_cmfb VOUTP VOUTN CMC VBT VCM PHI1 PHI2 VDDA VSSA VSUB
XCSP CMC VOUTP cap_cmim w=8.16u l=8.16u
XCSN CMC VOUTN cap_cmim w=8.16u l=8.16u
XCRP RP1 RP2 cap_cmim w=4.08u l=4.08u
XCRN RN1 RN2 cap_cmim w=4.08u l=4.08u
XS1P RP1 PHI1 CMC VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS1N RN1 PHI1 CMC VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS2P RP2 PHI1 VOUTP VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS3P RP2 PHI1B VOUTP VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XS2N RN2 PHI1 VOUTN VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS3N RN2 PHI1B VOUTN VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XS4P RP1 PHI2 VBT VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS4N RN1 PHI2 VBT VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS5P RP2 PHI2 VCM VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS6P RP2 PHI2B VCM VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XS5N RN2 PHI2 VCM VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XS6N RN2 PHI2B VCM VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XS7 VOUTP PHI1 VOUTN VSSA sg13_hv_nmos w=10u l=0.45u ng=2
XS8 VOUTP PHI1B VOUTN VDDA sg13_hv_pmos w=20u l=0.45u ng=2
XI1P PHI1B PHI1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XI1N PHI1B PHI1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XI2P PHI2B PHI2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XI2N PHI2B PHI2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
.ends ota_cmfb
