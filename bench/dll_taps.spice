.subckt dll_taps p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd_dll vss params: tdll=0 vhigh=1.8 tdrv=24p

* Taps cross mid-swing at tdll + k * 78.125 ps + 25 ps and 625 ps later. The sources ahead of the
* drivers cross tdrv earlier and inverted, with a 50 ps ramp's slope (tanh gain 1.25n / (pi * 50p)),
* and tdrv is the drivers' delay into a slice's tap line at tt. They are smooth because a pulse source
* sets two breakpoints a period, after each of which the step restarts small. Each tap holds its low
* level until its first low point, so each source holds its high level.
btap0 src0 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 0*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 0*78.125p + 25p - tdrv})))))
btap1 src1 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 1*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 1*78.125p + 25p - tdrv})))))
btap2 src2 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 2*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 2*78.125p + 25p - tdrv})))))
btap3 src3 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 3*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 3*78.125p + 25p - tdrv})))))
btap4 src4 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 4*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 4*78.125p + 25p - tdrv})))))
btap5 src5 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 5*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 5*78.125p + 25p - tdrv})))))
btap6 src6 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 6*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 6*78.125p + 25p - tdrv})))))
btap7 src7 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 7*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 7*78.125p + 25p - tdrv})))))
btap8 src8 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 8*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 8*78.125p + 25p - tdrv})))))
btap9 src9 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 9*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 9*78.125p + 25p - tdrv})))))
btap10 src10 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 10*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 10*78.125p + 25p - tdrv})))))
btap11 src11 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 11*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 11*78.125p + 25p - tdrv})))))
btap12 src12 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 12*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 12*78.125p + 25p - tdrv})))))
btap13 src13 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 13*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 13*78.125p + 25p - tdrv})))))
btap14 src14 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 14*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 14*78.125p + 25p - tdrv})))))
btap15 src15 vss v = ({vhigh/2}) * (1 - tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 15*78.125p + 25p - tdrv - 312.5p})) - ({tdll + 15*78.125p + 25p - tdrv})))))

* tap drivers
xdrv0_p p0 src0 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58  $ about 180 ohm at the rail at tt, wide so that the selected tap keeps its duty at ss and 0 C
xdrv0_n p0 src0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 175 ohm at the rail at tt
xdrv1_p p1 src1 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv1_n p1 src1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv2_p p2 src2 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv2_n p2 src2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv3_p p3 src3 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv3_n p3 src3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv4_p p4 src4 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv4_n p4 src4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv5_p p5 src5 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv5_n p5 src5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv6_p p6 src6 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv6_n p6 src6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv7_p p7 src7 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv7_n p7 src7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv8_p p8 src8 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv8_n p8 src8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv9_p p9 src9 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv9_n p9 src9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv10_p p10 src10 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv10_n p10 src10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv11_p p11 src11 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv11_n p11 src11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv12_p p12 src12 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv12_n p12 src12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv13_p p13 src13 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv13_n p13 src13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv14_p p14 src14 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv14_n p14 src14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv15_p p15 src15 vdd_dll vdd_dll sky130_fd_pr__pfet_01v8 l=0.15 w=21 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdrv15_n p15 src15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends dll_taps
