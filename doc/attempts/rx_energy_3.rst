rx_energy, attempt 3: the cuts that keep every row
==================================================

Starting point
--------------

Attempts 1 and 2 brought the lane at tt to 1.248 pJ/bit, but attempt 1's gated retime clock broke
the phase rows at ss and attempt 2's slower rx_amp broke the duty-cycle mismatch row. This attempt
keeps only the cuts that leave the slice's timing paths as they were, to give a change that can be
merged and a figure at every corner.

Two other cuts were weighed and not made. The slicer tails could be sized to the measured slack
only if the slicers had slack, and at ss they decide a full-swing 0 in 173.8 ps against the
architecture's 150 ps target (slicer_decision_ss, attempt 1). The strobe receiver, the bias and
the Vref DAC are already counted once a byte in the figure, so that cut was taken before these
attempts.

What was tried
--------------

Commit at attempt commit 02a0bfc (never merged, not in the repository) on branch attempt/rx-energy. Its tree differs from main (commit 4f93b0f) in
cells/phase_mux.spice and cells/delay_line.spice, and it adds bench/power_split.py.

* phase_mux keeps main's retime clock. The trim load on ckb is gone, ckb's output stage is 0.6 of
  ck's (8.4 um and 3 um), and ckb's first stage keeps ck's gate area with longer channels
  (3.45 um by 0.175 um and 3 um by 0.4 um), as in attempt 1. The two inverters on ckb_m (ckb_low,
  a copy of ck_low, and ckb_high behind it), which drove nothing further, are now a PMOS and an
  NMOS gate of ck_low's sizes with source, drain and body at their rails. ckb_m keeps its load, and no node switches behind it.
* The delay line's dummy cell drives only its wire, as in attempt 2.

Results
-------

Phase selector, ``signoff sim signoff/slice.toml phase --corner C`` at attempt commit 02a0bfc (never merged, not in the repository) (tt with its
ten samples and -j 1, ss and ff with ``--samples 0``). Figures before are the datasheet's from the
sign-off run at commit 2fe1da5, which the same bench at commit 4f93b0f repeats at tt.

.. csv-table::
   :header: Figure, tt, ss, ff
   :widths: 34, 22, 22, 22

   INL, "0.0020 UI (0.0020)", "0.0022 UI (0.0022)", "0.0015 UI (0.0015)"
   skew, "0.0034 UI (0.0050)", "0.0015 UI (0.0065)", "0.0047 UI (0.0064)"
   shortest pulse, "540.3 ps (540.2)", "530.9 ps (530.9)", "548.1 ps (541.3)"
   "shortest pulse, 0 C", "541.8 ps (539.5)", "517.0 ps (514.6)", "548.1 ps"
   mux delay, "274.6 ps (274.6)", "345.1 ps (345.1)", "219.2 ps (219.2)"
   "mux power while stepping", "871.7 uW (989.9)", "774.6 uW (883.6)", "977.0 uW (1119.6)"

At tt the ten samples give 0.0040 to 0.0113 UI of INL (the same as before), 0.0065 to 0.0138 UI of
skew (0.0067 to 0.0163 before) and 532.5 to 540.2 ps of shortest pulse (532.7 to 540.0 before).

The delay line's figures are those of attempt 2: the interval row and cell B's tables unchanged at
tt and ss, and the line's power 24% lower.

Lane, ``signoff sim -j 1 signoff/slice.toml lane --corner C`` at attempt commit 02a0bfc (never merged, not in the repository) (ss and ff with
``--out build/signoff/lane_ss`` and ``lane_ff``, since the tt run held the default folder):

.. csv-table::
   :header: Figure, tt, ss, ff
   :widths: 34, 22, 22, 22

   rx_energy_pj_per_bit (row 1.0), "1.278 (1.382)", "1.105 (1.192)", "1.540 (1.670)"
   rx_energy_one_bit_pj_per_bit, "1.626 (1.730)", "1.388 (1.475)", "2.014 (2.144)"
   "errors, bits compared", "0, 272", "0, 272", "0, 272"
   "pad eye, height and width", "315.6 mV, 0.6855 UI", "304.7 mV, 0.6901 UI", "339.0 mV, 0.6927 UI"
   tap C eye width, 0.6622 UI, 0.6268 UI, 0.6589 UI
   "phase code, jtol at 0.5 and 50 MHz", "2, 2.773 and 0.281 UIpp", "3, 3.148 and 0.195 UIpp", "2, 2.953 and 0.234 UIpp"

Figures in brackets are the datasheet's from commit 2fe1da5. The pad eye, the tap C eye, the model
agreement rows (12.96% and 6.84% at tt, 11.57% and 5.47% at ss, 14.21% and 8.36% at ff), the codes
and the jtol estimates are those of the slice before. The lane's transient took 2.01 CPU seconds a
bit at tt, 1.91 at ss and 2.07 at ff, against 3.11 at tt at commit 4f93b0f on the same machine.

The power split of attempt 1, run again on the tt lane's netlist of at attempt commit 02a0bfc (never merged, not in the repository) (bench/power_split.py,
96 bits at the lane's tt codes), gives these figures.

.. csv-table::
   :header: Block at tt, Before, Attempt 3
   :widths: 50, 25, 25

   phase_mux with its ck and ckb loads, 756.4 uW, 638.9 uW
   rx_amp, 414.6 uW, 414.6 uW
   "deser4, four", 385.6 uW, 385.6 uW
   delay_line, 246.7 uW, 193.5 uW
   slicer_pair, 189.4 uW, 189.4 uW
   "slicer, even and odd", 118.1 uW, 118.0 uW
   div4, 68.9 uW, 68.9 uW
   "bias, VDD part", 62.9 uW, 62.9 uW
   VDD total, 2242.7 uW, 2072.0 uW

Why it fell short
-----------------

The row is missed by 0.278 pJ/bit at tt, 0.105 at ss and 0.540 at ff. The cut is 0.104 pJ/bit
at tt, 0.087 at ss and 0.130 at ff, under 8% of the figure, and the split above puts all of it in
phase_mux (117.5 uW) and the delay line (53.2 uW).

What is left at tt is 0.40 pJ/bit for phase_mux, most of it the ck and ckb drivers with the
slicer, div4 and deser4 clock pins, 0.26 for rx_amp, 0.24 for the four deserialisers, 0.19 for the
four slicers, 0.12 for the delay line and 0.04 for div4. All of them run from the full VDD, and the
0.28 pJ/bit still missing at tt is 445 uW, more than any one block but phase_mux draws. A further
cut would have to change what the slice is built from, for example a lower supply for the clock and
sampling blocks, fewer deserialisers on the full-rate clock, or a receiver whose duty-cycle row
does not hold its current. None of these was tried.

Commit at attempt commit 02a0bfc (never merged, not in the repository) breaks no row that the benches above ran. It moves the phase rows' skew down at
every corner and leaves the other phase figures, the delay intervals and the lane's rows as they
were or a little better. It was not run with mismatch at ss or ff, since sign-off runs samples at
the typical corner only. The rx, slicer and strobe benches were not run on it, since it changes
neither rx_amp, the slicers nor the strobe path, and each lane ran the blocks bench's procedure at
its corner first. It is worth merging for the energy and the skew, with the datasheet's phase
selector and delay line text brought up to date.
