* mean, extracted by Magic
.subckt mean D G S VDD
X0 D G S VDD sg13_hv_pmos ad=1p pd=1u as=2p ps=2u w=1u l=1u m=2 pre_layout=0
X1 D G S VDD sg13_hv_pmos ad=4p pd=4u as=8p ps=8u w=1u l=1u pre_layout=0
X2 D G S VDD sg13_hv_pmos ad=3p pd=3u as=3p ps=3u w=1u l=1u m=3 pre_layout=0
.ends mean
