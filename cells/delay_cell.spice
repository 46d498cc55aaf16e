.subckt delay_cell in out t0 t1 vdd vss

* first inverter
xfirst_p inner in vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54  $ wide enough that the drawn wiring on inner leaves code 0 at ss under 0.27 ui
xfirst_n inner in vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46  $ ratio 2.1 splits the rise and fall error between a fast and a slow input edge

* second inverter
xsecond_p out inner vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ drives a cell, two slicers and the wire
xsecond_n out inner vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* switched loads
* Both nodes carry loads. An nmos switch passes a low level well and a high level poorly, so a load
* follows its node up from low and hardly down from high. The inner loads slow the falling output
* edge and the out loads the rising one.
xswitch_inner0 inner t0 inner_load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width keeps the off-state load small
xcap_inner0 vdd inner_load0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26  $ pmos gate stays inverted over the 0 to 1.1 v that the switch passes
xswitch_inner1 inner t1 inner_load1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice bit 0
xcap_inner1 vdd inner_load1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42  $ 1.6 times bit 0, whose narrower switch charges less of its load within an edge
xswitch_out0 out t0 out_load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_out0 vdd out_load0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.19 l=1 ad=0.3451 as=0.3451 pd=2.96 ps=2.96  $ 0.65 times the inner one, which evens the rising and falling edges at code 3
xswitch_out1 out t1 out_load1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap_out1 vdd out_load1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

.ends delay_cell
