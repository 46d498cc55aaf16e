.subckt rx_amp inp inn boost_ref out nbias vdd vss
bgain stage vss v = 0.9 * (1 + tanh(20 * v(inp, inn)))
rpole stage out 1k
cpole out vss 60f
.ends rx_amp
