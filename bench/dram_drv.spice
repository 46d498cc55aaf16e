.subckt dram_drv in pad vss
rdrv in pad 34
* pad and esd
cpad pad vss 200f
.ends
