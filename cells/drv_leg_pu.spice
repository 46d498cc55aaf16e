.subckt drv_leg_pu pad on c0 c1 c2 c3 c4 c5 c6 vddq vss

* ballast
xrb mid pad vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=3

* binary slices
xr0 d0 tail vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xr1 d1 tail vss sky130_fd_pr__res_high_po w=0.35 l=1.7 m=2
xr2 d2 tail vss sky130_fd_pr__res_high_po w=0.35 l=1.7 m=4
xr3 d3 tail vss sky130_fd_pr__res_high_po w=0.35 l=1.7 m=8
xr4 d4 tail vss sky130_fd_pr__res_high_po w=0.35 l=1.7 m=16
xr5 d5 tail vss sky130_fd_pr__res_high_po w=0.35 l=1.7 m=32
xr6 d6 tail vss sky130_fd_pr__res_high_po w=0.35 l=1.7 m=64
xm0 d0 cb0 vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm1 d1 cb1 vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
xm2 d2 cb2 vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
xm3 d3 cb3 vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8
xm4 d4 cb4 vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=16
xm5 d5 cb5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=32
xm6 d6 cb6 vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=64

* code inverters
xcn0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp0 cb0 c0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1 cb1 c1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2 cb2 c2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp3 cb3 c3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp4 cb4 c4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp5 cb5 c5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn6 cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp6 cb6 c6 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable
xen mid en_b tail vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12

* enable pre-driver
xin en_b on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip en_b on vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends drv_leg_pu
