.subckt drv_leg_pd pad on c0 c1 c2 c3 c4 c5 c6 vddq vss

* the enable sits between the ballast and the slices, so that an off leg shows the pad only the ballast and
* one drain; the slices' drop lifts its source to about 0.4 v, and the lvt device stays in triode there

* ballast
xrb pad mid vss sky130_fd_pr__res_high_po w=5.73 l=3.3 m=2 mult=2 $ about 130 ohm, over half the leg keeps the enable source low

* enable
xen mid en tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14 mult=14 $ about 14 ohm, a small share of the corner spread

* binary slices
* mult repeats m because the kit scales its mismatch by mult alone, not by m
xr0 tail d0 vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ narrowest poly for the least area, 3.5 kohm a unit
xr1 tail d1 vss sky130_fd_pr__res_high_po w=0.35 l=2.5 m=2 mult=2
xr2 tail d2 vss sky130_fd_pr__res_high_po w=0.35 l=2.5 m=4 mult=4
xr3 tail d3 vss sky130_fd_pr__res_high_po w=0.35 l=2.5 m=8 mult=8
xr4 tail d4 vss sky130_fd_pr__res_high_po w=0.35 l=2.5 m=16 mult=16
xr5 tail d5 vss sky130_fd_pr__res_high_po w=0.35 l=2.5 m=32 mult=32
xr6 tail d6 vss sky130_fd_pr__res_high_po w=0.35 l=2.5 m=64 mult=64
xm0 d0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.6 kohm unit, gate held by the static code
xm1 d1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xm2 d2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xm3 d3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xm4 d4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xm5 d5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xm6 d6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64

* always-on slices
* eight units outside the code put 240 ohm mid-range (code 94 at ss, 32 at ff); the enable above switches them
xra tail da vss sky130_fd_pr__res_high_po w=0.35 l=2.5 m=8 mult=8
xma da vddq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8

* enable pre-driver
xi1n on_b on vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi1p on_b on vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2n en on_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout near 5 into the enable gate
xi2p en on_b vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends drv_leg_pd
