* column load: ten R-first sections, 1 kohm and 680 pF in all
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
