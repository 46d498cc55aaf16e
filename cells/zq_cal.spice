.subckt zq_cal zq en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 sel clk decision valid vhalfq vddq vdd vss

* pad replica, against rzq to vddq outside the cell
xpad zq vddq vss pad_esd
xpd_pad zq en pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd

* inner replicas, the pull-down at the pad's code
xpd_inner inner en pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd
xpu_inner inner en pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss drv_leg_pu

* inner node load
* tops the inner node up to the pad's capacitance, so that both searches see the same settling and kickback
xcinner inner vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* input steering, pad at sel low, inner node at sel high
xselbn sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselbp sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpadn zq sel_b inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpadp zq sel inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinnern inner sel inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinnerp inner sel_b inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference through a closed gate and an open one, so that both slicer inputs see the same source and load
xrefn vhalfq vdd inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp vhalfq vss inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopenn vhalfq vss inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopenp vhalfq vdd inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kickback
* the slicer kicks its inputs by about 100 mv against their own few ff, and the pad and vhalfq take the
* charge back at different rates; equal caps behind the gates keep the kick small and common
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* comparator
xslicer inp inn clk decision decision_b vdd vss slicer

* valid, nand of the latch outputs
xvalidpa valid decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvalidpb valid decision_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvalidna valid decision valid_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvalidnb valid_mid decision_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_zq zq vss 10f $ wire load, pad to its replica and gate
cw_inner inner vss 10f $ wire load, kept equal to the pad's

.ends zq_cal
