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

Pull-down leg range off centre
   At ss the pull-down needed code 102 of 127 for 240 Ohm and reached only 225.6 Ohm at full code,
   so the crossing lay outside the inner 80% of the range and a leg 6.4% weak had no code left.
   Cause: the ballast and enable make about 162 Ohm of the leg at ss and leave the code slices only
   78 Ohm, while ff needed code 40. Fix: eight always-on slices behind the enable, which move the
   range down by eight codes (94 at ss, 32 at ff) with the same LSB and no added pad capacitance.
   A ballast about 9 Ohm smaller would also centre the range, but it raises the LSB at ff to about
   1.44% against 1.31%.

Pull-up leg range high
   The pull-up needed code 98 at ss and 57 at ff, inside the inner 80% but well above the middle.
   Four always-on slices centred it but added 7 fF to the pad, because the pull-up has no series
   enable. Fix: poly units shortened from 4.5 um to 3.0 um (codes 84 at ss and 49 at ff), which
   also take 2 fF off the pad. The LSB at ff rises from 1.12% to 1.33%.

Leg table not monotonic under mismatch
   One mismatch sample broke monotonicity at code 63 to 64 (pull-up) and 31 to 32 (pull-down).
   Cause: the kit scales a device's mismatch by its mult parameter and not by the instance m, so
   a group of 64 fingers drew the deviation of a single finger. Fix: mult equal to m on every
   multiplied device.

ZQ calibration
--------------

Comparator offset from kickback
   The first zq_cal flipped four codes late on the pad at tt without mismatch, an offset of 11 mV.
   Cause: the slicer kicks its inputs by about 100 mV at the clock edge, the selected input also
   carried the closed gate of the other node, and the pad and vhalfq take the charge back at
   different rates. Fix: an open gate on the reference side to match the load, and about 100 fF of
   MIM capacitance at each slicer input. The comparator now switches within one code step of vhalfq
   at every corner.

Comparator offset under mismatch
   With the slicer alone as comparator, 8 mismatch samples at tt gave an offset sigma of 11.7 mV,
   which moved Ron by -3.3% to +3.9% and exceeded the budget's 2% line for comparator offset and
   vhalfq in 5 of them. A 3 sigma offset would take Ron about 8% off. Fix: a resistor-loaded NMOS
   preamplifier (pair 10 um by 1 um, gain 8.6 to 10.9) between the input steering and the slicer,
   with its own bias switched off by en. Ten samples at tt now give an offset sigma of 2.55 mV and
   Ron within -0.9% and +1.4%.

Comparator valid always high
   zq_cal took valid as the NAND of the slicer's outputs. Those come from a NAND SR latch, so they
   are complementary from the first decision on and hold through precharge, and valid stayed high
   in every cycle. It did not mark a fresh decision, and a comparator that stopped clocking would
   keep it high, so zq_fsm's time-out could not see a stuck comparator. Fix: the slicer brings out
   its StrongARM nodes sn and sp, and valid is their NAND through a matched pair of inverters, a NOR
   and an inverter, so both nodes see the same load. valid is now low in precharge and rises 0.21
   to 0.30 ns after each clock edge at tt, and the zq bench fails any cycle that breaks this.

ZQ bench cycle too short
   A 2 ns comparator cycle read the inner node 2 mV off at pull-up code 64. Cause: a pull-up bit
   turns off through its 0.42 um idle PMOS, which charges the finger gates over several ns. A 12 ns
   cycle read within 0.1 mV of a 30 ns cycle. Fix: a 15 ns cycle with 11 ns of settling.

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
   duty-cycle error under mismatch. A 1.5 um by 0.3 um mirror cut the worst offset to 15.5 mV but
   left the duty-cycle error at -0.039 to +0.149 UI in ten samples at tt (standard deviation
   0.056 UI). Cause: the second stage turned its differential current into one node through a
   PMOS mirror and a PMOS-to-NMOS mirror of small devices at about 30 uA. That node slewed for about
   120 ps, and every percent of imbalance between the two mirrored currents moved one edge against
   the other. Two 0.42 um by 0.15 um NMOS at 20 uA differ by 89 mV rms in Vgs in the kit's mismatch
   model. Fix: no mirror sets an edge. Resistor-loaded stages feed two inverters whose outputs are
   blended, and every device that decides an edge is at least 1.5 um wide. Ten samples at tt now
   span -0.0277 to +0.0287 UI.

