.subckt pad_esd pad vddq vss

* clamps to both rails
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=76 $ four 7.5 x 2 um stripes, long junction edge for the discharge current
xdp pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=76 $ same stripes as the n diode

* pad metal
xcp pad vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ stands for the pad plate, tops up to 200 ff
.ends pad_esd
