.subckt div4 ck rst rclk vdd vss
* clock buffers
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ small load on the selected phase
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* johnson counter, asynchronous reset clears both flops
xfa_in_p1 fa_in_pm qb_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_in_p2 fa_m1 ckp fa_in_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_in_n2 fa_m1 ckn fa_in_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_in_n1 fa_in_nm qb_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_mg_pa fa_mg_pm rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_mg_pb fa_m2 fa_m1 fa_mg_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_mg_na fa_m2 fa_m1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_mg_nb fa_m2 rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_mk_p1 fa_mk_pm fa_m2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_mk_p2 fa_m1 ckn fa_mk_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_mk_n2 fa_m1 ckp fa_mk_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_mk_n1 fa_mk_nm fa_m2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_sl_p1 fa_sl_pm fa_m2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_sl_p2 fa_s1 ckn fa_sl_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_sl_n2 fa_s1 ckp fa_sl_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_sl_n1 fa_sl_nm fa_m2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_sg_pa fa_sg_pm rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_sg_pb qa fa_s1 fa_sg_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_sg_na qa fa_s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_sg_nb qa rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_sk_p1 fa_sk_pm qa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_sk_p2 fa_s1 ckp fa_sk_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfa_sk_n2 fa_s1 ckn fa_sk_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa_sk_n1 fa_sk_nm qa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_in_p1 fb_in_pm qa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_in_p2 fb_m1 ckp fb_in_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_in_n2 fb_m1 ckn fb_in_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_in_n1 fb_in_nm qa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_mg_pa fb_mg_pm rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_mg_pb fb_m2 fb_m1 fb_mg_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_mg_na fb_m2 fb_m1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_mg_nb fb_m2 rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_mk_p1 fb_mk_pm fb_m2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_mk_p2 fb_m1 ckn fb_mk_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_mk_n2 fb_m1 ckp fb_mk_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_mk_n1 fb_mk_nm fb_m2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_sl_p1 fb_sl_pm fb_m2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_sl_p2 fb_s1 ckn fb_sl_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_sl_n2 fb_s1 ckp fb_sl_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_sl_n1 fb_sl_nm fb_m2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_sg_pa fb_sg_pm rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_sg_pb qb fb_s1 fb_sg_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_sg_na qb fb_s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_sg_nb qb rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_sk_p1 fb_sk_pm qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_sk_p2 fb_s1 ckp fb_sk_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_sk_n2 fb_s1 ckn fb_sk_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_sk_n1 fb_sk_nm qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbb_p qb_b qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbb_n qb_b qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rclk driver
xout_p rclk qb_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four deser4 rclk inputs and their wire
xout_n rclk qb_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends div4
