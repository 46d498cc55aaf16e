.subckt byte pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 dqs_t dqs_c dqs v0 v1 v2 v3 v4 v5 t0a t1a t0b t1b ck vdd vddq vss

* references
xbias vmid vhalfq nbias vdd vddq vss bias
xvref vref v0 v1 v2 v3 v4 v5 vddq vss vref_dac

* dq bit 0
xesd0 pad0 vddq vss pad_esd
xdrv0 pad0 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter0 vref nbias vref_rx0 nbias_rx0 vss rx_filter
xrx0 pad0 vref_rx0 vss tap_e0 nbias_rx0 vdd vss rx_amp
xline0 tap_e0 tap_c0 tap_l0 t0a t1a t0b t1b vdd vss delay_line
xedge0 tap_e0 tap_l0 vmid ck early0 late0 vdd vss slicer_pair

* dq bit 1
xesd1 pad1 vddq vss pad_esd
xdrv1 pad1 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter1 vref nbias vref_rx1 nbias_rx1 vss rx_filter
xrx1 pad1 vref_rx1 vss tap_e1 nbias_rx1 vdd vss rx_amp
xline1 tap_e1 tap_c1 tap_l1 t0a t1a t0b t1b vdd vss delay_line
xedge1 tap_e1 tap_l1 vmid ck early1 late1 vdd vss slicer_pair

* dq bit 2
xesd2 pad2 vddq vss pad_esd
xdrv2 pad2 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter2 vref nbias vref_rx2 nbias_rx2 vss rx_filter
xrx2 pad2 vref_rx2 vss tap_e2 nbias_rx2 vdd vss rx_amp
xline2 tap_e2 tap_c2 tap_l2 t0a t1a t0b t1b vdd vss delay_line
xedge2 tap_e2 tap_l2 vmid ck early2 late2 vdd vss slicer_pair

* dq bit 3
xesd3 pad3 vddq vss pad_esd
xdrv3 pad3 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter3 vref nbias vref_rx3 nbias_rx3 vss rx_filter
xrx3 pad3 vref_rx3 vss tap_e3 nbias_rx3 vdd vss rx_amp
xline3 tap_e3 tap_c3 tap_l3 t0a t1a t0b t1b vdd vss delay_line
xedge3 tap_e3 tap_l3 vmid ck early3 late3 vdd vss slicer_pair

* dq bit 4
xesd4 pad4 vddq vss pad_esd
xdrv4 pad4 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter4 vref nbias vref_rx4 nbias_rx4 vss rx_filter
xrx4 pad4 vref_rx4 vss tap_e4 nbias_rx4 vdd vss rx_amp
xline4 tap_e4 tap_c4 tap_l4 t0a t1a t0b t1b vdd vss delay_line
xedge4 tap_e4 tap_l4 vmid ck early4 late4 vdd vss slicer_pair

* dq bit 5
xesd5 pad5 vddq vss pad_esd
xdrv5 pad5 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter5 vref nbias vref_rx5 nbias_rx5 vss rx_filter
xrx5 pad5 vref_rx5 vss tap_e5 nbias_rx5 vdd vss rx_amp
xline5 tap_e5 tap_c5 tap_l5 t0a t1a t0b t1b vdd vss delay_line
xedge5 tap_e5 tap_l5 vmid ck early5 late5 vdd vss slicer_pair

* dq bit 6
xesd6 pad6 vddq vss pad_esd
xdrv6 pad6 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter6 vref nbias vref_rx6 nbias_rx6 vss rx_filter
xrx6 pad6 vref_rx6 vss tap_e6 nbias_rx6 vdd vss rx_amp
xline6 tap_e6 tap_c6 tap_l6 t0a t1a t0b t1b vdd vss delay_line
xedge6 tap_e6 tap_l6 vmid ck early6 late6 vdd vss slicer_pair

* dq bit 7
xesd7 pad7 vddq vss pad_esd
xdrv7 pad7 pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss driver
xfilter7 vref nbias vref_rx7 nbias_rx7 vss rx_filter
xrx7 pad7 vref_rx7 vss tap_e7 nbias_rx7 vdd vss rx_amp
xline7 tap_e7 tap_c7 tap_l7 t0a t1a t0b t1b vdd vss delay_line
xedge7 tap_e7 tap_l7 vmid ck early7 late7 vdd vss slicer_pair

* strobe receiver
* Its tail is the ninth on nbias. It has no vref, so its filter's vref half is tied off.
xfilter_s vss nbias spare_s nbias_rx_s vss rx_filter
xrx_s dqs_t dqs_c dqs_c dqs nbias_rx_s vdd vss rx_amp

* wire loads
cw_pad0 pad0 vss 30f  $ wire load, pad net across the esd clamps, the twelve legs and the receiver
cw_pad1 pad1 vss 30f
cw_pad2 pad2 vss 30f
cw_pad3 pad3 vss 30f
cw_pad4 pad4 vss 30f
cw_pad5 pad5 vss 30f
cw_pad6 pad6 vss 30f
cw_pad7 pad7 vss 30f
cw_ck ck vss 20f
cw_vref vref vss 20f  $ wire load, about 200 um of met3 to the eight filters
cw_nbias nbias vss 20f
.ends byte
