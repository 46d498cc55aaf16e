.subckt rx_filter vref nbias vref_rx nbias_rx vss

* vref
xvref_res vref vref_rx vss sky130_fd_pr__res_high_po w=0.35 l=50  $ about 57 kohm, 230 ns with the cap, so the dac sees the byte's kicks only averaged
xvref_cap vss vref_rx vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 4 pf, inverted over the whole dac range, holds the input pair's kick near 2 mv; 2 um channels keep it fast

* nbias
xnbias_res nbias nbias_rx vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same as vref's, gate current only
xnbias_cap nbias_rx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pf of mim, since nbias sits too near the nmos threshold for a gate cap

.ends rx_filter
