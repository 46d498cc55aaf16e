.subckt bias vmid vhalfq nbias vdd vddq vss

* slicer reference
xmidtop vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=60  $ about 15 ua
xmidbot vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=60
xmidcap vmid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.25 pf absorbs slicer kickback

* zq reference
xhalftop vddq vhalfq vss sky130_fd_pr__res_high_po w=0.35 l=60  $ about 15 ua
xhalfbot vhalfq vss vss sky130_fd_pr__res_high_po w=0.35 l=60
xhalfcap vhalfq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* rx_amp tail reference
xref vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=50  $ about 20 ua at tt
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same length as the tails so that the ratios hold
xbiascap vss nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 200 ff against tail-node coupling

.ends bias
