.subckt div4 ck rst rclk vdd vss
* clock buffers
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ light load on ck
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* johnson counter
* rst clears both slaves asynchronously, so rclk is low while rst is high even without ck. a release
* close to a rising edge of ck can only hold the count one more cycle, since 00 and 10 are both valid.
xfm_p1 fm_pm second_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum sizes
xfm_p2 first_m ckp fm_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfm_n2 first_m ckn fm_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm_n1 fm_nm second_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs_p0 fs_pr rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfs_p1 fs_pm first_m fs_pr vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfs_p2 first_q ckn fs_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfs_n2 first_q ckp fs_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs_n1 fs_nm first_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs_nr first_q rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm_p1 sm_pm first_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsm_p2 second_m ckp sm_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsm_n2 second_m ckn sm_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm_n1 sm_nm first_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss_p0 ss_pr rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xss_p1 ss_pm second_m ss_pr vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xss_p2 second_q ckn ss_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xss_n2 second_q ckp ss_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss_n1 ss_nm second_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss_nr second_q rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb_p second_b second_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb_n second_b second_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rclk driver
xout_p rclk second_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four deser4 rclk inputs and their wire
xout_n rclk second_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends div4
