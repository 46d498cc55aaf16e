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

Analysis on the blocks bench's slices showed what sets the figure at ss and ff.

* The threshold error acts mainly through rx_amp. Its delay at ss grows by about 60 ps from 200 mV
  to 50 mV of overdrive, so the PRBS7 eye at tap C at ss is 0.665 UI with the threshold at the
  centre, 0.492 UI with it 33 mV up and 0.599 UI with it 33 mV down. The pad eye changes far less
  (0.565 and 0.559 UI).
* The loop cannot follow 50 MHz jitter, whose period is 32 bits against a 16-bit update. At D = 1
  its steps of 0.125 UI add to the jitter. At ss with the threshold up, the nearest phase code lies
  0.071 UI early of the tap C centre, and under jitter the loop visits codes 0.18 to 0.20 UI off
  centre.
* The step offset (half the largest step, 0.064 UI a side), the slicing error (0.061 UI a side
  at ss) and random jitter (0.056 UI a side) are the largest budget lines after the eye. Phase INL
  (0.002 UI), skew (0.006 UI) and cell A's edge difference (0.008 UI) are small.
* Loop latency is not a lever. In the model, 0 to 3 ck periods in place of 5 gave 0.242 to
  0.281 UIpp at ss and 0.148 to 0.289 UIpp at ff at D = 1, in no order, and no change at D = 2.
* Trim choice gives no freedom. At ss the other codes of cell A (code 0, 0.207 UI) and cell B
  (code 1, 0.308 UI) leave the 0.2125 to 0.2875 UI window, and at ff cell A's code 2 (0.205 UI)
  and cell B's codes 1 and 3 (0.210 and 0.298 UI) do too.
* The figure is jagged in the threshold, the Vref target and the random jitter seed, by a few
  hundredths of a UIpp, because the sample sits on a 0.125 UI grid.

The latency, INL and trim figures above come from scratch scripts on the bench's slices that
were not committed.

What was tried
--------------

The Vref target was moved from the vertical centre of the pad eye to the timing centre. Training
aims at the level, within 30 mV of the vertical centre on a 1 mV grid, that gives the widest PRBS7
eye at tap C, and the 33 mV band is taken about that level. A real slice can find this level by a
Vref sweep on its own slicers. The reasoning was that the rx_amp delay spread at small overdrive
is one-sided, so a threshold set by timing should leave more of the band usable.

The change is commit c86f3f0 on branch attempt/jtol-hf (model/frontend.py, model/estimates.py,
model/loop.py, model/sweep.py and the front end's tests). The tolerance search itself is as
before.

Results
-------

``signoff sim signoff/slice.toml blocks --corner C`` at commit c86f3f0, for C in tt, ss and ff.

.. csv-table::
   :header: Corner, "Target from the vertical centre", Vref code, D, "jtol_hf, threshold up / down", jtol_hf, jtol_lf
   :widths: 10, 18, 10, 6, 22, 12, 12

   tt, -7 mV, 33, 1, "0.289 / 0.266 UIpp", 0.266 UIpp, 2.773 UIpp
   ss, -7 mV, 33, 1, "0.234 / 0.203 UIpp", 0.203 UIpp, 3.148 UIpp
   ff, -1 mV, 33, 1, "0.281 / 0.234 UIpp", 0.234 UIpp, 2.953 UIpp

The widest tap C eye lies below the vertical centre at every corner, but within half a Vref step
of it, so the Vref code stayed at 33 everywhere. jtol_lf, which runs at the code's own level, did
not move. jtol_hf stayed met, and at D = 2 it was 0.289, 0.258 and 0.336 UIpp. The ZQ, trim and
phase codes and the model's pad eye did not move, so the lane's codes and the model agreement
rows are unchanged (the lane was not run).

Why it fell short
-----------------

The estimate at ss rose by 0.008 UIpp to 0.203 and ff did not move, while tt fell by 0.015 UIpp to
0.266. At ss the worse side moved from the threshold above the target to the one below it. The
tap C width is not what limits the figure at D = 1. The limit is where the phase grid falls against
the eye and how far the loop wanders under 50 MHz jitter. A variant that aims at the level where
the worse of the two tap C widths in the band is largest (-12, -4 and -10 mV at ss, ff and tt)
gave 0.195, 0.211 and 0.250 UIpp at D = 1, from a scratch script that was not committed. The
change costs no circuit and about 60 front-end constructions per estimate, and it was reverted in
commit d83db69.
