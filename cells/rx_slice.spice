.subckt rx_slice pad p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 t0a t1a t0b t1b s0 s1 s2 s3 rst rclk ev0 ev1 ev2 ev3 od0 od1 od2 od3 ea0 ea1 ea2 ea3 la0 la1 la2 la3 vref nbias vmid vdd vss

* receiver and delay taps
* The byte's bias and vref_dac sit in the parent, shared by eight receivers, and each receiver filters both
* so that its own kick reaches neither the dac nor its neighbours.
xfilter vref nbias vref_rx nbias_rx vss rx_filter
xrx pad vref_rx vss tap_e nbias_rx vdd vss rx_amp
xline tap_e tap_c tap_l t0a t1a t0b t1b vdd vss delay_line

* slicers
xeven tap_c vmid ck even evenb even_sn even_sp vdd vss slicer
xodd tap_c vmid ckb odd oddb odd_sn odd_sp vdd vss slicer
xedge tap_e tap_l vmid ck early late vdd vss slicer_pair

* clocks
xmux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 s0 s1 s2 s3 rst ck ckb vdd vss phase_mux
xdiv ck rst rclk vdd vss div4

* deserialisers
xdes_even even ck rclk ev0 ev1 ev2 ev3 vdd vss deser4
xdes_odd odd ckb rclk od0 od1 od2 od3 vdd vss deser4
xdes_early early ck rclk ea0 ea1 ea2 ea3 vdd vss deser4
xdes_late late ck rclk la0 la1 la2 la3 vdd vss deser4

* wire loads
cw_p0 p0 vss 15f
cw_p1 p1 vss 15f
cw_p2 p2 vss 15f
cw_p3 p3 vss 15f
cw_p4 p4 vss 15f
cw_p5 p5 vss 15f
cw_p6 p6 vss 15f
cw_p7 p7 vss 15f
cw_p8 p8 vss 15f
cw_p9 p9 vss 15f
cw_p10 p10 vss 15f
cw_p11 p11 vss 15f
cw_p12 p12 vss 15f
cw_p13 p13 vss 15f
cw_p14 p14 vss 15f
cw_p15 p15 vss 15f
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_rclk rclk vss 20f
.ends rx_slice
