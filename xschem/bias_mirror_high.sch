v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror_high: NMOS diode on the reference current} 20 -460 0 0 0.3 0.3 {}
T {5 unit fingers of 2u/8u, 0.25 uA each} 300 -300 0 0 0.2 0.2 {}
T {long units: tail and sink CLM moved the trips with level} 300 -275 0 0 0.2 0.2 {}
T {rppd on the bias line filters the units' gate kick} 540 -440 0 0 0.2 0.2 {}
C {iopin.sym} 40 -400 2 0 {name=p1 lab=vss}
C {iopin.sym} 40 -370 2 0 {name=p2 lab=iref}
C {iopin.sym} 40 -340 2 0 {name=p3 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -250 0 0 {name=Mdiode
l=8u
w=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -280 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -250 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 260 -220 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -250 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 540 -380 0 0 {name=Rline
w=1u
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 -410 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 -350 0 0 {name=l6 sig_type=std_logic lab=nbias}
