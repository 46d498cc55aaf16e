jtol_hf_stretch, attempt 3: finer Vref DAC step with the depth of attempt 2
===========================================================================

What was tried
--------------

Of the 33 mV threshold error in the 50 MHz estimate, 25 mV is rx_amp's offset bound (the rx_offset
row) and 8 mV is half a step of the Vref DAC, whose 64 taps spread from 0.40 to 0.95 VDDQ in steps
of about 15.7 mV at tt. The trained Vref targets lie between 0.686 and 0.692 VDDQ (the long
channel at every corner and the short one at tt), so most of that range is never used. A threshold
sweep in the model, from a scratch script that was not committed, showed that D = 2 at ss reaches
about 0.30 UIpp with 29 mV of error, against 0.227 UIpp with 33 mV (attempt 2).

The ladder was therefore narrowed to 0.551 to 0.831 VDDQ with the same 6-bit code, which halves
the step. It is now 225 equal res_high_po units (w 2.85 um, l 2 um, about 371 Ohm each): 124 below
tap 0, 63 between the taps and 38 above tap 63. The step is VDDQ / 225 (7.6, 8.0 and 8.4 mV at ss,
tt and ff), and the ladder's 83.5 kOhm keeps the current and the output resistance at a mid code
(about 18 kOhm) near the old ladder's. An operating point at tt gives 21.56 uA at code 32 against
21.28 uA for the old ladder at code 33. The switch tree, the code inverters and the 0.8 pF
decoupling are unchanged. The model's threshold error is now rx_amp's 25 mV offset bound plus half
the largest step of the measured Vref table, in place of the fixed 33 mV. With the old ladder that
rule gives 32.9, 32.5 and 33.3 mV at tt, ss and ff, the same estimates as before at D = 1
(0.281, 0.195 and 0.234 UIpp) and 0.320, 0.234 and 0.336 UIpp at D = 2, where ss is 0.007 UIpp
above its figure with the fixed 33 mV (``python3 model/seeds.py --seeds 1 --depth D --params SLICE``
at commit 44340b9 on the blocks bench's slices of at attempt commit 9bbf913 (never merged, not in the repository)). The depth rule of attempt 2 is
kept.

The change is at attempt commit 08dfde7 (never merged, not in the repository) on branch attempt/jtol-hf (cells/vref_dac.spice, model/budget.py,
model/loop.py, model/estimates.py, model/sweep.py, bench/blocks.py, which prints
threshold_error_mv, and the model's tests). The whole test suite (447 tests) passed at commit
44340b9, which adds only model/seeds.py.

Results
-------

``signoff sim signoff/slice.toml blocks --corner C`` at attempt commit 08dfde7 (never merged, not in the repository), for C in tt, ss and ff. The
Vref table is simulated by the blocks bench at each corner.

.. csv-table::
   :header: Corner, Vref code, Threshold error, D, "jtol_hf, threshold up / down", jtol_hf, "jtol_hf at D = 1", jtol_lf
   :widths: 8, 8, 12, 5, 22, 11, 12, 11

   tt, 32, 29.0 mV, 2, "0.367 / 0.320 UIpp", 0.320 UIpp, 0.289 UIpp, 2.812 UIpp
   ss, 31, 28.8 mV, 2, "0.328 / 0.297 UIpp", 0.297 UIpp, 0.211 UIpp, 2.430 UIpp
   ff, 32, 29.2 mV, 2, "0.438 / 0.328 UIpp", 0.328 UIpp, 0.250 UIpp, 2.516 UIpp

The stretch row is met at every corner in this run, and every row that the blocks bench judges
(ron_pd, odt, jtol_lf, jtol_hf) stays met. The same bench at commit 6f0c4c5, which merges the main
line's later work into the branch, gave the same figures at all three corners. The finer step alone, at D = 1, still misses at ss
(0.211 UIpp), so both changes are needed.

The estimate uses one random jitter seed. ``python3 model/seeds.py --params SLICE`` at commit
44340b9, on the slices that the blocks bench wrote at attempt commit 08dfde7 (never merged, not in the repository), gives these spreads over
seeds 1 to 5:

.. csv-table::
   :header: Corner, "jtol_hf at D = 2, seeds 1 to 5", "jtol_lf at D = 2", "jtol_lf at D = 1"
   :widths: 10, 30, 30, 30

   tt, 0.289 to 0.320 UIpp, 2.625 to 2.812 UIpp, not run
   ss, 0.258 to 0.297 UIpp, 2.406 to 2.492 UIpp, 2.492 to 3.172 UIpp
   ff, 0.305 to 0.336 UIpp, 1.984 to 2.648 UIpp, 2.742 to 2.820 UIpp

The 50 MHz figure clears 0.25 UIpp at every seed. At ff, however, the 0.5 MHz tolerance at D = 2
falls to 1.984 UIpp at seed 2, below the specified 2 UIpp, so the 0.5 MHz row at ff rests on the
seed that the estimate uses.

Other rows and codes
--------------------

The trained Vref code moves from 33 to 32 (tt, ff) and 31 (ss), and D from 1 to 2. The ZQ, trim and
phase codes did not move. The Vref level now lies within 3.2 mV of the target at tt, against
6.2 mV before, so the model's pad eye at the trained code grew to 279.9 mV and 0.6523 UI at tt
(274.7 mV, 0.6387 UI before), 272.1 mV and 0.6562 UI at ss (269.4 mV, 0.6523 UI) and 295.8 mV and
0.6543 UI at ff (290.9 mV, 0.6348 UI). The lane and lane_short benches were not run, so the PRBS
rows, the pad eye rows and the model agreement rows, which compare this eye with the lane's at
the same code, have no figure for this change. The register VREF resets to 32, which is now
0.693 VDDQ. The ladder's current is 1.3% above the old one, so the receive energy should not
move measurably.

Cost
----

The ladder's resistor body area grows about fourfold, from about 320 um² (114.6 units of
1.41 by 2 um) to about 1280 um² (225 units of 2.85 by 2 um), with twice the heads. The Vref range
shrinks to 0.55 to 0.83 VDDQ, which still leaves about 0.14 VDDQ either side of the trained
targets. The architecture's Vref DAC line changes, so the change needs the design review that
later architecture changes get. The 0.5 MHz margin at ff at D = 2 is thin under other seeds, as
shown above. Before a merge the lane and lane_short benches and a full sign-off run must confirm
the PRBS, eye and model agreement rows at the new Vref codes.
