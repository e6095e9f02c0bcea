* upper channel fixture shared by every bench

* supply, and 0 V sources in the driver, output-stage and ground pins
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vpull_up vdd vdd_aux 0
vsource vdd vdd_source 0
vpull_down vss_aux 0 0
vground vss 0 0

* reference source, 1 uA from vdd with 10 Mohm across it
iref vdd iref dc 1u pwl(0 1u 1 1u)
rref vdd iref 10meg

* DAC source impedance, the deck drives dac
rdac dac in 20k

* column: ten R-first sections, 1 kohm and 680 pF in all
.subckt ladder near far
r1 near n1 100
c1 n1 0 68p
r2 n1 n2 100
c2 n2 0 68p
r3 n2 n3 100
c3 n3 0 68p
r4 n3 n4 100
c4 n4 0 68p
r5 n4 n5 100
c5 n5 0 68p
r6 n5 n6 100
c6 n6 0 68p
r7 n6 n7 100
c7 n7 0 68p
r8 n7 n8 100
c8 n8 0 68p
r9 n8 n9 100
c9 n9 0 68p
r10 n9 far 100
c10 far 0 68p
.ends ladder
