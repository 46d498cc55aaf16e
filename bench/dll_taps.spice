.subckt dll_taps p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vss params: tdll=0 vhigh=1.8

* Taps cross mid-swing at tdll + k * 78.125 ps + 25 ps and 625 ps later, with a 50 ps ramp's slope
* (tanh gain 1.25n / (pi * 50p)). They are smooth because a pulse source sets two breakpoints a period,
* after each of which the step restarts small. Each tap holds its low level until its first low point.
btap0 src0 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 0*78.125p + 25p - 312.5p})) - ({tdll + 0*78.125p + 25p})))))
btap1 src1 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 1*78.125p + 25p - 312.5p})) - ({tdll + 1*78.125p + 25p})))))
btap2 src2 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 2*78.125p + 25p - 312.5p})) - ({tdll + 2*78.125p + 25p})))))
btap3 src3 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 3*78.125p + 25p - 312.5p})) - ({tdll + 3*78.125p + 25p})))))
btap4 src4 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 4*78.125p + 25p - 312.5p})) - ({tdll + 4*78.125p + 25p})))))
btap5 src5 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 5*78.125p + 25p - 312.5p})) - ({tdll + 5*78.125p + 25p})))))
btap6 src6 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 6*78.125p + 25p - 312.5p})) - ({tdll + 6*78.125p + 25p})))))
btap7 src7 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 7*78.125p + 25p - 312.5p})) - ({tdll + 7*78.125p + 25p})))))
btap8 src8 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 8*78.125p + 25p - 312.5p})) - ({tdll + 8*78.125p + 25p})))))
btap9 src9 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 9*78.125p + 25p - 312.5p})) - ({tdll + 9*78.125p + 25p})))))
btap10 src10 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 10*78.125p + 25p - 312.5p})) - ({tdll + 10*78.125p + 25p})))))
btap11 src11 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 11*78.125p + 25p - 312.5p})) - ({tdll + 11*78.125p + 25p})))))
btap12 src12 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 12*78.125p + 25p - 312.5p})) - ({tdll + 12*78.125p + 25p})))))
btap13 src13 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 13*78.125p + 25p - 312.5p})) - ({tdll + 13*78.125p + 25p})))))
btap14 src14 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 14*78.125p + 25p - 312.5p})) - ({tdll + 14*78.125p + 25p})))))
btap15 src15 vss v = ({vhigh/2}) * (1 + tanh(({1.25n/(pi*50p)}) * sin(({2*pi/1.25n}) * (max(time, ({tdll + 15*78.125p + 25p - 312.5p})) - ({tdll + 15*78.125p + 25p})))))

* source impedance
rtap0 src0 p0 200
rtap1 src1 p1 200
rtap2 src2 p2 200
rtap3 src3 p3 200
rtap4 src4 p4 200
rtap5 src5 p5 200
rtap6 src6 p6 200
rtap7 src7 p7 200
rtap8 src8 p8 200
rtap9 src9 p9 200
rtap10 src10 p10 200
rtap11 src11 p11 200
rtap12 src12 p12 200
rtap13 src13 p13 200
rtap14 src14 p14 200
rtap15 src15 p15 200
.ends dll_taps
