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

A split of the lane's VDD power by block at tt (each rx_slice block on its own zero-volt source,
96 bits, the lane's tt codes) gave these figures. The split is from bench/power_split.py on branch
attempt/rx-energy and is not part of sign-off.

.. csv-table::
   :header: Block, Power, Energy a bit
   :widths: 50, 25, 25

   phase_mux with the charge of its ck and ckb loads, 756 uW, 0.473 pJ
   rx_amp, 415 uW, 0.259 pJ
   "deser4, four", 386 uW, 0.241 pJ
   delay_line, 247 uW, 0.154 pJ
   slicer_pair, 189 uW, 0.118 pJ
   "slicer, even and odd", 118 uW, 0.074 pJ
   div4, 69 uW, 0.043 pJ
   "bias, VDD part", 63 uW, 0.039 pJ
   VDD total, 2243 uW, 1.402 pJ

phase_mux is the largest part. With the select held at one code (a scratch copy of the phase
bench's deck with the cell's devices on separate supplies) it drew 754 uW at tt, of which the ck
and ckb drivers took 548 uW, the retime clock inverters 155 uW and the synchroniser clocks 51 uW.
The retime clock charged the eight latch tails every period although the latches change only
during a phase step. The ckb driver was as large as the ck driver and carried a trim load of
9 um and 4 um gates to match ck's heavier load.

What was tried
--------------

Two changes to phase_mux, commit c709127 on branch attempt/rx-energy.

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

Results
-------

``signoff sim signoff/slice.toml lane --corner tt`` at commit c709127 gave 1.279 pJ/bit, a cut of
0.103 pJ/bit, and 1.627 pJ/bit with every block counted for one bit. phase_mux with the select held
drew 589 uW in the scratch deck. The lane read 272 bits with no error, and the pad eye (315.6 mV,
0.6855 UI) and the model agreement (12.96% and 6.84%) did not move. The mux delay fell by 28 ps, so
training chose phase code 3 in place of 2, and the blocks bench's model gave jtol_hf 0.250 UIpp
(0.281 before) and jtol_lf 3.141 UIpp (2.773 before) at tt. The 50 MHz figure sits on a grid of
phase codes and moves with them.

``signoff sim -j 2 signoff/slice.toml phase --corner tt`` at commit c709127:

.. csv-table::
   :header: Figure at tt, Before, Attempt 1
   :widths: 40, 30, 30

   INL, 0.0020 UI, 0.0021 UI
   "INL, 10 samples, worst", 0.0113 UI, 0.0094 UI
   skew, 0.0050 UI, 0.0014 UI
   "skew, 10 samples, worst", 0.0163 UI, 0.0105 UI
   shortest pulse, 540.2 ps, 535.6 ps
   "shortest pulse, 0 C", 539.5 ps, 539.6 ps
   mux delay, 274.6 ps, 246.9 ps
   "mux power while stepping", 989.9 uW, 1007.9 uW

The phase bench steps the code about every 1.7 ns, so its mux power includes the step logic and
rose by 18 uW, while a held code, as in the lane, saves 166 uW.

At ss the same bench failed three met rows. ``signoff sim -j 1 signoff/slice.toml phase --corner ss``
at commit c709127 gave 0.162 UI of INL, 0.084 UI of skew and a shortest pulse of 433.8 ps on the
nominal circuit, and 0.137 to 0.174 UI, 0.072 to 0.114 UI and 416 to 459 ps in the nine mismatch
samples that finished before the run was stopped (the tenth and the 0 C point did not run). The
limits are 0.1 UI, 0.02 UI and 500 ps.

Why it fell short
-----------------

The gate has no room in the retime path at ss. A scratch run of the bench's ss deck with the
internal nodes written out showed the new decode line rising 475 to 540 ps after the ck rising edge
that took the select, the step detect falling about 100 ps later, and ck_tail rising 30 to 130 ps
after ck fell (647 ps). The enables then switched 170 to 365 ps after the fall, and five codes' edges
read 92 to 101 ps late, more than a code step. With the gate held open (ck_tail simply the inverse of ck_high) the
same deck gave 0.0216 UI of INL, 0.0179 UI of skew and 525.2 ps, so the two inverters that keep the
gate's changing input load off the mux node already use most of the margin. Wider step-detect NMOS
(1.68 um) brought the ss deck only to 0.0967 UI, 0.093 UI and 516.6 ps. The scratch runs were not
kept.

The cut is 0.103 pJ/bit at tt, against 0.382 pJ/bit needed at tt and 0.670 pJ/bit at ff, and it
breaks the phase rows at ss. The largest part of phase_mux, the ck driver and its 90 fF of slicer,
div4 and deser4 clock pins and wire, is untouched. The gate adds 74 devices (70 net of the trim and
the idle ckb inverter). The ckb driver scaling alone keeps its place in the fast path and saved
about 46 uA at tt in the scratch deck (trim load off and the output stage at 0.6), but it was not
run on its own through the benches. The ss and ff lanes were not run for this attempt. Commit
c709127 should not be merged as it stands.