Duty error from the input tail
   Without mismatch the first stage left +0.02 to +0.03 UI of duty-cycle error on DQ and none on the
   strobe. With an ideal tail current source a candidate read 0.000 UI at tt, and 8 fF on that
   ideal tail brought back 0.0155 UI. Cause: the tail node's capacitance. A rising pad pulls the
   tail up through the input device, while a falling pad waits for the tail source. The strobe's two
   inputs move in opposite directions, so their charges cancel. Fix: two 32 fF MIM capacitors from
   the inputs to the tail, which carry the tail with the input common mode.

Vref kicked by the receiver's tail
   On the long channel the Vref node rippled 32.9, 31.0 and 35.0 mV peak to peak at tt, ss and ff,
   and at the bit centres it sat 15.6 mV higher under a 1 than under a 0. No row saw it, because the
   lane measured its eye about the mean Vref, and the rx bench fed Vref from an ideal source through
   1 kOhm, where it swung 87.6 mV and read a duty-cycle error of -0.0081 UI against -0.0001 UI with
   the real DAC. Cause: the reference-side bootstrap capacitor tied the tail, which swings 0.305 to
   0.795 V with the pad's common mode, to Vref, and the ladder (about 18.5 kOhm at mid code with
   0.8 pF) cannot hold a node against that. A byte puts eight such tails on one DAC and nine on one
   nbias. Fix: in the DQ receiver that capacitor goes to vss at the same size (rx_amp's boost_ref
   port), which loads the tail as before, and each receiver takes Vref and nbias through a filter
   of its own (rx_filter, about 57 kOhm and 4 pF on Vref). The byte bench holds eight receivers on
   one DAC and one bias in three patterns, and the rx bench takes Vref from the DAC through the
   filter.

Byte bench out of memory
   In the first CI run with the byte bench (clean clone of commit f25a592) its ss corner stopped with
   ngspice killed by the kernel's out-of-memory handler. Cause: the bench ran its three patterns side
   by side, and with three corners at once nine byte decks of about 2.8 GB each exceeded the
   machine's 24 GB. Fix: the patterns run one after another, so at most three byte decks, one a
   corner, run at once.

Second stage centred off the trip point at cold ss
   At ss and 0 °C the receiver's duty-cycle error reached 0.0599 UI (0.0346 UI on the strobe
   receiver), and 7 of 10 mismatch samples fell outside 0.03 UI. Cause: the second stage set its
   output centre with resistors alone, so the centre followed the tail current and the resistors
   and not the inverters that read it. The converting inverter trips at 0.798 V there while the
   outputs centred at 0.849 V, and the blend averages the two paths only while the gap is small.
   Fix: each output is tied through a resistor equal to its load to a replica of the converting
   inverters (two stacked, input tied to output), so half of the centre tracks the trip. The gap at
   ss and 0 °C fell to +14 mV and the duty-cycle error to 0.0224 UI. A follower driven by the
   replica had no headroom below the top node, and stronger tracking pulled the soft replica node
   up at cold ss, so both were dropped.

Mismatch draws follow the netlist order
   The same receiver with the replica placed before the conversion stage missed the duty-cycle
   mismatch row at tt (0.0339 UI in one sample), while the committed order met it. Cause: ngspice
   draws each device's mismatch in netlist order, so a device inserted in the middle of a
   subcircuit changes the draws of every device after it. The new devices stand at the end of the
   subcircuit, so the old devices keep their draws and the samples compare one to one. This makes
   the comparison fair and the row no safer.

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

