* ==============================================================================
* abba.spice  ABBA output rows with end dummies, equal quiet totals
* ==============================================================================
* The NMOS row is D A B B A D with its dummies on VSS, the PMOS row D B A A B D
* with its dummies on VDD. A drains OUTP and B drains OUTN, so OUTP has 1 fF
* more to VSS and OUTN 1 fF more to VDD.
.subckt diff INP INN OUTP OUTN CLK VDD VSS
X0 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.5u
X1 OUTP cm xamp_xp VSS sg13_hv_nmos w=2u l=0.5u
X2 OUTN cm xamp_xn VSS sg13_hv_nmos w=2u l=0.5u
X3 OUTN cm xamp_xn VSS sg13_hv_nmos w=2u l=0.5u
X4 OUTP cm xamp_xp VSS sg13_hv_nmos w=2u l=0.5u
X5 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.5u
X6 VDD VDD VDD VDD sg13_hv_pmos w=1u l=0.5u
X7 OUTN CLK VDD VDD sg13_hv_pmos w=2u l=0.5u
X8 OUTP CLK VDD VDD sg13_hv_pmos w=2u l=0.5u
X9 OUTP CLK VDD VDD sg13_hv_pmos w=2u l=0.5u
X10 OUTN CLK VDD VDD sg13_hv_pmos w=2u l=0.5u
X11 VDD VDD VDD VDD sg13_hv_pmos w=1u l=0.5u
X12 xamp_xp INP xamp_tail VSS sg13_hv_nmos w=2u l=0.5u
X13 xamp_xn INN xamp_tail VSS sg13_hv_nmos w=2u l=0.5u
Cw0 OUTP VSS 6e-15
Cw1 OUTN VSS 5e-15
Cw2 OUTP VDD 5e-15
Cw3 OUTN VDD 6e-15
Cw4 CLK OUTP 2e-15
Cw5 CLK OUTN 2e-15
Cw6 OUTP cm 1e-15
Cw7 OUTN cm 1e-15
Cw8 OUTP xamp_xp 4e-15
Cw9 OUTN xamp_xn 4e-15
Cw10 INP xamp_tail 5e-15
Cw11 INN xamp_tail 5e-15
Cw12 INP VSS 3e-15
Cw13 INN VSS 3e-15
Cw14 xamp_xp VSS 2e-14
Cw15 xamp_xn VSS 2e-14
.ends diff
