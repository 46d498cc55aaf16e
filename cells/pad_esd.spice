.subckt pad_esd pad vddq vss

* grounded-gate clamps to both rails
xclamp_n pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=6 mult=6 ad=10 as=10 pd=22 ps=22 $ six 10 um fingers, 1 um drain ballast each
xclamp_p pad vddq vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=6 mult=6 ad=10 as=10 pd=22 ps=22 $ same fingers, drain junction is the diode to vddq

* pad metal
xcp pad vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ stands for the pad plate, tops up to 200 ff at 0.5 vddq
.ends pad_esd
