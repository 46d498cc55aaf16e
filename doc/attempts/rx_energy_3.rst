rx_energy, attempt 3: the cuts that keep every row
==================================================

Starting point
--------------

Attempt 1's gated retime clock broke the phase rows at ss and attempt 2's slower rx_amp broke the
duty-cycle mismatch row (their figures are withdrawn, see each). This attempt
keeps only the cuts that leave the slice's timing paths as they were, to give a change that can be
merged and a figure at every corner.

Two other cuts were weighed and not made. The slicer tails could be sized to the measured slack
only if the slicers had slack, and at ss they decide a full-swing 0 in 173.8 ps against the
architecture's 150 ps target (slicer_decision_ss, attempt 1). The strobe receiver, the bias and
the Vref DAC are already counted once a byte in the figure, so that cut was taken before these
attempts.

What was tried
--------------

The change was made on branch attempt/rx-energy, which was never merged, and entered main as commit
6d9af45, which differs from the commit before it in cells/phase_mux.spice and
cells/delay_line.spice and adds bench/power_split.py.

* phase_mux keeps main's retime clock. The trim load on ckb is gone, ckb's output stage is 0.6 of
  ck's (8.4 um and 3 um), and ckb's first stage keeps ck's gate area with longer channels
  (3.45 um by 0.175 um and 3 um by 0.4 um), as in attempt 1. The two inverters on ckb_m (ckb_low,
  a copy of ck_low, and ckb_high behind it), which drove nothing further, are now a PMOS and an
  NMOS gate of ck_low's sizes with source, drain and body at their rails. ckb_m keeps its load, and no node switches behind it.
* The delay line's dummy cell drives only its wire, as in attempt 2.

Results
-------

The runs on the attempt branch were made at a commit that is not in the repository, so their
figures are withdrawn. The figures below come from the same change on main, in ``.ci/run`` on a
clean clone of commit 2af525a, which holds 6d9af45 and the flow's first version after it, and
which ended SIGNOFF FAIL on the flow's hold slack alone.

.. csv-table::
   :header: Figure, tt, ss, ff
   :widths: 34, 22, 22, 22

   rx_energy_pj_per_bit, 1.278, 1.105, 1.540
   phase_inl_ui, 0.0020, 0.0022, 0.0015
   ck/ckb skew, 0.0034 UI, 0.0015 UI, 0.0047 UI
   shortest pulse while stepping, 540.3 ps, 530.9 ps, 548.1 ps

Every row of the phase, delay and lane benches was met in that run. The receive energy then left out
the DLL taps' load, which the lane now counts (1.359, 1.294 and 1.451 pJ/bit of tap
drivers in the CI run at 38c7663), so the figures above are not comparable with today's
rx_energy_pj_per_bit.

Why it fell short
-----------------

The cut is under 8% of the figure and leaves the stretch row far off. The rest would need an
architecture change, such as a lower swing or supply for the tap lines and the clocks, or fewer
deserialisers on the full-rate clock.
