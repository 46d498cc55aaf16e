.subckt delay_cell in out t0 t1 vdd vss

* first inverter
xfirst_p inner in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ small, so the inner loads set a large part of the delay
xfirst_n inner in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ ratio 2.2 splits the rise and fall error between a fast and a slow input edge

* second inverter
xsecond_p out inner vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ drives a cell, two slicers and the wire, keeps code 0 at ss near 0.24 ui
xsecond_n out inner vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* switched loads
* Both nodes carry loads. An nmos switch passes a low level well and a high level poorly,
* so loads on one node alone would make the falling output edge much slower than the rising one.
xswitch_inner0 inner t0 inner_load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width keeps the off-state load small
xcap_inner0 vdd inner_load0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ pmos gate stays inverted over the 0 to 1.1 v that the switch passes
xswitch_inner1 inner t1 inner_load1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice bit 0
xcap_inner1 vdd inner_load1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ twice bit 0
xswitch_out0 out t0 out_load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_out0 vdd out_load0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ larger than the inner one to match the stronger second inverter
xswitch_out1 out t1 out_load1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap_out1 vdd out_load1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends delay_cell
