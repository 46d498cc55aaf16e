.subckt vref_dac vref c0 c1 c2 c3 c4 c5 vddq vss
* written by cells/generate_vref_dac.py

* bottom leg, 45.82 units to tap 0
xrb0 vss b1 vss sky130_fd_pr__res_high_po w=1.41 l=1.415 $ 0.818 of a unit, so tap 0 sits at 0.40 vddq
xrb1 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=2 $ 740 ohm unit, 85 kohm ladder keeps the current near 20 ua
xrb2 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb3 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb4 b4 b5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb5 b5 b6 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb6 b6 b7 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb7 b7 b8 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb8 b8 b9 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb9 b9 b10 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb10 b10 b11 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb11 b11 b12 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb12 b12 b13 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb13 b13 b14 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb14 b14 b15 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb15 b15 b16 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb16 b16 b17 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb17 b17 b18 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb18 b18 b19 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb19 b19 b20 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb20 b20 b21 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb21 b21 b22 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb22 b22 b23 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb23 b23 b24 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb24 b24 b25 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb25 b25 b26 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb26 b26 b27 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb27 b27 b28 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb28 b28 b29 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb29 b29 b30 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb30 b30 b31 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb31 b31 b32 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb32 b32 b33 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb33 b33 b34 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb34 b34 b35 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb35 b35 b36 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb36 b36 b37 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb37 b37 b38 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb38 b38 b39 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb39 b39 b40 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb40 b40 b41 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb41 b41 b42 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb42 b42 b43 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb43 b43 b44 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb44 b44 b45 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrb45 b45 t0 vss sky130_fd_pr__res_high_po w=1.41 l=2

* tap segments
xrs0 t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs1 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs2 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs3 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs4 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs5 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs6 t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs7 t7 t8 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs8 t8 t9 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs9 t9 t10 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs10 t10 t11 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs11 t11 t12 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs12 t12 t13 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs13 t13 t14 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs14 t14 t15 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs15 t15 t16 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs16 t16 t17 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs17 t17 t18 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs18 t18 t19 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs19 t19 t20 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs20 t20 t21 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs21 t21 t22 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs22 t22 t23 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs23 t23 t24 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs24 t24 t25 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs25 t25 t26 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs26 t26 t27 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs27 t27 t28 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs28 t28 t29 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs29 t29 t30 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs30 t30 t31 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs31 t31 t32 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs32 t32 t33 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs33 t33 t34 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs34 t34 t35 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs35 t35 t36 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs36 t36 t37 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs37 t37 t38 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs38 t38 t39 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs39 t39 t40 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs40 t40 t41 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs41 t41 t42 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs42 t42 t43 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs43 t43 t44 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs44 t44 t45 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs45 t45 t46 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs46 t46 t47 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs47 t47 t48 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs48 t48 t49 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs49 t49 t50 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs50 t50 t51 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs51 t51 t52 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs52 t52 t53 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs53 t53 t54 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs54 t54 t55 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs55 t55 t56 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs56 t56 t57 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs57 t57 t58 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs58 t58 t59 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs59 t59 t60 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs60 t60 t61 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs61 t61 t62 vss sky130_fd_pr__res_high_po w=1.41 l=2
xrs62 t62 t63 vss sky130_fd_pr__res_high_po w=1.41 l=2

* top leg, 5.73 units above tap 63
xru0 t63 u1 vss sky130_fd_pr__res_high_po w=1.41 l=2
xru1 u1 u2 vss sky130_fd_pr__res_high_po w=1.41 l=2
xru2 u2 u3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xru3 u3 u4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xru4 u4 u5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xru5 u5 vddq vss sky130_fd_pr__res_high_po w=1.41 l=1.125 $ 0.727 of a unit, so tap 63 sits at 0.95 vddq

