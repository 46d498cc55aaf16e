.subckt channel_short in out vss
* bulk delay
t1 in vss n0 vss z0=40 td=226.9p rel=10
* loss sections
x1 n0 n1 vss channel_short_group
x2 n1 out vss channel_short_group
.ends

.subckt channel_short_group a b vss
* each section holds one skin corner (rs, ls) and one dielectric corner (rd, cd),
* so five sections in cascade spread the corners from 80 MHz to 15 GHz
r01 a s1 0.1
rs1 s1 t1 3.867
ls1 s1 t1 7.694n
l1 t1 n1 400p
c1 n1 vss 250f
rd1 n1 d1 2303
cd1 d1 vss 863.8f

r02 n1 s2 0.1
rs2 s2 t2 1.196
ls2 s2 t2 634.8p
l2 t2 n2 400p
c2 n2 vss 250f
rd2 n2 d2 1156
cd2 d2 vss 459f

r03 n2 s3 0.1
rs3 s3 t3 7.364
ls3 s3 t3 1.065n
l3 t3 n3 400p
c3 n3 vss 250f
rd3 n3 d3 255.9
cd3 d3 vss 565.4f

r04 n3 s4 0.1
rs4 s4 t4 0.8954
ls4 s4 t4 35.63p
l4 t4 n4 400p
c4 n4 vss 250f
rd4 n4 d4 85.91
cd4 d4 vss 463.1f

r05 n4 s5 0.1
rs5 s5 t5 77.37
ls5 s5 t5 820.9p
l5 t5 b 400p
c5 b vss 250f
rd5 b d5 12.33
cd5 d5 vss 860.5f
.ends
