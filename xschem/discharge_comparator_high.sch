v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {discharge_comparator_high: pull-down driver with lock, narrow dead band, Miller hold} 20 -760 0 0 0.3 0.3 {}
T {copy 7.65u/4u of the 15u/4u load diode, k = 0.51, 2.55 uA at rest} 240 -690 0 0 0.2 0.2 {}
T {lock: opens the copy while up_gate is low} 240 -480 0 0 0.2 0.2 {}
T {2u/0.5u: carries only the copy's few uA, bulk on the substrate} 240 -455 0 0 0.2 0.2 {}
T {reference 11 units, 2.75 uA: dI = 8% of kI/2, trip 7.9 mV at tt, 5.5 sigma} 240 -240 0 0 0.2 0.2 {}
T {the fall's hold lets go with the pull-down, so a trip nearer zero ends it nearer the level} 240 -215 0 0 0.2 0.2 {}
T {diode on down_gate: the driver's current follows the copy's excess} 560 -240 0 0 0.2 0.2 {}
T {proportionally, because an integrating node and a lumped load relay-oscillate} 560 -215 0 0 0.2 0.2 {}
T {0.5u/10u: weak, so the excess of a few uA lifts down_gate to 1.5 to 1.7 V} 560 -190 0 0 0.2 0.2 {}
T {40u/1.2u over 170 ohm: the fall's driver, 1.1 mA peak at tt} 900 -480 0 0 0.2 0.2 {}
T {down_gate wire load estimate} 1160 -480 0 0 0.2 0.2 {}
C {iopin.sym} 40 -700 2 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -670 2 0 {name=p2 lab=vss}
C {iopin.sym} 40 -640 2 0 {name=p3 lab=vss_aux}
C {iopin.sym} 40 -610 2 0 {name=p4 lab=mirror}
C {iopin.sym} 40 -580 2 0 {name=p5 lab=nbias}
C {iopin.sym} 40 -550 2 0 {name=p6 lab=out}
C {iopin.sym} 40 -520 2 0 {name=p7 lab=down_gate}
C {iopin.sym} 40 -490 2 0 {name=p8 lab=up_gate}
C {iopin.sym} 40 -460 2 0 {name=p9 lab=miller}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -620 0 0 {name=Mcopy
l=4u
w=7.65u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -650 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -620 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 300 -590 1 0 {name=l3 sig_type=std_logic lab=copy}
C {lab_pin.sym} 300 -620 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -400 0 0 {name=Mlock
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -430 3 0 {name=l5 sig_type=std_logic lab=copy}
C {lab_pin.sym} 260 -400 0 0 {name=l6 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 300 -370 1 0 {name=l7 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 300 -400 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -160 0 0 {name=Mreference
l=8u
w=22u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -190 3 0 {name=l9 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 260 -160 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 -130 1 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -160 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=Mgate_diode
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -190 3 0 {name=l13 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 580 -160 0 0 {name=l14 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 620 -130 1 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -160 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -400 0 0 {name=Mpull
l=1.2u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -430 3 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -400 0 0 {name=l18 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 960 -370 1 0 {name=l19 sig_type=std_logic lab=degenerated}
C {lab_pin.sym} 960 -400 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 -200 0 0 {name=Rdegenerate
w=4u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 -230 3 0 {name=l21 sig_type=std_logic lab=degenerated}
C {lab_pin.sym} 960 -170 1 0 {name=l22 sig_type=std_logic lab=vss_aux}
C {sg13g2_pr/cap_cpara.sym} 1180 -400 0 0 {name=Cgate
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1180 -430 3 0 {name=l23 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1180 -370 1 0 {name=l24 sig_type=std_logic lab=vss}
T {Miller hold: while either driver conducts, a follower} 1400 -760 0 0 0.25 0.25 {}
T {holds miller near M10p's rest gate voltage} 1400 -735 0 0 0.25 0.25 {}
T {enable 14u/1u on down_gate: the fall's hold lets go with the pull-down} 1400 -690 0 0 0.2 0.2 {}
T {limit 60u/1u on nbias keeps the hold's tail} 1400 -470 0 0 0.2 0.2 {}
T {and the supply charge bounded at the fast corners} 1400 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -560 0 0 {name=Menable
l=1u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -590 3 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 -560 0 0 {name=l26 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1440 -530 1 0 {name=l27 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1440 -560 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -360 0 0 {name=Mlimit
l=1u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -390 3 0 {name=l29 sig_type=std_logic lab=limit}
C {lab_pin.sym} 1400 -360 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1440 -330 1 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -360 2 0 {name=l32 sig_type=std_logic lab=vss}
T {replica of M10p, fed by 3 units (0.75 uA)} 1700 -690 0 0 0.2 0.2 {}
T {7u/0.5u: 1.4 times M10p's rest density, so M10p leaves the hold a little strong} 1700 -665 0 0 0.2 0.2 {}
T {4u to 9u were tried against the tt and ss_hot falls} 1700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -560 0 0 {name=Mrest
l=0.5u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -590 3 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -560 0 0 {name=l34 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1740 -530 1 0 {name=l35 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1740 -560 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -360 0 0 {name=Mrest_sink
l=8u
w=6u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -390 3 0 {name=l37 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1700 -360 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1740 -330 1 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -360 2 0 {name=l40 sig_type=std_logic lab=vss}
T {load of the hold, 40u/2u: saturated with miller near vdd - 0.6 V} 2000 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -560 0 0 {name=Mhold_diode
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -590 3 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -560 0 0 {name=l42 sig_type=std_logic lab=side}
C {lab_pin.sym} 2040 -530 1 0 {name=l43 sig_type=std_logic lab=side}
C {lab_pin.sym} 2040 -560 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -560 0 0 {name=Mhold_source
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2280 -590 3 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -560 0 0 {name=l46 sig_type=std_logic lab=side}
C {lab_pin.sym} 2280 -530 1 0 {name=l47 sig_type=std_logic lab=miller}
C {lab_pin.sym} 2280 -560 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {input pair of the fall's hold, 10u/1u} 2000 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -360 0 0 {name=Mhold_rest
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -390 3 0 {name=l49 sig_type=std_logic lab=side}
C {lab_pin.sym} 2000 -360 0 0 {name=l50 sig_type=std_logic lab=rest}
C {lab_pin.sym} 2040 -330 1 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2040 -360 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -360 0 0 {name=Mhold_miller
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2280 -390 3 0 {name=l53 sig_type=std_logic lab=miller}
C {lab_pin.sym} 2240 -360 0 0 {name=l54 sig_type=std_logic lab=miller}
C {lab_pin.sym} 2280 -330 1 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2280 -360 2 0 {name=l56 sig_type=std_logic lab=vss}
T {Rise enable: set by a full-scale pull-up, kept until the pull-up lets go} 1400 -300 0 0 0.25 0.25 {}
T {a ramp that trips the pull-up never sets it, because a held miller would then keep the pull-up on} 1400 -270 0 0 0.2 0.2 {}
T {set: high only while up_gate is below about 0.8 V} 1400 -230 0 0 0.2 0.2 {}
T {a full-scale rise takes up_gate to 0.36 to 0.51 V, a 680 pF ramp to 1.7 V or more} 1400 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -140 0 0 {name=Mset_load
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -170 3 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -140 0 0 {name=l58 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 1440 -110 1 0 {name=l59 sig_type=std_logic lab=set}
C {lab_pin.sym} 1440 -140 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {0.5u/10u: a few uA at most} 1480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 0 0 0 {name=Mset_detect
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -30 3 0 {name=l61 sig_type=std_logic lab=set}
C {lab_pin.sym} 1400 0 0 0 {name=l62 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 1440 30 1 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 0 2 0 {name=l64 sig_type=std_logic lab=vss}
T {1u/1u: outruns the load above up_gate = 0.8 V} 1480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -140 0 0 {name=Mset
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -170 3 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -140 0 0 {name=l66 sig_type=std_logic lab=set}
C {lab_pin.sym} 1740 -110 1 0 {name=l67 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1740 -140 2 0 {name=l68 sig_type=std_logic lab=vss}
T {0.5u/4u follower: a few uA into the sense diode} 1780 -150 0 0 0.2 0.2 {}
T {keep: the pull-up's copy reaches the sense diode only while the hold runs (side low)} 2000 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -140 0 0 {name=Msense
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -170 3 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -140 0 0 {name=l70 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 2040 -110 1 0 {name=l71 sig_type=std_logic lab=kept}
C {lab_pin.sym} 2040 -140 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {1u/4u: under 1 uA once up_gate is within 1 V of vdd, where the tail leaves its limit} 2080 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=Mkeep
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -30 3 0 {name=l73 sig_type=std_logic lab=kept}
C {lab_pin.sym} 2000 0 0 0 {name=l74 sig_type=std_logic lab=side}
C {lab_pin.sym} 2040 30 1 0 {name=l75 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2040 0 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {8u/1u: side sits only 0.8 V below vdd, so a wide switch} 2080 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 -140 0 0 {name=Msense_diode
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -170 3 0 {name=l77 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2400 -140 0 0 {name=l78 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2440 -110 1 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -140 2 0 {name=l80 sig_type=std_logic lab=vss}
T {1u/1u diode: the sense node has a path to vss at rest} 2480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 0 0 0 {name=Menable_up
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -30 3 0 {name=l81 sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 2400 0 0 0 {name=l82 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2440 30 1 0 {name=l83 sig_type=std_logic lab=limit}
C {lab_pin.sym} 2440 0 2 0 {name=l84 sig_type=std_logic lab=vss}
T {40u/1u over the shared limit: 40 times the sense current, so the tail stays on its} 2480 -10 0 0 0.2 0.2 {}
T {35 to 40 uA (I plus Cc dVout/dt) until the sense current is below 1 uA} 2480 10 0 0 0.2 0.2 {}
T {input pair of the rise's hold, on the shared mirror} 2820 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -140 0 0 {name=Mhold_rest_up
l=1u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -170 3 0 {name=l85 sig_type=std_logic lab=side}
C {lab_pin.sym} 2820 -140 0 0 {name=l86 sig_type=std_logic lab=rest}
C {lab_pin.sym} 2860 -110 1 0 {name=l87 sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 2860 -140 2 0 {name=l88 sig_type=std_logic lab=vss}
T {14u against 10u: holds miller 28 to 31 mV above the replica,} 2900 -150 0 0 0.2 0.2 {}
T {about 15 mV above M10p's rest gate voltage with out at vdd - 0.2 V,} 2900 -130 0 0 0.2 0.2 {}
T {so miller stands near rest when the near end arrives} 2900 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 0 0 0 {name=Mhold_miller_up
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -30 3 0 {name=l89 sig_type=std_logic lab=miller}
C {lab_pin.sym} 2820 0 0 0 {name=l90 sig_type=std_logic lab=miller}
C {lab_pin.sym} 2860 30 1 0 {name=l91 sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 2860 0 2 0 {name=l92 sig_type=std_logic lab=vss}
T {set, kept, sense and tail_up wire load estimates} 3300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3320 -140 0 0 {name=Cset
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 3320 -170 3 0 {name=l93 sig_type=std_logic lab=set}
C {lab_pin.sym} 3320 -110 1 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3420 -140 0 0 {name=Ckept
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 3420 -170 3 0 {name=l95 sig_type=std_logic lab=kept}
C {lab_pin.sym} 3420 -110 1 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3520 -140 0 0 {name=Csense
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 3520 -170 3 0 {name=l97 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3520 -110 1 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3620 -140 0 0 {name=Ctail_up
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 3620 -170 3 0 {name=l99 sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 3620 -110 1 0 {name=l100 sig_type=std_logic lab=vss}
