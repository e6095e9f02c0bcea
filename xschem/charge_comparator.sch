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
T {18u: up_gate swings only about 1.9 V, 0.77 mA peak at tt} 760 -400 0 0 0.2 0.2 {}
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
w=18u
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
T {diode on up_gate: the pull-up's current follows the copy's excess} 340 -130 0 0 0.2 0.2 {}
T {proportionally, because an integrating node and a lumped load relay-oscillate} 340 -105 0 0 0.2 0.2 {}
T {0.5u/10u: weak, so the excess of a few uA pulls up_gate about 1.9 V down} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=Mgate_diode
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l2 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 620 -170 1 0 {name=l3 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 620 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {Miller hold: a transconductor holds miller at M10's rest voltage} 1000 -980 0 0 0.25 0.25 {}
T {while either driver conducts and for a while after it lets go} 1000 -955 0 0 0.25 0.25 {}
T {limit 80u/1u on pbias: about 20 uA, the first stage's current and Cc's} 1000 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -820 0 0 {name=Mlimit
l=1u
w=80u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -850 3 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -820 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 -790 1 0 {name=l7 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1060 -820 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {rise: a 2u/0.45u follower (own well, bulk on its source) holds rise_hold a Vth} 1300 -925 0 0 0.2 0.2 {}
T {above up_gate, so the hold} 1300 -900 0 0 0.2 0.2 {}
T {engages only while the pull-up carries a few hundred uA (a slow ramp} 1300 -875 0 0 0.2 0.2 {}
T {into 100 pF rings if the hold takes Cc's current from the first stage)} 1300 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -740 0 0 {name=Mrise_sense
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -770 3 0 {name=l9 sig_type=std_logic lab=rise_hold}
C {lab_pin.sym} 1320 -740 0 0 {name=l10 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 1360 -710 1 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -740 2 0 {name=l12 sig_type=std_logic lab=rise_hold}
T {2u/0.45u diode and 26u square of cap_cmim (1 pF): after the pull-up} 1300 -660 0 0 0.2 0.2 {}
T {lets go the hold stays on for about 1 us, so the first stage} 1300 -635 0 0 0.2 0.2 {}
T {does not wind miller down while the far end closes the dead band} 1300 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -740 0 0 {name=Mrise_diode
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -770 3 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -740 0 0 {name=l14 sig_type=std_logic lab=rise_hold}
C {lab_pin.sym} 1660 -710 1 0 {name=l15 sig_type=std_logic lab=rise_hold}
C {lab_pin.sym} 1660 -740 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1860 -740 0 0 {name=Crise
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1860 -770 3 0 {name=l17 sig_type=std_logic lab=rise_hold}
C {lab_pin.sym} 1860 -710 1 0 {name=l18 sig_type=std_logic lab=vdd}
T {16u/0.45u: on hard well before the limit} 1300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -460 0 0 {name=Mrise_enable
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -490 3 0 {name=l19 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1320 -460 0 0 {name=l20 sig_type=std_logic lab=rise_hold}
C {lab_pin.sym} 1360 -430 1 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1360 -460 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {fall: down_gate rises, so an NMOS sense feeds a PMOS diode that the enable} 2100 -925 0 0 0.2 0.2 {}
T {mirrors, with no current at rest} 2100 -900 0 0 0.2 0.2 {}
T {1u/4u sense: a few tens of uA at full drive, fall_hold down within 50 ns} 2100 -875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -740 0 0 {name=Mfall_sense
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -770 3 0 {name=l23 sig_type=std_logic lab=fall_hold}
C {lab_pin.sym} 2120 -740 0 0 {name=l24 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 2160 -710 1 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 -740 2 0 {name=l26 sig_type=std_logic lab=vss}
T {2u/0.45u diode and 18u square of cap_cmim (0.5 pF): the hold lets go a few} 2100 -660 0 0 0.2 0.2 {}
T {hundred ns after the pull-down, so the first stage does not wind} 2100 -635 0 0 0.2 0.2 {}
T {miller up while the near end still sits above the level} 2100 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -740 0 0 {name=Mfall_diode
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -770 3 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -740 0 0 {name=l28 sig_type=std_logic lab=fall_hold}
C {lab_pin.sym} 2460 -710 1 0 {name=l29 sig_type=std_logic lab=fall_hold}
C {lab_pin.sym} 2460 -740 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2660 -740 0 0 {name=Cfall
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2660 -770 3 0 {name=l31 sig_type=std_logic lab=fall_hold}
C {lab_pin.sym} 2660 -710 1 0 {name=l32 sig_type=std_logic lab=vdd}
T {16u/0.45u, as the rise's} 2100 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -460 0 0 {name=Mfall_enable
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -490 3 0 {name=l33 sig_type=std_logic lab=limit}
C {lab_pin.sym} 2120 -460 0 0 {name=l34 sig_type=std_logic lab=fall_hold}
C {lab_pin.sym} 2160 -430 1 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2160 -460 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {3 units, 0.76 uA at rest} 1000 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -280 0 0 {name=Mrest_source
l=3u
w=12u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -310 3 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -280 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 -250 1 0 {name=l39 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1060 -280 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {M10 finger at 0.9 of its rest density} 1000 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -60 0 0 {name=Mrest
l=0.5u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -90 3 0 {name=l41 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1020 -60 0 0 {name=l42 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1060 -30 1 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -60 2 0 {name=l44 sig_type=std_logic lab=vss}
T {input pair of the hold, 20u/1u: enough gm to hold miller} 1300 -360 0 0 0.2 0.2 {}
T {within a few mV against the first stage's current} 1300 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -280 0 0 {name=Mhold_rest
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -310 3 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 -280 0 0 {name=l46 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1360 -250 1 0 {name=l47 sig_type=std_logic lab=side}
C {lab_pin.sym} 1360 -280 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -280 0 0 {name=Mhold_miller
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -310 3 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 -280 0 0 {name=l50 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1660 -250 1 0 {name=l51 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1660 -280 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {wide, to stay saturated with miller near 0.5 V} 1300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -60 0 0 {name=Mhold_diode
l=2u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -90 3 0 {name=l53 sig_type=std_logic lab=side}
C {lab_pin.sym} 1320 -60 0 0 {name=l54 sig_type=std_logic lab=side}
C {lab_pin.sym} 1360 -30 1 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -60 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -60 0 0 {name=Mhold_sink
l=2u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -90 3 0 {name=l57 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1620 -60 0 0 {name=l58 sig_type=std_logic lab=side}
C {lab_pin.sym} 1660 -30 1 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -60 2 0 {name=l60 sig_type=std_logic lab=vss}
