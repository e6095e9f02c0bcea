v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {discharge_comparator: pull-down driver with lock} 20 -720 0 0 0.3 0.3 {}
T {5 fingers, k(I/2 - dI), dI = 33% of kI/2} 340 -510 0 0 0.2 0.2 {}
T {keeps pull-down off, no current} 350 -365 0 0 0.2 0.2 {}
T {half-scale copy, one finger} 340 -210 0 0 0.2 0.2 {}
T {1 kohm source degeneration} 780 -350 0 0 0.2 0.2 {}
T {2u: M10 carries the fall (2.8 mA peak at tt), this only helps} 780 -270 0 0 0.2 0.2 {}
N 100 -560 300 -560 {lab=vdd}
N 260 -560 260 -530 {lab=vdd}
N 260 -500 280 -500 {lab=vdd}
N 280 -560 280 -500 {lab=vdd}
N 160 -500 220 -500 {lab=pbias}
N 260 -470 260 -410 {lab=reference}
N 160 -380 220 -380 {lab=up_gate}
N 260 -380 320 -380 {lab=vss}
N 260 -350 260 -230 {lab=down_gate}
N 260 -290 680 -290 {lab=down_gate}
N 600 -340 600 -290 {lab=down_gate}
N 160 -200 220 -200 {lab=mirror}
N 260 -200 280 -200 {lab=vss}
N 280 -200 280 -40 {lab=vss}
N 260 -170 260 -40 {lab=vss}
N 100 -40 560 -40 {lab=vss}
N 720 -380 720 -320 {lab=out}
N 720 -380 840 -380 {lab=out}
N 720 -290 780 -290 {lab=vss}
C {iopin.sym} 40 -640 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -610 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -580 2 0 {name=p3 lab=vss_aux}
C {iopin.sym} 40 -550 2 0 {name=p4 lab=mirror}
C {iopin.sym} 40 -520 2 0 {name=p5 lab=pbias}
C {iopin.sym} 40 -490 2 0 {name=p6 lab=out}
C {iopin.sym} 40 -460 2 0 {name=p7 lab=down_gate}
C {iopin.sym} 40 -430 2 0 {name=p8 lab=up_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -500 0 0 {name=Mreference
l=3u
w=20u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -380 0 0 {name=Mlock
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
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
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -290 0 0 {name=Mpull
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -560 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -500 0 0 {name=p10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 260 -440 2 0 {name=p11 sig_type=std_logic lab=reference}
C {lab_pin.sym} 160 -380 0 0 {name=p12 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 320 -380 2 0 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -340 1 0 {name=p14 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 160 -200 0 0 {name=p15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 100 -40 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -380 2 0 {name=p17 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 -290 2 0 {name=p18 sig_type=std_logic lab=vss}
N 720 -260 720 -230 {lab=degenerated}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=Rdegenerate
w=4u
l=15u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 -230 720 -250 {lab=degenerated}
C {lab_pin.sym} 720 -250 3 0 {name=p134 sig_type=std_logic lab=degenerated}
N 720 -170 720 -150 {lab=vss_aux}
C {lab_pin.sym} 720 -150 1 0 {name=p135 sig_type=std_logic lab=vss_aux}
N 700 -200 680 -200 {lab=vss}
C {lab_pin.sym} 680 -200 0 0 {name=p136 sig_type=std_logic lab=vss}
