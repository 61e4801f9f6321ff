* ota.spice  Netlist of the ota cell
* Generated from cells/ota.toml by: python3 -m alrune.compiler build cells/ota.toml --gds build/gds/ota.gds --netlist build/netlist/ota.spice

* subcircuit of cells/ota_src.toml
.subckt ota_src FP FN VBP1 VDDA VSUB
XMSP FP VBP1 VDDA VDDA sg13_hv_pmos w=255.44u l=3u ng=31
XMSN FN VBP1 VDDA VDDA sg13_hv_pmos w=255.44u l=3u ng=31
.ends ota_src

* subcircuit of cells/ota_pcas.toml
.subckt ota_pcas VOUTP VOUTN VBP2 FP FN VDDA VSUB
XMCP VOUTP VBP2 FP VDDA sg13_hv_pmos w=271.32u l=0.8u ng=28
XMCN VOUTN VBP2 FN VDDA sg13_hv_pmos w=271.32u l=0.8u ng=28
.ends ota_pcas

* subcircuit of cells/ota_pbias.toml
.subckt ota_pbias VBP1 VBQ VBT VDDA VSUB
XMB3 VBP1 VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
XMB6 VBQ VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
XMB8 VBT VBP1 VDDA VDDA sg13_hv_pmos w=41.2u l=3u ng=5
.ends ota_pbias

* subcircuit of cells/ota_mb5.toml
.subckt ota_mb5 VBP2 VDDA VSUB
XMB5 VBP2 VBP2 VDDA VDDA sg13_hv_pmos w=1.24u l=0.8u ng=1
.ends ota_mb5

* subcircuit of cells/ota_ncas.toml
.subckt ota_ncas VOUTP VOUTN VBN2 XP XN VSSA VDDA VSUB
XMNP VOUTP VBN2 XP VSSA sg13_hv_nmos w=218.02u l=3u ng=22
XMNN VOUTN VBN2 XN VSSA sg13_hv_nmos w=218.02u l=3u ng=22
.ends ota_ncas

* subcircuit of cells/ota_in.toml
.subckt ota_in QN QP VINP VINN TAIL VSSA VDDA VSUB
XMIP QN VINP TAIL VSSA sg13_hv_nmos w=386.1u l=0.5u ng=39
XMIN QP VINN TAIL VSSA sg13_hv_nmos w=386.1u l=0.5u ng=39
.ends ota_in

* subcircuit of cells/ota_incas.toml
.subckt ota_incas FP FN VBQ QP QN VSSA VDDA VSUB
XMQP FP VBQ QP VSSA sg13_hv_nmos w=51.24u l=0.5u ng=6
XMQN FN VBQ QN VSSA sg13_hv_nmos w=51.24u l=0.5u ng=6
.ends ota_incas

* subcircuit of cells/ota_tail.toml
.subckt ota_tail TAIL VBT CMC VSSA VDDA VSUB
XMT TAIL CMC VSSA VSSA sg13_hv_nmos w=262.17u l=1u ng=27
XMB9 VBT VBT VSSA VSSA sg13_hv_nmos w=9.71u l=1u ng=1
.ends ota_tail

* subcircuit of cells/ota_sink.toml
.subckt ota_sink XP XN IBIAS VSSA VDDA VSUB
XMKP XP IBIAS VSSA VSSA sg13_hv_nmos w=232.44u l=3u ng=26
XMKN XN IBIAS VSSA VSSA sg13_hv_nmos w=232.44u l=3u ng=26
.ends ota_sink

* subcircuit of cells/ota_nbias.toml
.subckt ota_nbias IBIAS VBP1 VBP2 VSSA VDDA VSUB
XMB1 IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
XMB2 VBP1 IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
XMB4 VBP2 IBIAS VSSA VSSA sg13_hv_nmos w=35.76u l=3u ng=4
.ends ota_nbias

* subcircuit of cells/ota_mb7.toml
.subckt ota_mb7 VBN2 VSSA VDDA VSUB
XMB7 VBN2 VBN2 VSSA VSSA sg13_hv_nmos w=1.64u l=3u ng=1
.ends ota_mb7

* subcircuit of cells/ota_mb10.toml
.subckt ota_mb10 VBQ VBN2 VSSA VDDA VSUB
XMB10 VBQ VBQ VBN2 VSSA sg13_hv_nmos w=20u l=1u ng=2
.ends ota_mb10

* subcircuit of cells/ota_amp.toml
.subckt ota_amp VINP VINN VOUTP VOUTN CMC VBT IBIAS VDDA VSSA VSUB
XSRC1 FP FN VBP1 VDDA VSUB ota_src
XSRC2 FP FN VBP1 VDDA VSUB ota_src
XSRC3 FP FN VBP1 VDDA VSUB ota_src
XSRC4 FP FN VBP1 VDDA VSUB ota_src
XSRC5 FP FN VBP1 VDDA VSUB ota_src
XPC VOUTP VOUTN VBP2 FP FN VDDA VSUB ota_pcas
XPB VBP1 VBQ VBT VDDA VSUB ota_pbias
XB5 VBP2 VDDA VSUB ota_mb5
XNC VOUTP VOUTN VBN2 XP XN VSSA VDDA VSUB ota_ncas
XIN QN QP VINP VINN TAIL VSSA VDDA VSUB ota_in
XQC FP FN VBQ QP QN VSSA VDDA VSUB ota_incas
XTL TAIL VBT CMC VSSA VDDA VSUB ota_tail
XSK1 XP XN IBIAS VSSA VDDA VSUB ota_sink
XSK2 XP XN IBIAS VSSA VDDA VSUB ota_sink
XSK3 XP XN IBIAS VSSA VDDA VSUB ota_sink
XNB IBIAS VBP1 VBP2 VSSA VDDA VSUB ota_nbias
XB7 VBN2 VSSA VDDA VSUB ota_mb7
XB10 VBQ VBN2 VSSA VDDA VSUB ota_mb10
XCB1 VBP1 VDDA cap_cmim w=36.51u l=36.51u
XCB2 VBP2 VDDA cap_cmim w=36.51u l=36.51u
XCB3 IBIAS VSSA cap_cmim w=36.51u l=36.51u
XCB4 VBN2 VSSA cap_cmim w=36.51u l=36.51u
XCB5 VBT VSSA cap_cmim w=25.82u l=25.82u
XCB6 VBQ VSSA cap_cmim w=36.51u l=36.51u
.ends ota_amp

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

* subcircuit of cells/ota_cmfb.toml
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

.subckt ota VINP VINN VOUTP VOUTN VCM IBIAS PHI1 PHI2 VDDA VSSA VSUB
XAMP VINP VINN VOUTP VOUTN CMC VBT IBIAS VDDA VSSA VSUB ota_amp
XCMFB VOUTP VOUTN CMC VBT VCM PHI1 PHI2 VDDA VSSA VSUB ota_cmfb
.ends ota
