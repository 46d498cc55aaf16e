.subckt driver pad pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss

* pull-down, 40 ohm
xpd0 pad pd_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd
xpd1 pad pd_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd
xpd2 pad pd_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd
xpd3 pad pd_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd
xpd4 pad pd_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd
xpd5 pad pd_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 vddq vss drv_leg_pd

* pull-up, 40 ohm drive or 60 ohm odt
xpu0 pad term_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss drv_leg_pu
xpu1 pad term_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss drv_leg_pu
xpu2 pad term_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss drv_leg_pu
xpu3 pad term_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss drv_leg_pu
xpu4 pad drive_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss drv_leg_pu
xpu5 pad drive_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss drv_leg_pu

* term_on = pu_on or odt_on
xnora term_b pu_on nor_mid vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnorb nor_mid odt_on vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnorc term_b pu_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnord term_b odt_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvn term_on term_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four leg inputs, about 200 ff
xinvp term_on term_b vddq vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drive_on = pu_on through a matching nor, so that legs 4 and 5 switch with legs 0 to 3
xdrva drive_b pu_on drv_mid vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb drv_mid vss vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvc drive_b pu_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvd drive_b vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdinvn drive_on drive_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of every size on the term_on path, for half its load
xdinvp drive_on drive_b vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends driver
