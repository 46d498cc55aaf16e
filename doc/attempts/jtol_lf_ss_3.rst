jtol_lf at ss, attempt 3: a shorter loop latency, and a second early/late pair
===============================================================================

What was tried
--------------

The two changes that the model shows to bring the 0.5 MHz row back at ss were each run on the
blocks bench's slices of commit d219719 with the eight-seed scan. Both need work outside the
model: the first in the logic's layout, the second in the circuits.

The loop latency at ss is 15 bits because the routed select reaches phase_mux 2.447 ns after its
rclk edge at the slow Liberty (model/select_arrival.csv, from the flow bench of the CI run at
f25a592), so phase_mux's retime on ck takes it two ck periods late. The path is the rclk tree
(1.067 ns through three clkbuf_16 stages), the select flip-flop's clock to output (1.05 ns for a
dfrtp_2 that also drives the loop's own logic) and the output buffer (0.31 ns). For 13 bits the
select would have to arrive about 0.6 ns sooner, inside one ck period less div4's delay and the
synchroniser's setup.

The second pair is an early and a late slicer clocked on ckb, whose flags join the ck pair's in
every update, so the loop also corrects the odd samples.

Results
-------

``python3 model/ckb_study.py --slices SLICES --sources ... --lane LANE --lane-source ...
--latency-bits 13 --out build/runs/ckb_study_13`` at commit b800a27 (240 CPU seconds; the CSV is
kept as doc/plots/ckb_study_13bits.csv), and ``make ckb-study`` at commit d219719 at each corner's
own latency (doc/plots/ckb_study.csv), on the slices of the three blocks runs at d219719.

.. csv-table:: ss, 0.5 MHz and 50 MHz at D = 2, worst of seeds 1 to 8
   :header: Change, Latency, "jtol at 0.5 MHz", "jtol at 50 MHz"
   :widths: 40, 15, 20, 20

   none, 15 bits, 1.956 UIpp, 0.216 UIpp
   select one ck period sooner, 13 bits, 2.156 UIpp, 0.216 UIpp
   second early/late pair on ckb, 15 bits, 3.956 UIpp, 0.225 UIpp
   both, 13 bits, 4.019 UIpp, 0.216 UIpp

Why it is not taken
-------------------

The shorter latency needs a select that leaves the logic about 0.6 ns sooner at the slow corner.
The rclk tree alone takes 1.07 ns there, so the flip-flop and its output would have to switch in
about 0.7 ns together, against 1.36 ns now. A smaller logic with a shallower rclk tree, and a
select register that drives only its output, could reach it, but both belong to the logic's
reduction and its flow, which this change does not rerun. The second pair is a circuit change (two
slicers, two deser4, the ckb tap loads, about 0.24 pJ/bit and up to 0.58 pJ/bit with the tap
drivers) and goes to the next design review with the study's figures.
