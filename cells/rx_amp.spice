.subckt rx_amp inp inn out nbias vdd vss

* first stage
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.5 times the bias diode, about 50 ua
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pair area sets most of the offset
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadn vdd dn vss sky130_fd_pr__res_high_po w=0.35 l=10  $ poly loads match far better than small pmos loads
xloadp vdd dp vss sky130_fd_pr__res_high_po w=0.35 l=10

* second stage
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 30 ua
xina ea dp tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, its offset is divided by the first-stage gain
xinb eb dn tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloada ea ea vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ short and narrow for a fast mirror pole
xloadb eb eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* The diode loads would drift towards cut-off during long runs and come back late.
* A small bleed keeps about 5 ua in each, so the first edge after a run is not delayed.
xbleeda ea nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the bias diode
xbleedb eb nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* single-ended output
xmirp mir eb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ twice the load, doubles the slew current
xmirn mir mir vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ longer than the rest, its mismatch skews the output slew
xsink stage mir vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsource stage ea vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* output buffer
xbufn buf stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps the slewing node light
xbufp buf stage vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ four times the nmos, trips near the middle of the swing
xoutn out buf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ tap e, about 25 ff
xoutp out buf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ratio set for equal delays on a prbs at ss

.ends rx_amp
