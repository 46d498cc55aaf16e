.subckt dq_slice pad pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 t0a t1a t0b t1b s0 s1 s2 s3 rst rclk ev0 ev1 ev2 ev3 od0 od1 od2 od3 ea0 ea1 ea2 ea3 la0 la1 la2 la3 vref nbias vmid vdd_rx vddq vss
xesd pad vddq vss pad_esd
xdrv pad pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xrx pad p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 t0a t1a t0b t1b s0 s1 s2 s3 rst rclk ev0 ev1 ev2 ev3 od0 od1 od2 od3 ea0 ea1 ea2 ea3 la0 la1 la2 la3 vref nbias vmid vdd_rx vss rx_slice

* wire loads
cw_pad pad vss 30f  $ wire load, pad net across the esd clamps, the twelve legs and the receiver
.ends dq_slice
