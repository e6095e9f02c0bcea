v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_comparator: pull-up driver with lock} 20 -720 0 0 0.3 0.3 {}
T {9 fingers, k(I/2 + dI)} 340 -510 0 0 0.2 0.2 {}
T {holds pull-up off, no current} 350 -345 0 0 0.2 0.2 {}
T {own well, bulk on source} 350 -320 0 0 0.2 0.2 {}
T {half-scale copy, one finger} 340 -210 0 0 0.2 0.2 {}
T {sized to ladder slew current} 800 -440 0 0 0.2 0.2 {}
N 100 -560 300 -560 {lab=vdd}
N 260 -560 260 -530 {lab=vdd}
N 260 -500 280 -500 {lab=vdd}
N 280 -560 280 -500 {lab=vdd}
N 160 -500 220 -500 {lab=pbias}
N 260 -470 260 -390 {lab=up_gate}
N 260 -430 680 -430 {lab=up_gate}
N 480 -480 480 -430 {lab=up_gate}
N 160 -360 220 -360 {lab=down_gate}
N 260 -360 320 -360 {lab=up_gate}
N 260 -330 260 -230 {lab=copy}
N 160 -200 220 -200 {lab=mirror}
N 260 -200 280 -200 {lab=vss}
N 280 -200 280 -40 {lab=vss}
N 260 -170 260 -40 {lab=vss}
N 100 -40 560 -40 {lab=vss}
N 720 -500 800 -500 {lab=vdd_aux}
N 720 -500 720 -460 {lab=vdd_aux}
N 720 -430 740 -430 {lab=vdd_aux}
N 740 -500 740 -430 {lab=vdd_aux}
N 720 -400 720 -340 {lab=out}
N 720 -340 840 -340 {lab=out}
C {iopin.sym} 40 -640 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -610 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -580 2 0 {name=p3 lab=vdd_aux}
C {iopin.sym} 40 -550 2 0 {name=p4 lab=mirror}
C {iopin.sym} 40 -520 2 0 {name=p5 lab=pbias}
C {iopin.sym} 40 -490 2 0 {name=p6 lab=out}
C {iopin.sym} 40 -460 2 0 {name=p7 lab=up_gate}
C {iopin.sym} 40 -430 2 0 {name=p8 lab=down_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -500 0 0 {name=Mreference
l=3u
w=36u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -360 0 0 {name=Mlock
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -200 0 0 {name=Mcopy
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -430 0 0 {name=Mpull
l=0.45u
w=14u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -560 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -500 0 0 {name=p10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 -480 1 0 {name=p11 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 160 -360 0 0 {name=p12 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 320 -360 2 0 {name=p13 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 260 -280 2 0 {name=p14 sig_type=std_logic lab=copy}
C {lab_pin.sym} 160 -200 0 0 {name=p15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 100 -40 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -500 2 0 {name=p17 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 840 -340 2 0 {name=p18 sig_type=std_logic lab=out}
