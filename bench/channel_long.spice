.subckt channel_long in out vss
* bulk delay
t1 in vss n0 vss z0=40 td=458.5p rel=10
* loss sections
x1 n0 n1 vss channel_long_group
x2 n1 n2 vss channel_long_group
x3 n2 out vss channel_long_group
.ends

.subckt channel_long_group a b vss
* each section holds one skin corner (rs, ls) and one dielectric corner (rd, cd),
* so five sections in cascade spread the corners from 80 MHz to 15 GHz
r01 a s1 0.1333
rs1 s1 t1 6.875
ls1 s1 t1 13.68n
l1 t1 n1 400p
c1 n1 vss 250f
rd1 n1 d1 1295
cd1 d1 vss 1.536p

r02 n1 s2 0.1333
rs2 s2 t2 2.127
ls2 s2 t2 1.128n
l2 t2 n2 400p
c2 n2 vss 250f
rd2 n2 d2 650.1
cd2 d2 vss 816f

r03 n2 s3 0.1333
rs3 s3 t3 13.09
ls3 s3 t3 1.894n
l3 t3 n3 400p
c3 n3 vss 250f
rd3 n3 d3 143.9
cd3 d3 vss 1.005p

r04 n3 s4 0.1333
rs4 s4 t4 1.592
ls4 s4 t4 63.34p
l4 t4 n4 400p
c4 n4 vss 250f
rd4 n4 d4 48.32
cd4 d4 vss 823.4f

r05 n4 s5 0.1333
rs5 s5 t5 137.5
ls5 s5 t5 1.459n
l5 t5 b 400p
c5 b vss 250f
rd5 b d5 6.936
cd5 d5 vss 1.53p
.ends
