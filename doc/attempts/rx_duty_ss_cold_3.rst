rx_duty_ss_cold, attempt 3: faster second stage and wider converters together
=============================================================================

Reason
------

Attempts 1 and 2 each cut the spread of the duty-cycle error at slow process and 0 °C by about a
tenth, by different means: a faster slew at the converters' inputs and a smaller trip mismatch.
Together they should cut it further, and the nominal error should fall with the centring.

Change
------

The second stage of attempt 1 (tail 24 um by 1 um, res_high_po loads, centring and top resistors 0.7
um wide, top 5.8 um long) and the 3 um and 6 um converting inverters of attempt 2, with the replica
at twice the converters (6 um and 12 um) so that it stays as stiff against the halved centring
resistors, chosen to bring the two paths' edges together at this point. The change was made on branch attempt/cold, never merged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (27d6ea9, 86bf893), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
