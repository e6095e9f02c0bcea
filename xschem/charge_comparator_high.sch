v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_comparator_high: pull-up driver with lock, wide dead band} 20 -720 0 0 0.3 0.3 {}
T {copy 7.5u/4u of the 15u/4u load diode, k = 0.5, 2.5 uA at rest} 240 -650 0 0 0.2 0.2 {}
T {pulls up_gate high at rest} 240 -625 0 0 0.2 0.2 {}
T {lock: opens the reference while down_gate is high} 240 -420 0 0 0.2 0.2 {}
T {own well, bulk on source} 240 -395 0 0 0.2 0.2 {}
T {4u/0.5u: a short switch that carries only the 2 uA reference} 240 -370 0 0 0.2 0.2 {}
T {reference 8 units, 2.0 uA: the copy must fall by 20% to trip} 240 -180 0 0 0.2 0.2 {}
T {so a pull-down undershoot never reaches the pull-up} 240 -155 0 0 0.2 0.2 {}
T {1 kohm source degeneration damps the driver loop} 640 -660 0 0 0.2 0.2 {}
T {5u/0.45u: M10p carries the rise, the pull-up only helps} 640 -420 0 0 0.2 0.2 {}
T {up_gate wire load estimate} 900 -420 0 0 0.2 0.2 {}
C {iopin.sym} 40 -660 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -630 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -600 2 0 {name=p3 lab=vdd_aux}
C {iopin.sym} 40 -570 2 0 {name=p4 lab=mirror}
C {iopin.sym} 40 -540 2 0 {name=p5 lab=nbias}
C {iopin.sym} 40 -510 2 0 {name=p6 lab=out}
C {iopin.sym} 40 -480 2 0 {name=p7 lab=up_gate}
C {iopin.sym} 40 -450 2 0 {name=p8 lab=down_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -560 0 0 {name=Mcopy
l=4u
w=7.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -590 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -560 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 300 -530 1 0 {name=l3 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 300 -560 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -340 0 0 {name=Mlock
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -370 3 0 {name=l5 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 260 -340 0 0 {name=l6 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 300 -310 1 0 {name=l7 sig_type=std_logic lab=reference}
C {lab_pin.sym} 300 -340 2 0 {name=l8 sig_type=std_logic lab=up_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -110 0 0 {name=Mreference
l=8u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -140 3 0 {name=l9 sig_type=std_logic lab=reference}
C {lab_pin.sym} 260 -110 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 -80 1 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -110 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 -560 0 0 {name=Rdegenerate
w=4u
l=15u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -590 3 0 {name=l13 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 700 -530 1 0 {name=l14 sig_type=std_logic lab=degenerated}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -340 0 0 {name=Mpull
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -370 3 0 {name=l15 sig_type=std_logic lab=degenerated}
C {lab_pin.sym} 660 -340 0 0 {name=l16 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 700 -310 1 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 -340 2 0 {name=l18 sig_type=std_logic lab=vdd_aux}
C {sg13g2_pr/cap_cpara.sym} 920 -340 0 0 {name=Cgate
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 920 -370 3 0 {name=l19 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 920 -310 1 0 {name=l20 sig_type=std_logic lab=vss}