Interval read as the mean of two edges
   The delay bench printed each cell's interval as the mean of its rising and falling delays and
   chose the trim on that mean, so a rising 0.20 UI with a falling 0.30 UI read as 0.25 UI. No test
   checked that cell B's table came from cell B's column. Fix: the interval is the worse edge, the
   one farther from 0.25 UI, and the trim takes the code whose worse edge lies nearest 0.25 UI. The
   model uses the same rule. At ss cell B now reads 0.2278 UI where the mean read 0.2458 UI.

Cell B's table depends on cell A's code
   Cell A's switched loads reshape the tap C edge and move cell B by up to 0.027 UI. Fix: the
   delay bench measures cell B's table behind cell A at its chosen code.

No code to spare at the slow and fast corners
   Cell B sat at code 0 at ss (0.2732 UI) and cell A at code 3 at ff, so a sample off the typical
   could leave the window with no code left to take it back. Cause: cell B's input is cell A's
   output, which rose in 75 to 140 ps at tt against 39 ps at tap E, and the slower edge made cell B
   0.03 to 0.07 UI longer than cell A at the same code. With the two tables a code step apart, both
   could not be centred with four codes. Fix: a poly resistor in front of cell A (2.95 kOhm at tt)
   that slows its input edge as cell A slows cell B's, so that the two differ by at most 0.012 UI
   at codes 0 to 2 and 0.019 UI at code 3. The inverters were widened to 1.5/2.9 um and 1.4/2.9 um
   for a shorter fixed delay, bit 0 got narrower switches and smaller loads, and bit 1 longer
   loads. Both cells now take code 1 at ss and code 2 at tt and ff. The line draws about 115 uW
   more at tt at the chosen codes.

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
   skew at every corner. Fix: a gate-load trim on ckb that matches the lane's loads. The trim
   drew about 0.1 mW at tt, so it was later replaced by a ckb output stage scaled to its own load
   (0.6 of ck's) behind a first stage of ck's gate area, which gave 0.0034, 0.0015 and 0.0047 UI at
   tt, ss and ff (phase bench of ``.ci/run`` on a clean clone of commit 2af525a).

Skew under mismatch
   One sample reached 0.0212 UI. Cause: the first driver NMOS (2 um by 0.15 um) with a slow input
   edge from the pass gates, at 0.2 ps per mV. Fix: 4 um by 0.3 um and a rebalanced output PMOS
   (worst sample 0.0112 UI).

Edges placed at the nearest code
   The phase bench took each ck edge's code from the edge's own position, rounded to the nearest
   step, and removed the mean of the deviations before taking the INL. An edge one step off its
   code therefore read as the next code with no error. Codes 5 and 6 swapped read 4e-15 UI of INL,
   and every code one step late read 3e-15 UI. Fix: each edge carries the code that the bench's
   select schedule applied, edges that the synchroniser may or may not have taken are left out, and
   each code's position is taken against the code-0 edge plus its code steps, with no mean removed.
   A swapped pair now reads 0.1346 UI and a one-step slip 0.125 UI. The INL at tt moved from
   0.0008 UI to 0.0019 UI.

Lock-up at power-up
   In one of four mismatch samples at ss and 0 C the selector never produced a ck edge. Its
   operating point held no group enable high, the mux node floated at 0.853 V, and the retime
   latches, which are clocked only by ck, never opened. Fix: two four-input NOR gates detect the
   state with no tap and no group enabled, and each drives a minimum NMOS that pulls the ck and ckb
   mux nodes low only in that state, so the latches open and load a valid code. The same sample now
   starts on code 0. A static weak pull-down was tried first and dropped, because it added 26 ps to
   the mux delay at tt and cut the shortest pulse at ss and 0 C to 486.6 ps.

Bench skipped a code
   The phase bench held each code for one ck period, so a select landing in the synchroniser's
   aperture let the mux jump from 13 to 11 and gave a 454 ps pulse. The circuit was not at fault.
   Fix: each code is held a period plus two 60 ps apertures, and the arrival still sweeps all
   sixteen positions in each direction.

Swapped start-up at fs
   At process fs the blocks bench stopped before the lane, because the selector's operating point
   held code 8 in its retime latches and synchroniser. ck left on tap 8 and ckb on tap 0, the
   synchroniser loaded code 0 only at the first ck edge, and the retime latches switched at the
   falling edge after it, so ck and ckb came in order two periods after the taps started. The
   model's edge table allowed that time no room, since it looked for two settled edges in a fixed
   window. Fix: phase_mux takes the slice's rst, and while rst is high a bypass gate across each
   synchroniser stage and a tail device on each retime latch pass the select straight to the
   enables, with the synchroniser keepers cut from the rails. The selector then starts on the
   select's taps from any state of its latches. Held in the swapped state at fs, it reads 2 start-up
   periods with rst held low and 0 with the reset. The phase bench's start-up search, run on the
   cell before the reset at ss and 0 C, reads 2 periods in four of its five states. The edge table
   now counts settled edges in order and waits for the start-up limit before the first step.

Tap drivers shortened ck's high pulse when cold
   With the DLL's taps driven by kit inverters in place of ideal sources behind 200 Ohm, a 15 um
   driver PMOS (three times the NMOS) cut the shortest ck pulse at ss and 0 C from 517.0 ps to
   486.8 ps. The selected tap carries the mux's open pass gates, and at ss and 0 C the PMOS is too
   weak to raise that heavier line as fast as the NMOS lowers it, so its high time at the mux's
   threshold fell by about 25 ps. Fix: a 21 um PMOS, which gives 513.2 ps at ss and 510.2 ps at ss
   and 0 C (phase bench alone at commit e7263cc). A 29 um PMOS on a 7 um NMOS and a steeper source
   edge each left the hot-to-cold swing of the high time near 43 ps, so neither was taken.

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

Slicer bench input impedance
   With the slicer's reference decoupled through 1 kOhm and 1 pF and the data behind 600 Ohm, clock
   kickback pulled the data 15 mV below the reference at the sampling instant at ss, and a +10 mV
   input was decided as a 0. The circuit was not at fault. Fix: both inputs are driven through the
   same 600 Ohm, so the kickback stays common mode.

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

Free-running keeper slowed the outputs
   q floats while rclk is low and leaves the block as a routed net, so it needs a keeper. A
   keeper of minimum inverters with 1 um and 2 um long feedback devices made q 66 ps later on
   average at ss with 5 fF on it, and up to 140 ps later with 15 fF. Longer feedback channels made
   it worse, because their gates slowed the keeper's own
   inverter and so the fight lasted longer. The load's series stacks are too weak at ss to
   overdrive any keeper quickly. Fix: each keeper's feedback is clocked off while rclk is high.

Keeper clock gates moved the load edge
   The clocked keepers' gates on rn and rp made the long-channel load-delay inverter 45 ps slower
   at ss and 25 ps at ff (rclk to rp rising), which moved the load edge that was centred between
   the odd and even shifts. Fix: that inverter's channels go from 0.42 um to 0.33 um, which puts
   the edge back within 1.3 ps at ss and 4.3 ps at ff. With 15 fF on each output q still changes at
   most 0.523 ns after rclk at ss, as without keepers, within the flow's 0.6 ns input delay.

Logic
-----

Loop frozen before mission mode
   The first loop held its median code until every bit had aligned. With the data drifting by
   0.8e-3 UI a bit, the edge crossed the sample during that wait and several bits slipped a whole
   bit, so the drift_up case delivered no word right. Fix: after the walk to the median the loop
   tracks again, and the word slip aligns while it does.

Depth-2 filter held on a crossing
   In the jitter_50mhz case (0.15 UIpp at 50 MHz, a 32-bit period against the 64-bit training
   frame) one bit started on its crossing, and each 16-bit update saw the same quarter of the frame
   and the tone. The votes alternated INC and DEC, the depth-2 counter never stepped, and the bit
   kept about 1% errors and never found its marker twice, so training did not finish. Fix: the loop
   steps on every vote while it acquires, and the programmed depth applies from the median window
   on.

Registered vote
   bbpd registered its vote, so a step reached the select two rclk cycles (19 bits) after the
   update, above the 16 bits of the tracking budget. Fix: the vote goes straight into the filter's
   register (one rclk cycle, 11 bits), which the loop_latency case measures.

Vote path too long for rclk
   With the vote unregistered, a pre-layout timing check (yosys and abc to sky130_fd_sc_hd at
   ss_100C_1v60, OpenSTA with ideal clocks) gave 11.3 ns from the slicer words to the select
   against the 5 ns rclk period, through a binary popcount, adders and a 12-bit position increment
   in series. Fix: the votes are sorted into a thermometer code on their way into bbpd's input
   register, bbpd compares that code with a one-hot threshold left by the earlier words of the
   update, the code's neighbours come straight from the code, and the wrap count, median and
   histogram follow one cycle later. The same check now gives a worst rclk slack of -0.27 ns, which
   the flow must still close (see the datasheet).

Signed port refused by read_slang
   read_slang refused an implicit port that joined the unsigned wrap count to word_slip's signed
   input, which Icarus and Verilator accepted. Fix: the port is signed, and a test elaborates the
   RTL with read_slang.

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

Eye window past the last bit
   The pad eye, the tap C eye and the energy measures ran to 1 ns after the last bit sent, and the
   energy was divided by 294.2 bits where 291 were sent. A clean synthetic eye whose channel delay
   was 650 ps or less read -600 mV, because the window then held the idle level after the data.
   Fix: the window ends at the end of the last bit sent, and the energy is divided by the bits sent
   in it.

Measure read from the next line
   The measure parser let the space after the equals sign run over a line end, so a measure whose
   value was missing (energy_vdd followed by a line that starts with a number) read the next
   line's number. Fix: the pattern allows only spaces and tabs around the equals sign, so it never
   crosses a line end, and the test that held the case as a listed miss now passes.

make lane on a fresh machine
   signoff sim exits 1 while any row of the bench has no value, so the plot line after it never
   ran, and the machine's own python3 has no matplotlib. Fix: the Makefile builds a virtual
   environment from the pinned requirements, puts it first on PATH for the benches, draws the plot
   whenever the lane wrote its waveform, and returns signoff's status after it.

Lane at ff stopped on a warning
   With the tap drivers and the deser4 keepers in the deck, the lane's operating point at ff needed
   true gmin stepping after dynamic gmin stepping failed, and the run stopped on the warning that
   said so, although every measure had its value. Cause: the log check took the failure word alone
   from each line, so it never saw the line's 'Warning:' and judged the word 'failed' a failure.
   Fix: the check judges whole lines, so warnings and figure names stay harmless and an error line
   still fails the run.

Model pulse without the slice's pad loads
   The deck that simulates the one-bit pulse for the model held the DRAM end, the channel, the pad
   clamps and the driver, but not the pad wire, rx_amp's input or the delay line behind it, which
   the lane carries on the same pad. The model's eye was therefore taken on a lighter pad than the
   lane's. Fix: the pulse deck carries the 30 fF pad wire, rx_amp against a Vref through 1 kOhm with
   its bias, and the delay line on rx_amp's output. At tt the model's eye moved from 281.0 mV,
   0.6465 UI to 274.7 mV, 0.6387 UI.

Jitter tolerance from one seed
   Every amplitude ran with seed 1 and a sinusoid starting at phase 0, and pass or fail was not
   monotonic in amplitude. At tt with D = 1 the loop passed to 2.7 UIpp, failed from 2.8 to
   3.3 UIpp and passed again at 3.4 UIpp, so a search that doubles and then bisects can land above
   the hole, and seeds 1 to 8 spread D = 2 from 1.969 to 2.586 UIpp. Fix: eight seeds, each with
   its own jitter phase and random draw, and a scan from zero to the first amplitude at which any
   seed fails, whose last step is bisected with every point of the bisection run.

Jitter that starts part way round its cycle
   With each seed's own jitter phase, seed 7 at tt failed at 0.65 UIpp and 0.5 MHz with D = 1 and
   passed at 1.0 UIpp. Cause: the run started at the code of the unmoved eye centre, up to half
   the amplitude away from the data, and the errors came while the loop acquired. Fix: a run starts
   at the code nearest the eye centre moved by the jitter at bit 0, as a tolerance test starts
   locked.

Model eye compared with another definition
   The lane's eye error set the model's worst case over every pattern against the lane's eye over
   the PRBS7 bits it sent. Every cursor of the pad pulse is positive and its tail reaches past 7 UI,
   where PRBS7's runs of at most seven ones never fill it, so the two definitions alone differed
   by 33.8 mV and 0.032 UI at tt, most of the error reported. Fix: the error compares the lane
   with the pulse superposed over its own sent bits, measured by the lane's eye function in its
   window about its mean Vref, and the worst case is printed beside it. In ``signoff sim -j 1
   signoff/slice.toml lane --corner tt`` at commit 9077ac4 the errors read 1.11 % and 1.22 %,
   where the worst case would have given 11.93 % and 5.95 %.

Energy and power
----------------

Tap lines charged from no supply
   The receive energy left out the charge that the DLL puts into this bit's sixteen tap lines,
   the 15 fF wire of each and the selector's pass gates, because the lane drove them from ideal
   sources behind 200 Ohm, whose current passes through no supply of the slice. That charge is
   about 956 fC a ck period, about 0.86 pJ a bit from 1.8 V, and every bit of a byte loads the DLL
   with its own selector. Fix: each tap line is driven by a kit inverter on a supply of its own,
   vdd_dll, and the lane counts that supply's charge in rx_energy_pj_per_bit and prints it as
   tap_energy_pj_per_bit. In a tap deck with phase_mux at tt the lines take 1.01 pC a ck period,
   and the drivers' own drain capacitance and crossover current add 0.49 pC to it.

Drawn blocks
------------

Poly contacts too close in the delay cell
   The second inverter's nmos and pmos poly contacts were 0.15 um apart (poly.2 in Magic's full
   rules). Both belong to the inner node, so they are joined in poly.

