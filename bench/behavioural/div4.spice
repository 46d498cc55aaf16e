.subckt div4 ck rst rclk vdd vss
aclk [ck rst] [dck drst] adc
afirst second_b dck null drst first first_b dff
asecond first dck null drst second second_b dff
aout [first] [rclk] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9)
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends div4
