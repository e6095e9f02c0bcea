v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second_stage: class-A output with Miller compensation} 20 -760 0 0 0.3 0.3 {}
T {75 unit fingers, about 19 uA} 600 -470 0 0 0.2 0.2 {}
T {near weak inversion at mA peaks} 600 -170 0 0 0.2 0.2 {}
T {two 50u segments, 51 kohm, zero on output pole} 120 -200 0 0 0.2 0.2 {}
T {four 29u squares, 5 pF, slew above 1.2 V/us} 330 -290 0 0 0.2 0.2 {}
N 100 -520 560 -520 {lab=vdd}
N 520 -520 520 -490 {lab=vdd}
N 520 -460 540 -460 {lab=vdd}
N 540 -520 540 -460 {lab=vdd}
N 420 -460 480 -460 {lab=pbias}
N 520 -430 520 -190 {lab=out}
N 300 -400 520 -400 {lab=out}
N 520 -400 860 -400 {lab=out}
N 300 -400 300 -370 {lab=out}
N 320 -250 350 -250 {lab=vss}
N 100 -160 480 -160 {lab=stage1}
N 300 -220 300 -160 {lab=stage1}
N 520 -160 540 -160 {lab=vss}
N 540 -160 540 -40 {lab=vss}
N 520 -130 520 -90 {lab=vss_sink}
N 100 -40 820 -40 {lab=vss}
C {iopin.sym} 40 -700 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -670 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -640 2 0 {name=p3 lab=stage1}
C {iopin.sym} 40 -610 2 0 {name=p4 lab=pbias}
C {iopin.sym} 40 -580 2 0 {name=p5 lab=out}
C {iopin.sym} 40 -550 2 0 {name=p13 lab=vss_sink}
C {iopin.sym} 40 -520 2 0 {name=p15 lab=miller}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -460 0 0 {name=Msource
l=3u
w=300u
ng=75
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=Msink
l=0.5u
w=160u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 -250 2 0 {name=Rz1
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 300 -340 2 1 {name=Cc1
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -520 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -460 0 0 {name=p7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 -310 2 0 {name=p8 sig_type=std_logic lab=miller}
C {lab_pin.sym} 350 -250 2 0 {name=p9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -160 0 0 {name=p10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 860 -400 2 0 {name=p11 sig_type=std_logic lab=out}
C {lab_pin.sym} 100 -40 0 0 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -90 0 0 {name=p14 sig_type=std_logic lab=vss_sink}
C {sg13g2_pr/cap_cmim.sym} 360 -340 2 1 {name=Cc2
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 -310 2 0 {name=p18 sig_type=std_logic lab=miller}
C {lab_pin.sym} 360 -370 2 0 {name=p19 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 410 -340 2 1 {name=Cc3
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X
}
C {lab_pin.sym} 410 -310 2 0 {name=p20 sig_type=std_logic lab=miller}
C {lab_pin.sym} 410 -370 2 0 {name=p21 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 460 -340 2 1 {name=Cc4
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X
}
C {lab_pin.sym} 460 -310 2 0 {name=p22 sig_type=std_logic lab=miller}
C {lab_pin.sym} 460 -370 2 0 {name=p23 sig_type=std_logic lab=out}
C {sg13g2_pr/rppd.sym} 200 -250 2 0 {name=Rz2
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -280 2 0 {name=p25 sig_type=std_logic lab=rz_middle}
C {lab_pin.sym} 200 -220 0 0 {name=p26 sig_type=std_logic lab=rz_middle}
C {lab_pin.sym} 200 -280 0 0 {name=p27 sig_type=std_logic lab=miller}