Extracted delay cell too slow at ss
   With the schematic sizes, the first drawn delay cell gave 0.308 UI at code 0 at ss, so no code
   could meet its interval row. Cause: 2.7 fF of wiring on the inner node (the metal2 bus, the
   switch drains and coupling to the switch-to-capacitor wires). Fix: both inverters mirrored so
   that their drains face the switches, the inner bus shortened and lowered onto the switches, and
   the first inverter widened from 0.5/1.1 um to 0.94/1.98 um.

Delay cell rise and fall apart at high codes
   An nmos switch lets its load follow a node up from low but hardly down from high, so the inner
   loads slow the falling output and the out loads the rising one. With out loads 1.25 times the
   inner ones, the rising edge at code 3 was 0.05 UI slower than the falling edge and the typical
   corner fell between two codes. Fix: out loads 0.65 times the inner ones, and bit 1 at 1.6 times
   bit 0. Rise less fall is now 0.006 to 0.014 UI at tt and at most 0.024 UI at ss.

Unclocked slicers as tap loads
   A slicer with its clock held low loads a tap less than a clocked one, about 0.008 UI of interval
   each. The first block bench for the drawn delay cell held its four slicers unclocked, which moved
   cell A's code 3 by 0.030 UI at tt against the slice's delay bench. The block bench now clocks
   them. The dummy slicers of the delay line stay unclocked, so tap C is a little heavier than taps
   E and L, and the two cells' own trims take it up.

