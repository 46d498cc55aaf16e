.subckt drv_leg_pd pad on c0 c1 c2 c3 c4 c5 c6 vddq vss

* ballast
xrb pad mid vss sky130_fd_pr__res_high_po w=5.73 l=1.9 m=2

* binary slices
xr0 tail d0 vss sky130_fd_pr__res_high_po w=0.35 l=5.3
xr1 tail d1 vss sky130_fd_pr__res_high_po w=0.35 l=5.3 m=2
xr2 tail d2 vss sky130_fd_pr__res_high_po w=0.35 l=5.3 m=4
xr3 tail d3 vss sky130_fd_pr__res_high_po w=0.35 l=5.3 m=8
xr4 tail d4 vss sky130_fd_pr__res_high_po w=0.35 l=5.3 m=16
xr5 tail d5 vss sky130_fd_pr__res_high_po w=0.35 l=5.3 m=32
xr6 tail d6 vss sky130_fd_pr__res_high_po w=0.35 l=5.3 m=64
xm0 d0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1 d1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xm2 d2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xm3 d3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xm4 d4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xm5 d5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
xm6 d6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64

* enable
xen mid en tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10

* enable pre-driver
xi1n on_b on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p on_b on vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n en on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p en on_b vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends drv_leg_pd
