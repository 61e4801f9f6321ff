* ota.spice  Netlist of the ota cell
* Generated from cells/ota.toml by: python3 -m alrune.compiler build cells/ota.toml --netlist build/netlist/ota.spice

* subcircuit of cells/ota_amp.toml
.subckt ota_amp VINP VINN VOUTP VOUTN CMC VBT IBIAS VDDA VSSA VSUB
XMIP QN VINP TAIL VSSA sg13_hv_nmos w=386.1u l=0.5u ng=39
XMIN QP VINN TAIL VSSA sg13_hv_nmos w=386.1u l=0.5u ng=39
XMQP FP VBQ QP VSSA sg13_hv_nmos w=51.24u l=0.5u ng=6
XMQN FN VBQ QN VSSA sg13_hv_nmos w=51.24u l=0.5u ng=6
XMT TAIL CMC VSSA VSSA sg13_hv_nmos w=262.17u l=1u ng=27
XMSP FP VBP1 VDDA VDDA sg13_hv_pmos w=1277.2u l=3u ng=155
XMSN FN VBP1 VDDA VDDA sg13_hv_pmos w=1277.2u l=3u ng=155
XMCP VOUTP VBP2 FP VDDA sg13_hv_pmos w=271.32u l=0.8u ng=28
XMCN VOUTN VBP2 FN VDDA sg13_hv_pmos w=271.32u l=0.8u ng=28
XMNP VOUTP VBN2 XP VSSA sg13_hv_nmos w=218.02u l=3u ng=22
XMNN VOUTN VBN2 XN VSSA sg13_hv_nmos w=218.02u l=3u ng=22
XMKP XP IBIAS VSSA VSSA sg13_hv_nmos w=697.32u l=3u ng=78
XMKN XN IBIAS VSSA VSSA sg13_hv_nmos w=697.32u l=3u ng=78
XMB1 IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
XMB2 VBP1 IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
XMB3 VBP1 VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
XMB4 VBP2 IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
XMB5 VBP2 VBP2 VDDA VDDA sg13_hv_pmos w=1.24u l=0.8u ng=1
XMB6 VBQ VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
XMB7 VBN2 VBN2 VSSA VSSA sg13_hv_nmos w=1.64u l=3u ng=1
XMB10 VBQ VBQ VBN2 VSSA sg13_hv_nmos w=20u l=1u ng=2
XMB8 VBT VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
XMB9 VBT VBT VSSA VSSA sg13_hv_nmos w=9.71u l=1u ng=1
XCB1 VBP1 VDDA cap_cmim w=36.51u l=36.51u
XCB2 VBP2 VDDA cap_cmim w=36.51u l=36.51u
XCB3 IBIAS VSSA cap_cmim w=36.51u l=36.51u
XCB4 VBN2 VSSA cap_cmim w=36.51u l=36.51u
XCB5 VBT VSSA cap_cmim w=25.82u l=25.82u
XCB6 VBQ VSSA cap_cmim w=36.51u l=36.51u
.ends ota_amp

* subcircuit of cells/ota_cmfb.toml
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

.subckt ota VINP VINN VOUTP VOUTN VCM IBIAS PHI1 PHI2 VDDA VSSA VSUB
XAMP VINP VINN VOUTP VOUTN CMC VBT IBIAS VDDA VSSA VSUB ota_amp
XCMFB VOUTP VOUTN CMC VBT VCM PHI1 PHI2 VDDA VSSA VSUB ota_cmfb
.ends ota
