.subckt slicer inp inn clk outp outn sn sp vdd vss
bdiff diff vss v = v(inp, inn) > 0 ? 1 : 0
adiff [diff clk] [ddiff dclk] adc
add ddiff dclk null null q qb dff
aout [q qb] [outp outn] dac
.model adc adc_bridge(in_low=0.5 in_high=0.5)
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends slicer
