v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second_stage_high: PMOS common source with Miller compensation} 20 -760 0 0 0.3 0.3 {}
T {M10p: 240u/0.5u, saturated at vdd - 0.2 V, sources the rise} 300 -690 0 0 0.2 0.2 {}
T {own source pin, bulk on vdd} 300 -665 0 0 0.2 0.2 {}
T {M9n: 75 units of 2u/8u, 19.3 uA at tt, the only sink at rest} 300 -150 0 0 0.2 0.2 {}
T {Rz: two 0.5u by 45u rppd, about 46 kohm, zero on the output pole} 640 -480 0 0 0.2 0.2 {}
T {Cc: four 27.5u squares of cap_cmim, 4.6 pF} 900 -480 0 0 0.2 0.2 {}
T {stage1 and out wire load estimates} 1200 -480 0 0 0.2 0.2 {}
C {iopin.sym} 40 -700 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -670 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -640 2 0 {name=p3 lab=vdd_source}
C {iopin.sym} 40 -610 2 0 {name=p4 lab=stage1}
C {iopin.sym} 40 -580 2 0 {name=p5 lab=nbias}
C {iopin.sym} 40 -550 2 0 {name=p6 lab=out}
C {iopin.sym} 40 -520 2 0 {name=p7 lab=miller}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -580 0 0 {name=Mdrive
l=0.5u
w=240u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -610 3 0 {name=l1 sig_type=std_logic lab=vdd_source}
C {lab_pin.sym} 300 -580 0 0 {name=l2 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 340 -550 1 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 -580 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -220 0 0 {name=Msink
l=8u
w=150u
ng=75
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -250 3 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 -220 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 -190 1 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -220 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 640 -400 0 0 {name=Rz1
w=0.5u
l=45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -430 3 0 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 640 -370 1 0 {name=l10 sig_type=std_logic lab=rz_middle}
C {sg13g2_pr/rppd.sym} 640 -280 0 0 {name=Rz2
w=0.5u
l=45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -310 3 0 {name=l11 sig_type=std_logic lab=rz_middle}
C {lab_pin.sym} 640 -250 1 0 {name=l12 sig_type=std_logic lab=miller}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=Cc1
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -430 3 0 {name=l13 sig_type=std_logic lab=miller}
C {lab_pin.sym} 900 -370 1 0 {name=l14 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 980 -400 0 0 {name=Cc2
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 980 -430 3 0 {name=l15 sig_type=std_logic lab=miller}
C {lab_pin.sym} 980 -370 1 0 {name=l16 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1060 -400 0 0 {name=Cc3
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1060 -430 3 0 {name=l17 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1060 -370 1 0 {name=l18 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1140 -400 0 0 {name=Cc4
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1140 -430 3 0 {name=l19 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1140 -370 1 0 {name=l20 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cpara.sym} 1240 -400 0 0 {name=Cstage1
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 1240 -430 3 0 {name=l21 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1240 -370 1 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 -400 0 0 {name=Cout
model=cparasitic
C=60f
spiceprefix=X
}
C {lab_pin.sym} 1320 -430 3 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -370 1 0 {name=l24 sig_type=std_logic lab=vss}
