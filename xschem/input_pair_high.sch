v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_pair_high: NMOS pair, PMOS mirror load} 20 -720 0 0 0.3 0.3 {}
T {40 units, 10 uA: stage1 slews back before the rise overshoots} 400 -150 0 0 0.2 0.2 {}
T {80u/4u: deep in weak inversion, 4u long for matching} 240 -390 0 0 0.2 0.2 {}
T {bulk on the substrate. Twice the width settles the rise 0.1 us sooner but rings into a lumped load} 240 -365 0 0 0.2 0.2 {}
T {15u/4u: Vsg near 0.92 V, so inn keeps 0.22 V of Vds or more at vdd - 0.2 V} 240 -640 0 0 0.2 0.2 {}
T {mirror wire load estimate} 760 -520 0 0 0.2 0.2 {}
C {iopin.sym} 40 -660 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -630 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -600 2 0 {name=p3 lab=inp}
C {iopin.sym} 40 -570 2 0 {name=p4 lab=inn}
C {iopin.sym} 40 -540 2 0 {name=p5 lab=nbias}
C {iopin.sym} 40 -510 2 0 {name=p6 lab=mirror}
C {iopin.sym} 40 -480 2 0 {name=p7 lab=stage1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -560 0 0 {name=Mload
l=4u
w=15u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -590 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -560 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 300 -530 1 0 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 300 -560 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -560 0 0 {name=Mdiode
l=4u
w=15u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -590 3 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -560 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 -530 1 0 {name=l7 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 -560 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -320 0 0 {name=Minp
l=4u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -350 3 0 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 260 -320 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 -290 1 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 -320 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -320 0 0 {name=Minn
l=4u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -350 3 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 -320 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 -290 1 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -320 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 0 {name=Mtail
l=8u
w=80u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -130 3 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 -100 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 -70 1 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -100 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 -460 0 0 {name=Cmirror
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 760 -490 3 0 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 760 -430 1 0 {name=l22 sig_type=std_logic lab=vss}
