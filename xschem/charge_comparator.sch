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
T {4u/0.5u: a switch on the up_gate node only} 350 -295 0 0 0.2 0.2 {}
T {copy at k = 0.55, dI = 10% of kI/2} 340 -210 0 0 0.2 0.2 {}
T {500 ohm source degeneration damps} 760 -560 0 0 0.2 0.2 {}
T {14u: at its 0.85 mA peak (tt) the column takes 0.88 nC in 1 us} 760 -400 0 0 0.2 0.2 {}
T {the driver and ladder loop} 760 -540 0 0 0.2 0.2 {}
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
C {iopin.sym} 40 -400 2 0 {name=p19 lab=miller}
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
w=3.28u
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
C {lab_pin.sym} 840 -340 2 0 {name=p18 sig_type=std_logic lab=out}
N 720 -460 720 -470 {lab=degenerated}
C {sg13g2_pr/rppd.sym} 720 -500 0 0 {name=Rdegenerate
w=4u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 -530 720 -550 {lab=vdd_aux}
C {lab_pin.sym} 720 -550 3 0 {name=p101 sig_type=std_logic lab=vdd_aux}
N 720 -470 720 -450 {lab=degenerated}
C {lab_pin.sym} 720 -450 1 0 {name=p102 sig_type=std_logic lab=degenerated}
N 700 -500 680 -500 {lab=vss}
C {lab_pin.sym} 680 -500 0 0 {name=p103 sig_type=std_logic lab=vss}
N 720 -430 760 -430 {lab=vdd_aux}
C {lab_pin.sym} 760 -430 2 0 {name=p105 sig_type=std_logic lab=vdd_aux}
T {Miller hold: while the pull-up conducts, a pull-up copy feeds a} 1000 -720 0 0 0.25 0.25 {}
T {transconductor that holds miller at M10's rest voltage} 1000 -695 0 0 0.25 0.25 {}
T {tail, 1/9 of the pull-up} 1000 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -560 0 0 {name=Menable
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1060 -590 1060 -610 {lab=vdd}
C {lab_pin.sym} 1060 -610 3 0 {name=p106 sig_type=std_logic lab=vdd}
N 1060 -530 1060 -510 {lab=tail}
C {lab_pin.sym} 1060 -510 1 0 {name=p107 sig_type=std_logic lab=tail}
N 1020 -560 1000 -560 {lab=up_gate}
C {lab_pin.sym} 1000 -560 0 0 {name=p108 sig_type=std_logic lab=up_gate}
N 1060 -560 1080 -560 {lab=vdd}
C {lab_pin.sym} 1080 -560 2 0 {name=p109 sig_type=std_logic lab=vdd}
T {3 units, 0.76 uA at rest} 1200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -560 0 0 {name=Mrest_source
l=3u
w=12u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 -590 1260 -610 {lab=vdd}
C {lab_pin.sym} 1260 -610 3 0 {name=p110 sig_type=std_logic lab=vdd}
N 1260 -530 1260 -510 {lab=rest}
C {lab_pin.sym} 1260 -510 1 0 {name=p111 sig_type=std_logic lab=rest}
N 1220 -560 1200 -560 {lab=pbias}
C {lab_pin.sym} 1200 -560 0 0 {name=p112 sig_type=std_logic lab=pbias}
N 1260 -560 1280 -560 {lab=vdd}
C {lab_pin.sym} 1280 -560 2 0 {name=p113 sig_type=std_logic lab=vdd}
T {M10 finger at 0.9 of its rest density} 1200 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -340 0 0 {name=Mrest
l=0.5u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 -370 1260 -390 {lab=rest}
C {lab_pin.sym} 1260 -390 3 0 {name=p114 sig_type=std_logic lab=rest}
N 1260 -310 1260 -290 {lab=vss}
C {lab_pin.sym} 1260 -290 1 0 {name=p115 sig_type=std_logic lab=vss}
N 1220 -340 1200 -340 {lab=rest}
C {lab_pin.sym} 1200 -340 0 0 {name=p116 sig_type=std_logic lab=rest}
N 1260 -340 1280 -340 {lab=vss}
C {lab_pin.sym} 1280 -340 2 0 {name=p117 sig_type=std_logic lab=vss}
T {input pair of the hold, 1u long to match the replica} 1440 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -560 0 0 {name=Mhold_rest
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 -590 1460 -610 {lab=tail}
C {lab_pin.sym} 1460 -610 3 0 {name=p118 sig_type=std_logic lab=tail}
N 1460 -530 1460 -510 {lab=side}
C {lab_pin.sym} 1460 -510 1 0 {name=p119 sig_type=std_logic lab=side}
N 1420 -560 1400 -560 {lab=rest}
C {lab_pin.sym} 1400 -560 0 0 {name=p120 sig_type=std_logic lab=rest}
N 1460 -560 1480 -560 {lab=vdd}
C {lab_pin.sym} 1480 -560 2 0 {name=p121 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -560 0 0 {name=Mhold_miller
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1660 -590 1660 -610 {lab=tail}
C {lab_pin.sym} 1660 -610 3 0 {name=p122 sig_type=std_logic lab=tail}
N 1660 -530 1660 -510 {lab=miller}
C {lab_pin.sym} 1660 -510 1 0 {name=p123 sig_type=std_logic lab=miller}
N 1620 -560 1600 -560 {lab=miller}
C {lab_pin.sym} 1600 -560 0 0 {name=p124 sig_type=std_logic lab=miller}
N 1660 -560 1680 -560 {lab=vdd}
C {lab_pin.sym} 1680 -560 2 0 {name=p125 sig_type=std_logic lab=vdd}
T {wide, to stay saturated with miller near 0.5 V} 1440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -340 0 0 {name=Mhold_diode
l=2u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 -370 1460 -390 {lab=side}
C {lab_pin.sym} 1460 -390 3 0 {name=p126 sig_type=std_logic lab=side}
N 1460 -310 1460 -290 {lab=vss}
C {lab_pin.sym} 1460 -290 1 0 {name=p127 sig_type=std_logic lab=vss}
N 1420 -340 1400 -340 {lab=side}
C {lab_pin.sym} 1400 -340 0 0 {name=p128 sig_type=std_logic lab=side}
N 1460 -340 1480 -340 {lab=vss}
C {lab_pin.sym} 1480 -340 2 0 {name=p129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -340 0 0 {name=Mhold_sink
l=2u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 -370 1660 -390 {lab=miller}
C {lab_pin.sym} 1660 -390 3 0 {name=p130 sig_type=std_logic lab=miller}
N 1660 -310 1660 -290 {lab=vss}
C {lab_pin.sym} 1660 -290 1 0 {name=p131 sig_type=std_logic lab=vss}
N 1620 -340 1600 -340 {lab=side}
C {lab_pin.sym} 1600 -340 0 0 {name=p132 sig_type=std_logic lab=side}
N 1660 -340 1680 -340 {lab=vss}
C {lab_pin.sym} 1680 -340 2 0 {name=p133 sig_type=std_logic lab=vss}
