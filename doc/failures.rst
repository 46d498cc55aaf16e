Design failures
===============

Each failure met while the slice was designed, with its cause and fix. Figures are from scratch
simulations of the block named, with the kit's models and the same ngspice start-up settings as
sign-off.

Channels
--------

Skin and dielectric fit weighted on two corners
   The first fit of the ladder branches left 33% error in the loss shape. Cause: a rough
   non-negative fit. Fix: a least-squares fit on relative error, with corners from 80 MHz to
   15 GHz, in which every branch value came out positive.

Too little delay in the T line
   With 25 ps of line L and C per section, the sections alone added 320 ps (short) and 570 ps
   (long) and the return loss at 1.6 GHz fell to 14.7 dB. Cause: the skin inductance and the
   dielectric capacitance add to the line's own L and C. Fix: 10 ps of line L and C per section,
   so that the T line carries 227 ps and 459 ps of the delay.

Operating point fails with KLU
   A lane deck with the channels found no operating point under KLU (gmin and source stepping
   both failed). Cause: the ideal T lines give KLU's operating point no DC path to ground at
   their internal nodes. Fix: rshunt=1e9 in every deck that holds a channel.

Driver and pad
--------------

Pad capacitance of 4 pF
   The first legs used 0.69 um by 15 um poly units and 1 um and 2 um fingers, so each leg that
   was off still hung about 420 fF on the pad. Fix: the narrowest poly (w = 0.35 um) and
   half-size fingers, which brought the pad to 1.04 pF with ODT on.

Slow ODT turn-on
   ODT took 565 ps (0.9 UI) to turn on at ss. Cause: minimum gates on the large code bits and a
   weak OR gate. Fix: larger gates for bits 5 and 6 and for the OR, and lighter fingers (392 ps).

Lane too slow with twenty legs
   The read lane holds twenty legs (twelve in the DQ driver and four ODT legs on each DQS pin).
   With a NAND and an inverter in front of every finger, the legs alone took 672 and 504
   transistors, each evaluated at every time point, and needed about six Newton iterations a
   point. Fix: lean legs. The pull-down leg is a ballast, one wide enable transistor and seven
   code fingers whose gates take the code bits directly (12 transistors). The pull-up leg gates
   each finger with a three-transistor NAND sharing one foot device (29 transistors). The driver
   fell from 684 to 258 transistors and its pad capacitance from 841 fF to 635 fF at tt.

Enable at the rail
   A first lean leg with the enable next to the rail put 1.5 to 2.3 pF on the pad, because an off
   leg's code fingers and the enable's drain all swing with the pad. Fix: the pull-down enable
   sits between the ballast and the code fingers, and the pull-up gates its fingers directly.

Nonlinear leg with a small enable
   With the enable between ballast and fingers, a small enable gave 547 Ohm small-signal at
   0.5 VDDQ on the pull-up and 1241 Ohm at 0.8 VDDQ on the pull-down, because the drop across the
   fingers lifts the enable's source towards saturation. Fix: a 70 um low-threshold enable on the
   pull-down with a ballast of over half the leg, and no series enable on the pull-up.

Leg table not monotonic under mismatch
   One mismatch sample broke monotonicity at code 63 to 64 (pull-up) and 31 to 32 (pull-down).
   Cause: the kit scales a device's mismatch by its mult parameter and not by the instance m, so
   a group of 64 fingers drew the deviation of a single finger. Fix: mult equal to m on every
   multiplied device.

Receiver
--------

Slow first receiver
   With PMOS diode loads in the first stage the delay was 300 to 450 ps and the PRBS crossing
   spread 72 to 88 ps at ss. The diode nodes drifted towards cut-off and the output node was
   heavy. A bleed current and smaller devices brought the spread to 15 to 24 ps.

Offset from small PMOS loads
   PMOS loads of 1.2 um by 0.15 um gave 16 mV of offset sigma with a first-stage gain near 2.
   Fix: res_high_po loads in the first stage and a second gain stage.

Offset and duty error from the output mirror
   The second stage's NMOS mirror at 1 um by 0.15 um gave up to 23 mV of offset and 0.15 UI of
   duty-cycle error under mismatch. A 1.5 um by 0.3 um mirror cut the worst offset to 15.5 mV.
   The duty-cycle error under mismatch is still open (see the datasheet).

Mismatch that scratch runs did not show
   A sample that gave 22.9 mV of offset under sign-off gave 0.35 mV in a scratch deck. Cause:
   without ngbehavior=hsa in the start-up file each device does not draw its own mismatch. Fix:
   scratch runs use the same start-up file as sign-off.

Delay line
----------

Cell B too slow at ss
   The second cell's input is the slower tap C edge, so it runs about 20% slower than the first.
   With a 1.4 um by 0.7 um second inverter, code 0 gave 0.274 to 0.29 UI at ss. Fix: a
   2.4 um by 1.2 um second inverter and larger output loads (0.246 UI at code 0).

Loads on the inner node only
   At code 3 at tt the falling edge took 0.41 UI and the rising edge 0.24 UI, because an NMOS
   switch passes a high level poorly. Fix: switched loads on both nodes.

