jtol_hf_stretch, attempt 3: finer Vref DAC step with the depth of attempt 2
===========================================================================

What was tried
--------------

Of the 33 mV threshold error in the 50 MHz estimate, 25 mV is rx_amp's offset bound (the rx_offset
row) and 8 mV is half a step of the Vref DAC, whose 64 taps spread from 0.40 to 0.95 VDDQ in steps
of about 15.7 mV at tt. The trained Vref targets lie between 0.686 and 0.692 VDDQ (the long
channel at every corner and the short one at tt), so most of that range is never used, and a
finer step would cut the threshold error that the 50 MHz estimate carries.

The ladder was therefore narrowed to 0.551 to 0.831 VDDQ with the same 6-bit code, which halves
the step. It is now 225 equal res_high_po units (w 2.85 um, l 2 um, about 371 Ohm each): 124 below
tap 0, 63 between the taps and 38 above tap 63. The step is VDDQ / 225 (7.6, 8.0 and 8.4 mV at ss,
tt and ff by design), and the ladder's 83.5 kOhm was chosen to keep the current and the output
resistance at a mid code near the old ladder's. The switch tree, the code inverters and the 0.8 pF
decoupling are unchanged. The model's threshold error became rx_amp's 25 mV offset bound plus half
the largest step of the measured Vref table, in place of the fixed 33 mV, and the depth rule of
attempt 2 was kept. The change was made on branch attempt/jtol-hf (cells/vref_dac.spice,
model/budget.py, model/loop.py, model/estimates.py, model/sweep.py, bench/blocks.py and the model's
tests), which was never merged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (08dfde7, 9bbf913, 44340b9, 6f0c4c5), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
