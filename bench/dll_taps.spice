.subckt dll_taps p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vss params: tdll=0 vhigh=1.8

* taps, a 575 ps top between 50 ps edges gives 50% duty at mid-swing
vtap0 src0 vss pulse(0 {vhigh} {tdll + 0*78.125p} 50p 50p 575p 1.25n)
vtap1 src1 vss pulse(0 {vhigh} {tdll + 1*78.125p} 50p 50p 575p 1.25n)
vtap2 src2 vss pulse(0 {vhigh} {tdll + 2*78.125p} 50p 50p 575p 1.25n)
vtap3 src3 vss pulse(0 {vhigh} {tdll + 3*78.125p} 50p 50p 575p 1.25n)
vtap4 src4 vss pulse(0 {vhigh} {tdll + 4*78.125p} 50p 50p 575p 1.25n)
vtap5 src5 vss pulse(0 {vhigh} {tdll + 5*78.125p} 50p 50p 575p 1.25n)
vtap6 src6 vss pulse(0 {vhigh} {tdll + 6*78.125p} 50p 50p 575p 1.25n)
vtap7 src7 vss pulse(0 {vhigh} {tdll + 7*78.125p} 50p 50p 575p 1.25n)
vtap8 src8 vss pulse(0 {vhigh} {tdll + 8*78.125p} 50p 50p 575p 1.25n)
vtap9 src9 vss pulse(0 {vhigh} {tdll + 9*78.125p} 50p 50p 575p 1.25n)
vtap10 src10 vss pulse(0 {vhigh} {tdll + 10*78.125p} 50p 50p 575p 1.25n)
vtap11 src11 vss pulse(0 {vhigh} {tdll + 11*78.125p} 50p 50p 575p 1.25n)
vtap12 src12 vss pulse(0 {vhigh} {tdll + 12*78.125p} 50p 50p 575p 1.25n)
vtap13 src13 vss pulse(0 {vhigh} {tdll + 13*78.125p} 50p 50p 575p 1.25n)
vtap14 src14 vss pulse(0 {vhigh} {tdll + 14*78.125p} 50p 50p 575p 1.25n)
vtap15 src15 vss pulse(0 {vhigh} {tdll + 15*78.125p} 50p 50p 575p 1.25n)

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
