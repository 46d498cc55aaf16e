.subckt deser4 d ck rclk q0 q1 q2 q3 vdd vss
* shift clock
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light load on the phase net
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ eight clocked gates
xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* shift register
* c2mos master and slave with no logic between, so clock overlap cannot race a bit through.
* the nodes are dynamic for half a ck period at most.
xs3m_p1 s3m_pm d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xs3m_p2 m3 ckn s3m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3m_n2 m3 ckp s3m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3m_n1 s3m_nm d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3s_p1 s3s_pm m3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ wide pmos, ckp falls one inverter late
xs3s_p2 s3 ckp s3s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs3s_n2 s3 ckn s3s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3s_n1 s3s_nm m3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2m_p1 s2m_pm s3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2m_p2 m2 ckn s2m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2m_n2 m2 ckp s2m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2m_n1 s2m_nm s3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2s_p1 s2s_pm m2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2s_p2 s2 ckp s2s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2s_n2 s2 ckn s2s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2s_n1 s2s_nm m2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1m_p1 s1m_pm s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1m_p2 m1 ckn s1m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1m_n2 m1 ckp s1m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1m_n1 s1m_nm s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1s_p1 s1s_pm m1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1s_p2 s1 ckp s1s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1s_n2 s1 ckn s1s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1s_n1 s1s_nm m1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0m_p1 s0m_pm s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0m_p2 m0 ckn s0m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0m_n2 m0 ckp s0m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0m_n1 s0m_nm s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0s_p1 s0s_pm m0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs0s_p2 s0 ckp s0s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs0s_n2 s0 ckn s0s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0s_n1 s0s_nm m0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load clock
* the long inverter puts the load edge between the odd shift, just after a rising ck, and the even
* shift half a period later.
xrn_p rn rclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.33 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long channel sets the load delay, with the keepers' clock gates in its load
xrn_n rn rclk vss vss sky130_fd_pr__nfet_01v8 l=0.33 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp_p rp rn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ twelve clocked gates
xrp_n rp rn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* parallel load on rclk
* q is driven while rclk is high and floats while rclk is low, so a keeper holds it then. q leaves the
* block as a routed net, where coupling and the slave's inner nodes would otherwise move it.
xq0m_p1 q0m_pm s0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xq0m_p2 n0 rp q0m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0m_n2 n0 rn q0m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0m_n1 q0m_nm s0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0s_p1 q0s_pm n0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0s_p2 q0 rn q0s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0s_n2 q0 rp q0s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0s_n1 q0s_nm n0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1m_p1 q1m_pm s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1m_p2 n1 rp q1m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1m_n2 n1 rn q1m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1m_n1 q1m_nm s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1s_p1 q1s_pm n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1s_p2 q1 rn q1s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1s_n2 q1 rp q1s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1s_n1 q1s_nm n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2m_p1 q2m_pm s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2m_p2 n2 rp q2m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2m_n2 n2 rn q2m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2m_n1 q2m_nm s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2s_p1 q2s_pm n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2s_p2 q2 rn q2s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2s_n2 q2 rp q2s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2s_n1 q2s_nm n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3m_p1 q3m_pm s3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq3m_p2 n3 rp q3m_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq3m_n2 n3 rn q3m_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3m_n1 q3m_nm s3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3s_p1 q3s_pm n3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq3s_p2 q3 rn q3s_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq3s_n2 q3 rp q3s_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3s_n1 q3s_nm n3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output keepers
* each keeper is clocked off while rclk is high, because the load's series stacks are too weak at ss to
* overdrive even a long-channel keeper without slowing q by 60 ps or more.
xk0i_p q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the only added load on q
xk0i_n q0b q0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0f_p1 k0_pm q0b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, on only while the load is off
xk0f_p2 q0 rp k0_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0f_n2 q0 rn k0_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0f_n1 k0_nm q0b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1i_p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1i_n q1b q1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1f_p1 k1_pm q1b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1f_p2 q1 rp k1_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1f_n2 q1 rn k1_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1f_n1 k1_nm q1b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2i_p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2i_n q2b q2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2f_p1 k2_pm q2b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2f_p2 q2 rp k2_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2f_n2 q2 rn k2_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2f_n1 k2_nm q2b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3i_p q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3i_n q3b q3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3f_p1 k3_pm q3b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3f_p2 q3 rp k3_pm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3f_n2 q3 rn k3_nm vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3f_n1 k3_nm q3b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deser4
