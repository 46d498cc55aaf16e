.subckt rx_amp inp inn boost_ref out nbias vdd vss

* first stage
xfirst_tail first_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ about 85 ua, short so that its drain adds little to the tail node
xfirst_inp first_n inp first_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2 keeps the pair near 3 mv of offset
xfirst_inn first_p inn first_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfirst_load_n vdd first_n vss sky130_fd_pr__res_high_po w=0.7 l=16  $ about 9 kohm for a 1.4 v common mode, wide to halve the mismatch
xfirst_load_p vdd first_p vss sky130_fd_pr__res_high_po w=0.7 l=16

* tail bootstrap
* A dq edge moves the input common mode by half the pad swing. The tail can follow a rising pad through the
* input device but a falling one only through the tail source, so the falling edge came out about 0.03 ui late.
* These caps carry the tail with the common mode instead. For the strobe pair the two charges cancel.
* The parent ties boost_ref to inn in the strobe receiver and to vss in the dq receiver. There inn is vref,
* which the ladder cannot hold against the tail's swing, and vss loads the tail the same way.
xboost_p inp first_tail sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 ff, larger ones overcorrect at ss
xboost_n boost_ref first_tail sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* second stage
xsecond_tail second_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3 times the bias diode, about 60 ua
xsecond_a second_a first_p second_tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ small, a larger pair slows the first stage more than its offset gains
xsecond_b second_b first_n second_tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecond_top vdd second_top vss sky130_fd_pr__res_high_po w=0.35 l=4.8  $ sets the loads' own level near the trip at tt
xsecond_load_a second_top second_a vss sky130_fd_pr__res_high_po w=0.35 l=18  $ about 20 kohm, with the centring resistor the old 10 kohm load
xsecond_load_b second_top second_b vss sky130_fd_pr__res_high_po w=0.35 l=18

* conversion to cmos
* Each output drives its own inverter, and the two paths are blended at one node. A trip point away from the
* centre of the swing makes one path early and the other late on each edge, and the blend averages them.
xinvert_a_n invert_a second_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5 um, a minimum nmos has several times the trip mismatch
xinvert_a_p invert_a second_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice the nmos, trips near 0.86 v at tt
xinvert_b_n invert_b second_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinvert_b_p invert_b second_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrestore_b_n restore_b invert_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ turns path b to the polarity of path a
xrestore_b_p restore_b invert_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass_n invert_a vdd delayed_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always on, matches the restoring inverter's delay
xpass_p invert_a vss delayed_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* blend
xblend_a_n blend delayed_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal halves, so the node follows the mean of both paths
xblend_a_p blend delayed_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblend_b_n blend restore_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblend_b_p blend restore_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
xout_n out blend vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives tap e: a delay cell, two slicer inputs and wire
xout_p out blend vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ ratio trims the rise and fall delays of the whole chain to equal at tt

* trip replica
* A resistor-set centre does not follow the inverters' trip, which falls about 55 mv below it at cold ss.
* Each output is tied to a replica inverter through a resistor equal to its load, so its centre lies halfway
* between the loads' level and the replica's trip, and the blend absorbs the rest. Differential currents cancel
* in the replica.
xreplica_n_top trip trip replica_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ converter sizes, stacked two high to cut the crossover current to a third
xreplica_n_bottom replica_n trip vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreplica_p_bottom trip trip replica_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ trips 5 to 15 mv below the converters at every corner run
xreplica_p_top replica_p trip vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcentre_a trip second_a vss sky130_fd_pr__res_high_po w=0.35 l=18  $ equal to the load, half the centre follows the trip
xcentre_b trip second_b vss sky130_fd_pr__res_high_po w=0.35 l=18

.ends rx_amp
