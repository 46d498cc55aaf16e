.subckt delay_cell in out t0 t1 vdd vss

* first inverter
xfirst_p inner in vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38  $ wide, for a short fixed delay at ss
xfirst_n inner in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low threshold, so a slow rising input from the cell before costs little

* second inverter
xsecond_p out inner vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38  $ drives a cell, two slicers and the wire
xsecond_n out inner vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* switched loads
* Both nodes carry loads. An nmos switch passes a low level well and a high level poorly, so a load
* follows its node up from low and hardly down from high. The inner loads slow the falling output
* edge and the out loads the rising one.
xswitch_inner0 inner t0 inner_load0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ narrower than bit 1, for a first step of about 0.04 ui
xcap_inner0 vdd inner_load0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.6 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pmos gate stays inverted over the 0 to 1.1 v that the switch passes
xswitch_inner1 inner t1 inner_load1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap_inner1 vdd inner_load1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.8 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.25 times bit 0, whose switch and wire add to its load
xswitch_out0 out t0 out_load0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap_out0 vdd out_load0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1.6 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 0.8 times the inner one, to keep the rising and falling edges together
xswitch_out1 out t1 out_load1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap_out1 vdd out_load1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=1.8 ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends delay_cell
