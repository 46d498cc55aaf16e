.subckt slicer_pair ine inl ref clk oute outl vdd vss
* early slicer, same sizes as slicer
xtail_e tail_e clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinp_e xa_e ine tail_e vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two units each side, placed b a a b around one centroid
xinn_e xb_e ref tail_e vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_na_e sn_e sp_e xa_e vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.71 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xlatch_nb_e sp_e sn_e xb_e vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.71 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xlatch_pa_e sn_e sp_e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_pb_e sp_e sn_e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge
xpre_a_e sn_e clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_b_e sp_e clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nand sr latch
xset_pa_e oute sn_e vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_pa_e oute oute_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_na_e oute oute_b ma_e vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_na_e ma_e sn_e vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_pb_e oute_b sp_e vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_pb_e oute_b oute vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nb_e oute_b oute mb_e vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_nb_e mb_e sp_e vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* direct pull-downs
xinv_pa_e snb_e sn_e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinv_na_e snb_e sn_e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_pb_e spb_e sp_e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinv_nb_e spb_e sp_e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_a_e oute_b snb_e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xpull_b_e oute spb_e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* late slicer, same sizes as slicer
xtail_l tail_l clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.0 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinp_l xa_l inl tail_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two units each side, placed b a a b around one centroid
xinn_l xb_l ref tail_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_na_l sn_l sp_l xa_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.71 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xlatch_nb_l sp_l sn_l xb_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.71 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
xlatch_pa_l sn_l sp_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_pb_l sp_l sn_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge
xpre_a_l sn_l clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_b_l sp_l clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nand sr latch
xset_pa_l outl sn_l vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_pa_l outl outl_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_na_l outl outl_b ma_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_na_l ma_l sn_l vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_pb_l outl_b sp_l vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_pb_l outl_b outl vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nb_l outl_b outl mb_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_nb_l mb_l sp_l vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* direct pull-downs
xinv_pa_l snb_l sn_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinv_na_l snb_l sn_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_pb_l spb_l sp_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinv_nb_l spb_l sp_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_a_l outl_b snb_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xpull_b_l outl spb_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
.ends slicer_pair
