.subckt deser4 d ck rclk q0 q1 q2 q3 vdd vss
ain [d ck rclk] [dd dck drclk] adc
aneg dck dckb inv
adel drclk dload buf
a3 dd dckb null null s3 s3b dff
a2 s3 dckb null null s2 s2b dff
a1 s2 dckb null null s1 s1b dff
a0 s1 dckb null null s0 s0b dff
al0 s0 dload null null l0 l0b dff
al1 s1 dload null null l1 l1b dff
al2 s2 dload null null l2 l2b dff
al3 s3 dload null null l3 l3b dff
aout [l0 l1 l2 l3] [q0 q1 q2 q3] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model buf d_buffer(rise_delay=400p fall_delay=400p)
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends deser4
