rx_energy, attempt 1: gated retime clock and a ckb driver scaled to its load
============================================================================

Starting point
--------------

The stretch row asks for at most 1.0 pJ/bit of receive energy without termination, on
transistors. The slice reached 1.382 pJ/bit at tt, 1.192 at ss and 1.670 at ff
(``signoff run -j 6 signoff/slice.toml`` at commit 2fe1da5). The same lane at tt repeated at
commit 4f93b0f gave 1.382 again.

The figure is the slice's VDD and read-path VDDQ energy over the bits sent, less the bias and Vref
DAC for one UI, plus one eighth of the bias, Vref DAC and strobe receiver for one UI, since a byte
of eight bits shares them. That sharing is already in the figure, so it offers no further cut, and
the attempts below leave the definition as it is.

A split of the lane's VDD power by block at tt, from bench/power_split.py on branch
attempt/rx-energy, showed phase_mux as the largest part, ahead of rx_amp, the four deserialisers and
the delay line. Its run was made at a commit that is not in the repository, so its figures are
withdrawn; the split of the present design is the datasheet's Power by block. A scratch copy of the
phase bench's deck, not committed, put most of phase_mux's power in the ck and ckb drivers and the
rest in the retime clock inverters and the synchroniser clocks. The retime clock charged the eight
latch tails every period although the latches change only during a phase step. The ckb driver was
as large as the ck driver and carried a trim load of 9 um and 4 um gates to match ck's heavier load.

What was tried
--------------

Two changes to phase_mux, on branch attempt/rx-energy, never merged.

* The latch tails have their own clock, ck_tail, which is high while ck is low and a step is due.
  Four gates compare each retime latch's output with its decode input, and while every latch
  agrees with the decode a series of four NMOS holds ck_tail low. The gate is driven from ck_high,
  two small inverters behind the mux node, because its input load differs while a step is due. A
  first version on ck_m itself shifted each ck edge by 13 to 26 ps after a step, which the phase
  bench's own measurement, applied to a scratch run, read as 0.054 UI of skew. The synchroniser clocks still run every period.
* The trim load on ckb is gone. ckb's output stage is 0.6 of ck's (8.4 um and 3 um), and ckb's
  first stage has ck's gate area with longer channels (3.45 um by 0.175 um and 3 um by 0.4 um),
  so the mux nodes keep equal loads and the vt mismatch of the first stage does not grow. The
  sizes were set for zero ck to ckb skew at tt. The old ckb retime inverters, which drove nothing,
  became one small inverter that gives ckb_m the same input load as ck_low.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (c709127), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
