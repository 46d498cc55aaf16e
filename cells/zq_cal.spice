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
* the slicer kicks its own inputs by about 100 mv. the preamplifier passes little of it, and equal caps
* behind the gates keep the rest common, since the pad and vhalfq take charge back at different rates.
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* preamplifier bias, off while en is low
xenbn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xampon amp_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 20 mv across it
xampref amp_top amp_bias vss sky130_fd_pr__res_high_po w=0.35 l=50  $ about 20 ua at tt, as the bias cell's nbias
xampdiode amp_bias amp_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampoff amp_bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the tail off

* preamplifier
* the slicer alone has about 12 mv of mismatch offset, which moves ron by about 3%. a gain of 9 to 11
* ahead of it leaves about 2.5 mv, mostly the pair's own.
xamptail amp_tail amp_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the diode, about 36 ua at tt
xampa amp_n inp amp_tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long and wide for matching
xampb amp_p inn amp_tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloada vdd amp_n vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 0.7 v drop tracks the bias resistor, outputs near 1.1 v
xloadb vdd amp_p vss sky130_fd_pr__res_high_po w=0.35 l=40

* comparator
xslicer amp_p amp_n clk decision decision_b sn sp vdd vss slicer

* valid, nand of the strongarm nodes
* equal inverters load sn and sp alike. a nand on them directly would load the two nodes from different
* places in its stack, which differ in miller charge while the latch resolves.
xsnbn sn_b sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnbp sn_b sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspbn sp_b sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspbp sp_b sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidlepa idle_mid sn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidlepb idle sp_b idle_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidlena idle sn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidlenb idle sp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvalidn valid idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvalidp valid idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_zq zq vss 10f $ wire load, pad to its replica and gate
cw_inner inner vss 10f $ wire load, kept equal to the pad's

.ends zq_cal
