.subckt rx_filter vref nbias vref_rx nbias_rx vss

* vref
xvref_res vref vref_rx vss sky130_fd_pr__res_high_po w=0.35 l=50  $ about 57 kohm, carries only gate current
xvref_cap vss vref_rx vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 4 pf in inversion over the whole dac range

* nbias
xnbias_res nbias nbias_rx vss sky130_fd_pr__res_high_po w=0.35 l=50
xnbias_cap nbias_rx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pf

.ends rx_filter
