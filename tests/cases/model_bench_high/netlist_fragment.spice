* upper leaves as netlisted from the schematic, cut down: the pair, its load and one comparator copy
.subckt input_pair_high vdd vss inp inn nbias mirror stage1
*.PININFO vdd:B vss:B inp:B inn:B nbias:B mirror:B stage1:B
XMload stage1 mirror vdd vdd sg13_hv_pmos w=15u l=4u ng=3 m=1
XMdiode mirror mirror vdd vdd sg13_hv_pmos w=15u l=4u ng=3 m=1
XMinp stage1 inp tail vss sg13_hv_nmos w=80u l=4u ng=8 m=1
XMinp2 stage1 inp tail vss sg13_hv_nmos
+ w=80u l=4u ng=8 m=1
XMinn mirror inn tail vss sg13_hv_nmos w=80u l=4u ng=8 m=1
XMtail tail nbias vss vss sg13_hv_nmos w=60u l=8u ng=30 m=1
XCmirror mirror vss cparasitic C=30f
.ends
.subckt discharge_comparator_high vdd vss vss_aux mirror nbias out down_gate up_gate miller
XMcopy copy mirror vdd vdd sg13_hv_pmos w=8.2u l=4u ng=1 m=1
XMreference down_gate nbias vss vss sg13_hv_nmos w=18u l=8u ng=9 m=1
.ends
