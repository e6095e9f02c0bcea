v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_pair: PMOS pair with NMOS mirror load} 40 -660 0 0 0.3 0.3 {}
T {30 unit fingers, about 7.6 uA} 520 -510 0 0 0.2 0.2 {}
T {160 um2 for offset, gm 89 uS} 100 -340 0 0 0.2 0.2 {}
T {1 um limits drain-voltage error} 660 -335 0 0 0.2 0.2 {}
T {60 um2 for matching} 340 -140 0 0 0.2 0.2 {}
T {low gm against the pair} 630 -165 0 0 0.2 0.2 {}
N 120 -560 460 -560 {lab=vdd}
N 420 -560 420 -530 {lab=vdd}
N 420 -500 440 -500 {lab=vdd}
N 440 -560 440 -500 {lab=vdd}
N 320 -500 380 -500 {lab=pbias}
N 420 -470 420 -420 {lab=tail}
N 280 -420 420 -420 {lab=tail}
N 420 -420 560 -420 {lab=tail}
N 280 -420 280 -390 {lab=tail}
N 560 -420 560 -390 {lab=tail}
N 180 -360 240 -360 {lab=inn}
N 280 -360 340 -360 {lab=vdd}
N 460 -360 520 -360 {lab=inp}
N 560 -360 620 -360 {lab=vdd}
N 280 -330 280 -190 {lab=mirror}
N 120 -260 280 -260 {lab=mirror}
N 280 -260 420 -260 {lab=mirror}
N 420 -260 420 -160 {lab=mirror}
N 320 -160 520 -160 {lab=mirror}
N 560 -330 560 -190 {lab=stage1}
N 560 -260 860 -260 {lab=stage1}
N 240 -160 280 -160 {lab=vss}
N 240 -160 240 -40 {lab=vss}
N 280 -130 280 -40 {lab=vss}
N 560 -130 560 -40 {lab=vss}
N 560 -160 580 -160 {lab=vss}
N 580 -160 580 -40 {lab=vss}
N 120 -40 820 -40 {lab=vss}
C {iopin.sym} 40 -620 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -590 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -560 2 0 {name=p3 lab=inp}
C {iopin.sym} 40 -530 2 0 {name=p4 lab=inn}
C {iopin.sym} 40 -500 2 0 {name=p5 lab=pbias}
C {iopin.sym} 40 -470 2 0 {name=p6 lab=mirror}
C {iopin.sym} 40 -440 2 0 {name=p7 lab=stage1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=Mtail
l=3u
w=120u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -360 0 0 {name=Minp
l=1u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -360 0 0 {name=Minn
l=1u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 1 {name=Mdiode
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -160 0 0 {name=Mload
l=10u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -560 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -500 0 0 {name=p9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -440 0 0 {name=p10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -360 0 0 {name=p11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 -360 2 0 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -360 0 0 {name=p13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 -360 2 0 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -260 0 0 {name=p15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 860 -260 2 0 {name=p16 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 120 -40 0 0 {name=p17 sig_type=std_logic lab=vss}