Slicer pair poly spacing and open gate
   The input units' gate extensions came 0.04 um from the latch nmos poly above them, and a gate
   bridge drawn between x = 3.22 and 3.78 um instead of between the gate contacts at 3.0 and 4.0 um
   left one input unit's gate open (lvs) with two metal1 slivers. Fix: the nmos row raised by
   0.2 um and the bridge drawn between the contacts. The n-tap diffusion's enclosure of its contacts
   was widened from 0.1 to 0.12 um at the ends.

Slicer pair offset from unequal latch wiring
   The first drawn slicer carried about -42 mV of static offset against the schematic at tt
   (scratch script, not kept), because the two latch nodes ran on tracks of different length and
   neighbours. A fifth track and routes of equal length brought it to -17 mV, the same in both
   slicers, at 14 um2 more area. The remaining offset is about 0.6 ps on the taps' edges.

Skew bench refused an undecided run
   On the extracted pair at tt a data edge within about 0.1 ps of the sampling instant left the
   latch undecided for the whole clock-high phase, and the first skew bench refused the run. The
   bench now reads the output at the falling clock edge, where deser4 takes it, and decides on
   VDD/2; only a level outside the rails fails.

Logic through the flow
----------------------

Half-adder chains in the counters
   The flow's half-adder map built the loop filter's histogram increments as ripple chains of
   half-adder cells, which abc leaves alone, and the path ran 0.82 ns short at the slow corner after
   the clock tree. Fix: the map is switched off in flow/config.mk, so abc maps the increments with
   the rest of the logic.

