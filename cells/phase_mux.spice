.subckt phase_mux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 s0 s1 s2 s3 ck ckb vdd vss

* ck selector, tap level
xck_tap0_n ck_g0 en0 p0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pass gates keep each tap near 7 fF and the group node near 20 fF
xck_tap0_p ck_g0 en0_b p0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap1_n ck_g0 en1 p1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap1_p ck_g0 en1_b p1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap2_n ck_g0 en3 p2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap2_p ck_g0 en3_b p2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap3_n ck_g0 en2 p3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap3_p ck_g0 en2_b p3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap4_n ck_g1 en2 p4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap4_p ck_g1 en2_b p4 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap5_n ck_g1 en3 p5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap5_p ck_g1 en3_b p5 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap6_n ck_g1 en1 p6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap6_p ck_g1 en1_b p6 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap7_n ck_g1 en0 p7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap7_p ck_g1 en0_b p7 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap8_n ck_g3 en0 p8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap8_p ck_g3 en0_b p8 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap9_n ck_g3 en1 p9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap9_p ck_g3 en1_b p9 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap10_n ck_g3 en3 p10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap10_p ck_g3 en3_b p10 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap11_n ck_g3 en2 p11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap11_p ck_g3 en2_b p11 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap12_n ck_g2 en2 p12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap12_p ck_g2 en2_b p12 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap13_n ck_g2 en3 p13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap13_p ck_g2 en3_b p13 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap14_n ck_g2 en1 p14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap14_p ck_g2 en1_b p14 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_tap15_n ck_g2 en0 p15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_tap15_p ck_g2 en0_b p15 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ck selector, group level
xck_grp0_n ck_m gs0 ck_g0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ four of these and the driver input load the mux node
xck_grp0_p ck_m gs0_b ck_g0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_grp1_n ck_m gs1 ck_g1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_grp1_p ck_m gs1_b ck_g1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_grp2_n ck_m gs2 ck_g2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_grp2_p ck_m gs2_b ck_g2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_grp3_n ck_m gs3 ck_g3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck_grp3_p ck_m gs3_b ck_g3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ckb selector, tap level
xckb_tap0_n ckb_g0 en0 p8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pass gates keep each tap near 7 fF and the group node near 20 fF
xckb_tap0_p ckb_g0 en0_b p8 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap1_n ckb_g0 en1 p9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap1_p ckb_g0 en1_b p9 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap2_n ckb_g0 en3 p10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap2_p ckb_g0 en3_b p10 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap3_n ckb_g0 en2 p11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap3_p ckb_g0 en2_b p11 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap4_n ckb_g1 en2 p12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap4_p ckb_g1 en2_b p12 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap5_n ckb_g1 en3 p13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap5_p ckb_g1 en3_b p13 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap6_n ckb_g1 en1 p14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap6_p ckb_g1 en1_b p14 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap7_n ckb_g1 en0 p15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap7_p ckb_g1 en0_b p15 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap8_n ckb_g3 en0 p0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap8_p ckb_g3 en0_b p0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap9_n ckb_g3 en1 p1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap9_p ckb_g3 en1_b p1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap10_n ckb_g3 en3 p2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap10_p ckb_g3 en3_b p2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap11_n ckb_g3 en2 p3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap11_p ckb_g3 en2_b p3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap12_n ckb_g2 en2 p4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap12_p ckb_g2 en2_b p4 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap13_n ckb_g2 en3 p5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap13_p ckb_g2 en3_b p5 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap14_n ckb_g2 en1 p6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap14_p ckb_g2 en1_b p6 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_tap15_n ckb_g2 en0 p7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_tap15_p ckb_g2 en0_b p7 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ckb selector, group level
xckb_grp0_n ckb_m gs0 ckb_g0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ four of these and the driver input load the mux node
xckb_grp0_p ckb_m gs0_b ckb_g0 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_grp1_n ckb_m gs1 ckb_g1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_grp1_p ckb_m gs1_b ckb_g1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_grp2_n ckb_m gs2 ckb_g2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_grp2_p ckb_m gs2_b ckb_g2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckb_grp3_n ckb_m gs3 ckb_g3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckb_grp3_p ckb_m gs3_b ckb_g3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ck driver
xck_buf_p ck_a ck_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fan-out of about two and a half into the output stage
xck_buf_n ck_a ck_m vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long channel halves the vt mismatch that sets the rising-edge skew
xck_out_p ck ck_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ about 90 fF of clock pins and wire; wide p so that ck rises as fast as it falls
xck_out_n ck ck_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ckb driver
* ckb carries about half of ck's load. The output stage is scaled to it, and the first stage keeps
* ck's gate area on ckb_m with longer channels, so that ckb leaves as late as ck with no trim load.
xckb_buf_p ckb_a ckb_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.175 w=3.45 nf=1 ad=1 as=1 pd=7.48 ps=7.48  $ same area as ck_buf_p, slower for the lighter ckb_a
xckb_buf_n ckb_a ckb_m vss vss sky130_fd_pr__nfet_01v8 l=0.4 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same area as ck_buf_n, so the same vt mismatch
xckb_out_p ckb ckb_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ 0.6 of ck_out, set for zero skew at tt
xckb_out_n ckb ckb_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* start-up release
* A power-up state with no tap or no group enabled leaves ck_m floating, and the retime latches,
* clocked by ck itself, then never open. Only in that state are the mux nodes pulled low.
* A static pull-down is no fix, since 7 uA on ck_m already added 26 ps to the mux delay at tt.
xno_en_p0 no_en_a en0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series stack, only start-up waits on it
xno_en_p1 no_en_b en1 no_en_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno_en_p2 no_en_c en2 no_en_b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno_en_p3 no_en en3 no_en_c vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno_en_n0 no_en en0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_en_n1 no_en en1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_en_n2 no_en en2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_en_n3 no_en en3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_gs_p0 no_gs_a gs0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno_gs_p1 no_gs_b gs1 no_gs_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno_gs_p2 no_gs_c gs2 no_gs_b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno_gs_p3 no_gs gs3 no_gs_c vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno_gs_n0 no_gs gs0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_gs_n1 no_gs gs1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_gs_n2 no_gs gs2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_gs_n3 no_gs gs3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_release_en ck_m no_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_release_gs ck_m no_gs vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckb_release_en ckb_m no_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on ckb_m too, so that both mux nodes carry the same drain load
xckb_release_gs ckb_m no_gs vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retime clocks
xck_low_p ck_low ck_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ eight latch tails; this delay is part of the switch time
xck_low_n ck_low ck_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_high_p ck_high ck_low vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck_high_n ck_high ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsync_low_p sync_low ck_high vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ the synchroniser clocks trail the retime clock for hold margin
xsync_low_n sync_low ck_high vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsync_high_p sync_high sync_low vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsync_high_n sync_high sync_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckb_low_p vdd ckb_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gates of ck_low's size give ckb_m the same load without switching a node
xckb_low_n vss ckb_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* synchroniser bit 0
xs0_in_p s0_n s0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum size, the select is static between steps
xs0_in_n s0_n s0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_mt_n s0_m sync_low s0_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_mt_p s0_m sync_high s0_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_mi_p s0_mb s0_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0_mi_n s0_mb s0_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_mf_p s0_mf s0_mb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_mf_n s0_mf s0_mb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_mk_n s0_m sync_high s0_mf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_mk_p s0_m sync_low s0_mf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_st_n s0_s sync_high s0_mb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_st_p s0_s sync_low s0_mb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_si_p s0_sb s0_s vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0_si_n s0_sb s0_s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_sf_p s0_sf s0_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_sf_n s0_sf s0_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_sk_n s0_s sync_low s0_sf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_sk_p s0_s sync_high s0_sf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0_p g0 s0_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg0_n g0 s0_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0_n_p g0_n g0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg0_n_n g0_n g0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* synchroniser bit 1
xs1_in_p s1_n s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_in_n s1_n s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_mt_n s1_m sync_low s1_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_mt_p s1_m sync_high s1_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_mi_p s1_mb s1_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_mi_n s1_mb s1_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_mf_p s1_mf s1_mb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_mf_n s1_mf s1_mb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_mk_n s1_m sync_high s1_mf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_mk_p s1_m sync_low s1_mf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_st_n s1_s sync_high s1_mb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_st_p s1_s sync_low s1_mb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_si_p s1_sb s1_s vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_si_n s1_sb s1_s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_sf_p s1_sf s1_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_sf_n s1_sf s1_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_sk_n s1_s sync_low s1_sf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_sk_p s1_s sync_high s1_sf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1_p g1 s1_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1_n g1 s1_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1_n_p g1_n g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1_n_n g1_n g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* synchroniser bit 2
xs2_in_p s2_n s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_in_n s2_n s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_mt_n s2_m sync_low s2_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_mt_p s2_m sync_high s2_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_mi_p s2_mb s2_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_mi_n s2_mb s2_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_mf_p s2_mf s2_mb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_mf_n s2_mf s2_mb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_mk_n s2_m sync_high s2_mf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_mk_p s2_m sync_low s2_mf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_st_n s2_s sync_high s2_mb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_st_p s2_s sync_low s2_mb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_si_p s2_sb s2_s vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_si_n s2_sb s2_s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_sf_p s2_sf s2_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_sf_n s2_sf s2_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_sk_n s2_s sync_low s2_sf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_sk_p s2_s sync_high s2_sf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2_p g2 s2_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2_n g2 s2_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2_n_p g2_n g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2_n_n g2_n g2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* synchroniser bit 3
xs3_in_p s3_n s3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_in_n s3_n s3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_mt_n s3_m sync_low s3_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_mt_p s3_m sync_high s3_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_mi_p s3_mb s3_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_mi_n s3_mb s3_m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_mf_p s3_mf s3_mb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_mf_n s3_mf s3_mb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_mk_n s3_m sync_high s3_mf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_mk_p s3_m sync_low s3_mf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_st_n s3_s sync_high s3_mb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_st_p s3_s sync_low s3_mb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_si_p s3_sb s3_s vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_si_n s3_sb s3_s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_sf_p s3_sf s3_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_sf_n s3_sf s3_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_sk_n s3_s sync_low s3_sf vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_sk_p s3_s sync_high s3_sf vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3_p g3 s3_sb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3_n g3 s3_sb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3_n_p g3_n g3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3_n_n g3_n g3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one-hot decode
xen0_da en0_db g0_n en0_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ each select line drives one latch input
xen0_dc en0_dz g1_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen0_dp en0_db g0_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen0_dq en0_db g1_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen0_d_p en0_d en0_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen0_d_n en0_d en0_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_da en1_db g0 en1_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1_dc en1_dz g1_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1_dp en1_db g0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_dq en1_db g1_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_d_p en1_d en1_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1_d_n en1_d en1_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_da en2_db g0_n en2_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2_dc en2_dz g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2_dp en2_db g0_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_dq en2_db g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_d_p en2_d en2_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2_d_n en2_d en2_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3_da en3_db g0 en3_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen3_dc en3_dz g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen3_dp en3_db g0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3_dq en3_db g1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3_d_p en3_d en3_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen3_d_n en3_d en3_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs0_da gs0_db g2_n gs0_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs0_dc gs0_dz g3_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs0_dp gs0_db g2_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs0_dq gs0_db g3_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs0_d_p gs0_d gs0_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs0_d_n gs0_d gs0_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs1_da gs1_db g2 gs1_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs1_dc gs1_dz g3_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs1_dp gs1_db g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs1_dq gs1_db g3_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs1_d_p gs1_d gs1_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs1_d_n gs1_d gs1_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs2_da gs2_db g2_n gs2_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs2_dc gs2_dz g3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs2_dp gs2_db g2_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs2_dq gs2_db g3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs2_d_p gs2_d gs2_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs2_d_n gs2_d gs2_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs3_da gs3_db g2 gs3_dz vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs3_dc gs3_dz g3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs3_dp gs3_db g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs3_dq gs3_db g3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgs3_d_p gs3_d gs3_db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgs3_d_n gs3_d gs3_db vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retime latches, open while ck is low
xen0_tail en0_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ tail and pulls overpower the keepers by about three
xen0_set en0_r en0_d en0_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen0_clr en0_rb en0_db en0_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen0_ka_p en0_rb en0_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen0_ka_n en0_rb en0_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen0_kb_p en0_r en0_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen0_kb_n en0_r en0_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen0_on_p en0 en0_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight tap gates in the two selectors
xen0_on_n en0 en0_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen0_off_p en0_b en0_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen0_off_n en0_b en0_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_tail en1_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen1_set en1_r en1_d en1_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen1_clr en1_rb en1_db en1_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen1_ka_p en1_rb en1_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen1_ka_n en1_rb en1_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen1_kb_p en1_r en1_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen1_kb_n en1_r en1_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen1_on_p en1 en1_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen1_on_n en1 en1_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_off_p en1_b en1_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen1_off_n en1_b en1_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2_tail en2_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen2_set en2_r en2_d en2_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen2_clr en2_rb en2_db en2_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen2_ka_p en2_rb en2_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen2_ka_n en2_rb en2_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen2_kb_p en2_r en2_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen2_kb_n en2_r en2_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen2_on_p en2 en2_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen2_on_n en2 en2_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2_off_p en2_b en2_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen2_off_n en2_b en2_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen3_tail en3_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen3_set en3_r en3_d en3_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen3_clr en3_rb en3_db en3_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xen3_ka_p en3_rb en3_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen3_ka_n en3_rb en3_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen3_kb_p en3_r en3_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xen3_kb_n en3_r en3_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xen3_on_p en3 en3_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen3_on_n en3 en3_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen3_off_p en3_b en3_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen3_off_n en3_b en3_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs0_tail gs0_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs0_set gs0_r gs0_d gs0_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs0_clr gs0_rb gs0_db gs0_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs0_ka_p gs0_rb gs0_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs0_ka_n gs0_rb gs0_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs0_kb_p gs0_r gs0_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs0_kb_n gs0_r gs0_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs0_on_p gs0 gs0_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two group gates
xgs0_on_n gs0 gs0_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs0_off_p gs0_b gs0_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs0_off_n gs0_b gs0_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs1_tail gs1_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs1_set gs1_r gs1_d gs1_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs1_clr gs1_rb gs1_db gs1_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs1_ka_p gs1_rb gs1_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs1_ka_n gs1_rb gs1_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs1_kb_p gs1_r gs1_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs1_kb_n gs1_r gs1_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs1_on_p gs1 gs1_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs1_on_n gs1 gs1_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs1_off_p gs1_b gs1_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs1_off_n gs1_b gs1_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs2_tail gs2_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs2_set gs2_r gs2_d gs2_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs2_clr gs2_rb gs2_db gs2_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs2_ka_p gs2_rb gs2_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs2_ka_n gs2_rb gs2_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs2_kb_p gs2_r gs2_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs2_kb_n gs2_r gs2_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs2_on_p gs2 gs2_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs2_on_n gs2 gs2_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs2_off_p gs2_b gs2_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs2_off_n gs2_b gs2_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs3_tail gs3_t ck_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs3_set gs3_r gs3_d gs3_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs3_clr gs3_rb gs3_db gs3_t vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgs3_ka_p gs3_rb gs3_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs3_ka_n gs3_rb gs3_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs3_kb_p gs3_r gs3_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgs3_kb_n gs3_r gs3_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgs3_on_p gs3 gs3_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs3_on_n gs3 gs3_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs3_off_p gs3_b gs3_rb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs3_off_n gs3_b gs3_rb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_mux
