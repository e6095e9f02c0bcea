* buffer_core as extracted, cut down: pair fingers, dummies and the mirror row
.subckt buffer_core inp inn out iref vdd vss vdd_aux vss_aux vss_sink
X1 xpair_tail inp stage1 vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 stage1 inp xpair_tail vdd sg13_hv_pmos w=10u l=1u pre_layout=0
X3 xpair_tail xpair_tail xpair_tail vdd sg13_hv_pmos w=10u l=1u pre_layout=0
X4 mirror inn xpair_tail vdd sg13_hv_pmos w=10u l=1u pre_layout=0
X5 xpair_tail inp stage1 vdd sg13_hv_pmos
+ w=20u l=1.5u m=2 pre_layout=0
X6 mirror mirror vss vss sg13_hv_nmos w=3u l=10u pre_layout=0
X7 vss mirror mirror vss sg13_hv_nmos w=4u l=10u pre_layout=0
X8 stage1 mirror vss vss sg13_hv_nmos w=3u l=10u pre_layout=0
X9 xcharge_copy mirror vss vss sg13_hv_nmos w=3.28u l=10u pre_layout=0
X10 vss vss vss vss sg13_hv_nmos w=3u l=10u pre_layout=0
X11 miller out cap_cmim l=29u w=29u
X12 net_1 inp vss rppd l=50u w=0.5u
Cw1 inp vdd 2.03684e-14
.ends