* code inverters
xni0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi0 cb0 c0 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi1 cb1 c1 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2 cb2 c2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi3 cb3 c3 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi4 cb4 c4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi5 cb5 c5 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tree level 0
xnl0_0 t0 cb0 n1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um gates, six in series still settle in well under a microsecond
xpl0_0 t0 c0 n1_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_0 t1 c0 n1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_0 t1 cb0 n1_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_1 t2 cb0 n1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_1 t2 c0 n1_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_1 t3 c0 n1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_1 t3 cb0 n1_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_2 t4 cb0 n1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_2 t4 c0 n1_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_2 t5 c0 n1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_2 t5 cb0 n1_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_3 t6 cb0 n1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_3 t6 c0 n1_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_3 t7 c0 n1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_3 t7 cb0 n1_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_4 t8 cb0 n1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_4 t8 c0 n1_4 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_4 t9 c0 n1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_4 t9 cb0 n1_4 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_5 t10 cb0 n1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_5 t10 c0 n1_5 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_5 t11 c0 n1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_5 t11 cb0 n1_5 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_6 t12 cb0 n1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_6 t12 c0 n1_6 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_6 t13 c0 n1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_6 t13 cb0 n1_6 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_7 t14 cb0 n1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_7 t14 c0 n1_7 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_7 t15 c0 n1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_7 t15 cb0 n1_7 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_8 t16 cb0 n1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_8 t16 c0 n1_8 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_8 t17 c0 n1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_8 t17 cb0 n1_8 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_9 t18 cb0 n1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_9 t18 c0 n1_9 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_9 t19 c0 n1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_9 t19 cb0 n1_9 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_10 t20 cb0 n1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_10 t20 c0 n1_10 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_10 t21 c0 n1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_10 t21 cb0 n1_10 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_11 t22 cb0 n1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_11 t22 c0 n1_11 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_11 t23 c0 n1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_11 t23 cb0 n1_11 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_12 t24 cb0 n1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_12 t24 c0 n1_12 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_12 t25 c0 n1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_12 t25 cb0 n1_12 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_13 t26 cb0 n1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_13 t26 c0 n1_13 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_13 t27 c0 n1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_13 t27 cb0 n1_13 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_14 t28 cb0 n1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_14 t28 c0 n1_14 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_14 t29 c0 n1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_14 t29 cb0 n1_14 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_15 t30 cb0 n1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_15 t30 c0 n1_15 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_15 t31 c0 n1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_15 t31 cb0 n1_15 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_16 t32 cb0 n1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_16 t32 c0 n1_16 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_16 t33 c0 n1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_16 t33 cb0 n1_16 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_17 t34 cb0 n1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_17 t34 c0 n1_17 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_17 t35 c0 n1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_17 t35 cb0 n1_17 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_18 t36 cb0 n1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_18 t36 c0 n1_18 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_18 t37 c0 n1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_18 t37 cb0 n1_18 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_19 t38 cb0 n1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_19 t38 c0 n1_19 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_19 t39 c0 n1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_19 t39 cb0 n1_19 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_20 t40 cb0 n1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_20 t40 c0 n1_20 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_20 t41 c0 n1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_20 t41 cb0 n1_20 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_21 t42 cb0 n1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_21 t42 c0 n1_21 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_21 t43 c0 n1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_21 t43 cb0 n1_21 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_22 t44 cb0 n1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_22 t44 c0 n1_22 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_22 t45 c0 n1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_22 t45 cb0 n1_22 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_23 t46 cb0 n1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_23 t46 c0 n1_23 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_23 t47 c0 n1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_23 t47 cb0 n1_23 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_24 t48 cb0 n1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_24 t48 c0 n1_24 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_24 t49 c0 n1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_24 t49 cb0 n1_24 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_25 t50 cb0 n1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_25 t50 c0 n1_25 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_25 t51 c0 n1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_25 t51 cb0 n1_25 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_26 t52 cb0 n1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_26 t52 c0 n1_26 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_26 t53 c0 n1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_26 t53 cb0 n1_26 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_27 t54 cb0 n1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_27 t54 c0 n1_27 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_27 t55 c0 n1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_27 t55 cb0 n1_27 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_28 t56 cb0 n1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_28 t56 c0 n1_28 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_28 t57 c0 n1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_28 t57 cb0 n1_28 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_29 t58 cb0 n1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_29 t58 c0 n1_29 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_29 t59 c0 n1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_29 t59 cb0 n1_29 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_30 t60 cb0 n1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_30 t60 c0 n1_30 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_30 t61 c0 n1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_30 t61 cb0 n1_30 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl0_31 t62 cb0 n1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl0_31 t62 c0 n1_31 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh0_31 t63 c0 n1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph0_31 t63 cb0 n1_31 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tree level 1
xnl1_0 n1_0 cb1 n2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_0 n1_0 c1 n2_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_0 n1_1 c1 n2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_0 n1_1 cb1 n2_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_1 n1_2 cb1 n2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_1 n1_2 c1 n2_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_1 n1_3 c1 n2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_1 n1_3 cb1 n2_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_2 n1_4 cb1 n2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_2 n1_4 c1 n2_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_2 n1_5 c1 n2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_2 n1_5 cb1 n2_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_3 n1_6 cb1 n2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_3 n1_6 c1 n2_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_3 n1_7 c1 n2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_3 n1_7 cb1 n2_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_4 n1_8 cb1 n2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_4 n1_8 c1 n2_4 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_4 n1_9 c1 n2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_4 n1_9 cb1 n2_4 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_5 n1_10 cb1 n2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_5 n1_10 c1 n2_5 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_5 n1_11 c1 n2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_5 n1_11 cb1 n2_5 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_6 n1_12 cb1 n2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_6 n1_12 c1 n2_6 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_6 n1_13 c1 n2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_6 n1_13 cb1 n2_6 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_7 n1_14 cb1 n2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_7 n1_14 c1 n2_7 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_7 n1_15 c1 n2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_7 n1_15 cb1 n2_7 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_8 n1_16 cb1 n2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_8 n1_16 c1 n2_8 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_8 n1_17 c1 n2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_8 n1_17 cb1 n2_8 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_9 n1_18 cb1 n2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_9 n1_18 c1 n2_9 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_9 n1_19 c1 n2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_9 n1_19 cb1 n2_9 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_10 n1_20 cb1 n2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_10 n1_20 c1 n2_10 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_10 n1_21 c1 n2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_10 n1_21 cb1 n2_10 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_11 n1_22 cb1 n2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_11 n1_22 c1 n2_11 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_11 n1_23 c1 n2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_11 n1_23 cb1 n2_11 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_12 n1_24 cb1 n2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_12 n1_24 c1 n2_12 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_12 n1_25 c1 n2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_12 n1_25 cb1 n2_12 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_13 n1_26 cb1 n2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_13 n1_26 c1 n2_13 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_13 n1_27 c1 n2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_13 n1_27 cb1 n2_13 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_14 n1_28 cb1 n2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_14 n1_28 c1 n2_14 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_14 n1_29 c1 n2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_14 n1_29 cb1 n2_14 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1_15 n1_30 cb1 n2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1_15 n1_30 c1 n2_15 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh1_15 n1_31 c1 n2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1_15 n1_31 cb1 n2_15 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tree level 2
xnl2_0 n2_0 cb2 n3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_0 n2_0 c2 n3_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_0 n2_1 c2 n3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_0 n2_1 cb2 n3_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2_1 n2_2 cb2 n3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_1 n2_2 c2 n3_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_1 n2_3 c2 n3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_1 n2_3 cb2 n3_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2_2 n2_4 cb2 n3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_2 n2_4 c2 n3_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_2 n2_5 c2 n3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_2 n2_5 cb2 n3_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2_3 n2_6 cb2 n3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_3 n2_6 c2 n3_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_3 n2_7 c2 n3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_3 n2_7 cb2 n3_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2_4 n2_8 cb2 n3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_4 n2_8 c2 n3_4 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_4 n2_9 c2 n3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_4 n2_9 cb2 n3_4 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2_5 n2_10 cb2 n3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_5 n2_10 c2 n3_5 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_5 n2_11 c2 n3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_5 n2_11 cb2 n3_5 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2_6 n2_12 cb2 n3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_6 n2_12 c2 n3_6 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_6 n2_13 c2 n3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_6 n2_13 cb2 n3_6 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl2_7 n2_14 cb2 n3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2_7 n2_14 c2 n3_7 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh2_7 n2_15 c2 n3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2_7 n2_15 cb2 n3_7 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tree level 3
xnl3_0 n3_0 cb3 n4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl3_0 n3_0 c3 n4_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh3_0 n3_1 c3 n4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph3_0 n3_1 cb3 n4_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl3_1 n3_2 cb3 n4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl3_1 n3_2 c3 n4_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh3_1 n3_3 c3 n4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph3_1 n3_3 cb3 n4_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl3_2 n3_4 cb3 n4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl3_2 n3_4 c3 n4_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh3_2 n3_5 c3 n4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph3_2 n3_5 cb3 n4_2 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl3_3 n3_6 cb3 n4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl3_3 n3_6 c3 n4_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh3_3 n3_7 c3 n4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph3_3 n3_7 cb3 n4_3 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tree level 4
xnl4_0 n4_0 cb4 n5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl4_0 n4_0 c4 n5_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh4_0 n4_1 c4 n5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph4_0 n4_1 cb4 n5_0 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl4_1 n4_2 cb4 n5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl4_1 n4_2 c4 n5_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh4_1 n4_3 c4 n5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph4_1 n4_3 cb4 n5_1 vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tree level 5
xnl5_0 n5_0 cb5 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl5_0 n5_0 c5 vref vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh5_0 n5_1 c5 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph5_0 n5_1 cb5 vref vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
xcd vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf against kickback from the rx_amp gate
.ends vref_dac
