.subckt slicer inp inn clk outp outn sn sp vdd vss
* strongarm latch
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ ss decision at 100 mV around vdd/2
xinp xa inp tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ lvt for overdrive at vdd/2, about 5 ff
xinn xb inn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_na sn sp xa vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.71 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xlatch_nb sp sn xb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.71 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xlatch_pa sn sp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps sn and sp light
xlatch_pb sp sn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge
xpre_a sn clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ also recharges xa and the tail at ss
xpre_b sp clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* xa and xb get no precharge devices and settle through the latch nmos instead,
* which saves clock load and 10 to 15 ps at ss. a 1 mV input still alternates cleanly.

* nand sr latch
* hvt set pmos stay off while sn and sp fall together early in regeneration. standard vt ones
* start to lift the low output there and kick back into the latch (2 to 3 mV of hysteresis).
xset_pa outp sn vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls the first output up
xhold_pa outp outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_na outp outn ma vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_na ma sn vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ at the rail, so its gate load does not follow the state
xset_pb outn sp vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_pb outn outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nb outn outp mb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_nb mb sp vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* direct pull-downs
* the losing output falls one inverter after sn or sp instead of waiting for the other nand.
xinv_pa snb sn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinv_na snb sn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_pb spb sp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinv_nb spb sp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_a outn snb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ overrides the 0.42 hold pmos
xpull_b outp spb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
.ends slicer
