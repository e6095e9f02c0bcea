v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit of every PMOS source: 4u/3u finger} 20 -320 0 0 0.25 0.25 {}
T {1.26 uA over 5 fingers, Vsd sat about 0.15 V} 340 -215 0 0 0.2 0.2 {}
T {about 2 kohm between diode and bias line} 340 -75 0 0 0.2 0.2 {}
N 160 -260 160 -230 {lab=vdd}
N 160 -200 180 -200 {lab=vdd}
N 180 -260 180 -200 {lab=vdd}
N 160 -260 180 -260 {lab=vdd}
N 160 -170 160 -70 {lab=iref}
N 100 -200 120 -200 {lab=iref}
N 100 -200 100 -130 {lab=iref}
N 100 -130 160 -130 {lab=iref}
N 160 -10 160 20 {lab=pbias}
N 140 -40 110 -40 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -200 0 0 {name=Mdiode
l=3u
w=20u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 160 -40 0 0 {name=Rline
w=1u
l=8u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {iopin.sym} 60 -260 2 0 {name=p1 lab=vdd}
C {lab_pin.sym} 160 -260 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {iopin.sym} 60 -130 2 0 {name=p3 lab=iref}
C {lab_pin.sym} 100 -130 0 0 {name=p4 sig_type=std_logic lab=iref}
C {iopin.sym} 60 20 2 0 {name=p5 lab=pbias}
C {lab_pin.sym} 160 20 0 0 {name=p6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 110 -40 0 0 {name=p7 sig_type=std_logic lab=vdd}