Cell B's table depends on cell A's code
   Cell A's switched loads reshape the tap C edge and move cell B by up to 0.027 UI. Fix: the
   delay bench measures cell B's table behind cell A at its chosen code.

Phase selector
--------------

Single-level 16:1 mux too slow to switch
   A tristate mux node carried about 50 fF, so the select switched 680 ps after the selected tap
   fell at tt, outside the 78 to 547 ps window. Fix: a two-level pass-gate tree split on the Gray
   code, the retime clock taken from the mux node, and the one-hot lines retimed after the decode.

Retime latch back-drove the decode
   A pass-gate latch fed by minimum decode gates pushed its state back through the open gate, so
   every enable stayed high. Fix: a clocked NMOS set/reset latch with weak keepers.

Duty cycle of ck and ckb
   ck and ckb rose 25 to 29 ps slower than they fell, so a down step gave ckb a 519 ps high pulse.
   Fix: wider output PMOS (rise and fall now within 6 ps).

Skew from unequal loads
   ck drives slicer_pair, div4 and two more deserialisers than ckb, which gave 11 to 14 ps of
   skew at every corner. Fix: a gate-load trim on ckb that matches the lane's loads.

Skew under mismatch
   One sample reached 0.0212 UI. Cause: the first driver NMOS (2 um by 0.15 um) with a slow input
   edge from the pass gates, at 0.2 ps per mV. Fix: 4 um by 0.3 um and a rebalanced output PMOS
   (worst sample 0.0112 UI).

Bench skipped a code
   The phase bench held each code for one ck period, so a select landing in the synchroniser's
   aperture let the mux jump from 13 to 11 and gave a 454 ps pulse. The circuit was not at fault.
   Fix: each code is held a period plus two 60 ps apertures, and the arrival still sweeps all
   sixteen positions in each direction.

Slicers and deserialiser
------------------------

Slow first slicer
   300 ps at tt and 380 ps at ss. The StrongARM was weak at a VDD/2 common mode, and the SR
   latch's second output waited for the first. Fix: low-threshold input pair and latch NMOS, a
   larger tail, and direct pull-downs through an inverter from the StrongARM's outputs.

Hysteresis
   A plus and minus 2 mV alternating input stopped flipping the outputs at ff. The standard
   threshold set PMOS turned on while both StrongARM outputs fell and kicked back into the
   latch. Fix: high-threshold set PMOS and the set NMOS at the ground end of the stack.

Incomplete precharge
   The StrongARM's output nodes reached only 0.74 VDD before evaluation, because they recharge
   the internal nodes through the latch NMOS. Fix: 0.84 um precharge PMOS.

deser4 load setup
   The odd deserialiser's load setup window was 124 ps at ff, because the shift flop's output
   fell 70 to 110 ps later than it rose. Fix: a wider slave PMOS, a stronger output inverter and
   four inverters of rclk delay (179 ps).

Load edge too late in the lean deser4
   With a 1 um long load-delay inverter the load edge came 640 ps after ck at tt, leaving 91 ps
   of even-load hold window. With 0.5 um it left 132 ps at ss, because the load edge is all gate
   delay and moves from 362 ps at ff to 638 ps at ss. Fix: L = 0.42 um, which centres the edge so
   that the ss hold and ff setup margins are about equal, and a wider shift slave PMOS.

Dynamic q disturbed without a load
   A low q with only junction capacitance was pulled to -0.17 V by charge from the slave's inner
   nodes. With the lane's gate load the disturbance stays under 0.1 V. q must drive gates only.

Lane
----

Vref code from a median split
   The first Vref procedure split the samples at the pad eye's centre at their median. PRBS7 has
   64 ones and 63 zeros, so the lowest one fell among the zeros and the chosen level sat 170 mV
   above the eye's middle, where the eye is 0.14 UI wide. Fix: the samples are aligned to the
   sent sequence, and the level is midway between the lowest sent one and the highest sent zero.

Lane far too slow with trapezoidal integration
   A lane deck took 21 Newton iterations a time point at the start, with many rejected points.
   Fix: Gear integration (two iterations a point) and the KLU solver, which halves the time of
   each iteration. With the default tolerances the lane still took 7 to 14 iterations a point
   once data moved. reltol = 5e-3, abstol = 1e-10 A and vntol = 10 uV bring it near 3.

ESD diodes slowed the lane
   With the kit's ESD diodes on the pads, the lane needed 5 to 7 Newton iterations a time point
   once data moved, against about 3 with the same pads as plain capacitors, because reflections
   swing the pad past the rails and the diodes' exponential turn-on. Fix: grounded-gate NMOS and
   PMOS clamps (six 10 um fingers each), whose drain junctions are the diodes to the rails, with
   the pad plate resized for 200.6 fF at 0.5 VDDQ at tt (223 fF at ss, 175 fF at ff, simulated).

Strobe termination legs on a weak enable net
   With the four ODT legs of each DQS pin instantiated straight on the lane's odt_on net, which is
   fed through 1 kOhm, the lane needed 12 to 16 Newton iterations a time point even while every
   node stood still, against 2.4 without the strobe path. Fix: each DQS pin carries a whole
   driver in ODT mode, as the silicon will, so its legs' enable is buffered inside the driver
   (4 iterations a point, and a 2 ns stretch fell from 72 s to 10 s).
