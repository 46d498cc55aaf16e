.subckt drv_leg_pu pad on c0 c1 c2 c3 c4 c5 c6 vddq vss

* the fingers switch themselves: a series pmos enable would either ride the pad swing or hang the whole
* finger array on the pad while the leg is off

* ballast
xrb mid pad vss sky130_fd_pr__res_high_po w=5.73 l=2.6 m=2 mult=2 $ about 110 ohm, wide for the full leg current

* binary slices
* mult repeats m because the kit scales its mismatch by mult alone, not by m
xr0 d0 mid vss sky130_fd_pr__res_high_po w=0.35 l=3.0 $ narrowest poly for the least area, 3.9 kohm a unit, short enough to centre 240 ohm in the code range
xr1 d1 mid vss sky130_fd_pr__res_high_po w=0.35 l=3.0 m=2 mult=2
xr2 d2 mid vss sky130_fd_pr__res_high_po w=0.35 l=3.0 m=4 mult=4
xr3 d3 mid vss sky130_fd_pr__res_high_po w=0.35 l=3.0 m=8 mult=8
xr4 d4 mid vss sky130_fd_pr__res_high_po w=0.35 l=3.0 m=16 mult=16
xr5 d5 mid vss sky130_fd_pr__res_high_po w=0.35 l=3.0 m=32 mult=32
xr6 d6 mid vss sky130_fd_pr__res_high_po w=0.35 l=3.0 m=64 mult=64
xm0 d0 g0 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.8 kohm unit, pmos moves with corner about as the poly does
xm1 d1 g1 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm2 d2 g2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xm3 d3 g3 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xm4 d4 g4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xm5 d5 g5 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xm6 d6 g6 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64

* finger gates, nand of on and code bit
* all seven share one foot, so every stack node is tied: to vss while on, and through any set bit while off
xsel0 g0 c0 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0 g0 on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle0 g0 c0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused bit off, static
xsel1 g1 c1 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 g1 on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle1 g1 c1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2 g2 c2 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 g2 on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle2 g2 c2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3 g3 c3 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 g3 on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle3 g3 c3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel4 g4 c4 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xoff4 g4 on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xidle4 g4 c4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel5 g5 c5 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xoff5 g5 on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xidle5 g5 c5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel6 g6 c6 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ fanout near 8 into the finger gates
xoff6 g6 on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xidle6 g6 c6 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shared foot
xfoot foot on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ about the width of all seven select devices

.ends drv_leg_pu
