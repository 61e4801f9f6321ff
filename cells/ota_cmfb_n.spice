* ota_cmfb_n.spice  Netlist of the ota_cmfb_n cell
* Generated from cells/ota_cmfb_n.toml by: python3 -m alrune.compiler build cells/ota_cmfb_n.toml --gds build/gds/ota_cmfb_n.gds --netlist build/netlist/ota_cmfb_n.spice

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
