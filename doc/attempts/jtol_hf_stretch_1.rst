jtol_hf_stretch, attempt 1: Vref at the timing centre of tap C
===============================================================

Starting point
--------------

The stretch row asks the model to estimate at least 0.25 UIpp of sinusoidal jitter tolerance at
50 MHz, with 5 ps rms random jitter at 1e-12. The 50 MHz search runs with the threshold 33 mV
above and 33 mV below the Vref target, which stands for rx_amp's offset (25 mV) and half a Vref
step (8 mV), as fixed by finding R3 of the design review. The worse of the two counts. The model
chose D = 1 at every corner, and the slice reached 0.281 UIpp at tt, 0.195 at ss and 0.234 at ff
(``signoff run -j 6 signoff/slice.toml`` at commit 2fe1da5, repeated at ss and ff by the blocks
bench at commit 4f93b0f).

Scratch scripts on the blocks bench's slices, which were not committed, pointed at the threshold
off the eye centre, which slows rx_amp at small overdrive and narrows the eye at tap C far more
than at the pad, and at the loop's own steps of 0.125 UI under 50 MHz jitter. Their figures are
withdrawn, since no committed run made them.

What was tried
--------------

The Vref target was moved from the vertical centre of the pad eye to the timing centre. Training
aims at the level, within 30 mV of the vertical centre on a 1 mV grid, that gives the widest PRBS7
eye at tap C, and the 33 mV band is taken about that level. A real slice can find this level by a
Vref sweep on its own slicers. The reasoning was that the rx_amp delay spread at small overdrive
is one-sided, so a threshold set by timing should leave more of the band usable.

The change was made on branch attempt/jtol-hf, never merged, (model/frontend.py, model/estimates.py,
model/loop.py, model/sweep.py and the front end's tests). The tolerance search itself is as
before.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (c86f3f0, d83db69), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