LOOP fields inside the crossing bound
   Depth and period reach each loop filter straight from the wclk register, so the 5 ns bound of the
   rclk and wclk crossings covered the whole step logic behind them (-0.24 ns). Fix: a bound of one
   wclk period from the LOOP register, which changes only on a bus write.

Hold buffers against a guessed input delay
   A 0.1 ns minimum input delay on the slicer words against a 0.4 ns rclk tree at the fast corner
   made the repair insert two delay cells of 1.3 ns each at ss, and setup then failed by 0.14 ns.
   Fix: input delays from deser4's clock-to-output delay at ff and ss (0.26 to 0.51 ns).

Clock tree wires missing from the corner timing
   The flow names clock buffers after the clock bit (rclk[7]), writes them escaped into its
   parasitics file and then fails to find them on reading it back, so 552 nets of the rclk trees were
   timed without wires. Fix: the corner step reads a copy of the parasitics with the names spelled as
   the database has them.

Training walk at the slow corner
   After routing, the walk to the median (offset compared with the median, then step, code and select
   in one rclk) missed the slow corner by 0.19 ns in two lanes. Fix: the comparison is registered a
   cycle ahead, and the walk waits one cycle after the median is found. The walk runs once an update,
   so it takes no longer.

Hold at the slow corner on the slicer words
   The first CI run of the flow missed hold at the slow corner by 0.010 ns, from a slicer word's
   input port to its input register. The flow's own repair times the rclk trees without their
   wires (see Clock tree wires missing from the corner timing), so the 0.05 ns hold margin it kept
   was eaten by the wires' delay on the clock. Fix: HOLD_SLACK_MARGIN of 0.15 ns.


Loop latency taken at the rclk edge
   The model stepped the slicers 11 bits after an update at every corner, the logic bench's figure
   with the select changing at the rclk edge. The routed select leaves the logic up to 1.32 ns
   (typical), 2.45 ns (slow) and 0.89 ns (fast) after its rclk edge, and phase_mux retimes it on
   ck. Fix: the model takes 15, 15 and 13 bits at tt, ss and ff from the routed block's timing
   (flow/select_latency.py), two bits for each ck period or part of one.

Model
-----

Tracking budget above the loop's worst sample
   The tracking line, the shorter delay-cell edge less slope x (D M + 16), gave 0.178, 0.147 and
   0.115 UI at D = 1, 2 and 3 and said D = 3 holds, while loop runs at 2 UIpp came to 0.089, 0.049
   and 0.043 UI and D = 3 reached only 1.641 UIpp. Cause: the line assumes that the loop keeps every
   edge an interval from the sample, but the loop dithers over a 0.125 UI phase step, the tap C
   crossings spread, and no early/late pair watches the odd samples on ckb. Fix: the line is the
   worst margin of a loop run at the corner's latency, and the old line is printed beside it.
