Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan, and who worked concrete cases through it by reading. A second reading of the plan and the
specification later added cases R1 to R4. Changes to the architecture made during design are
kept in the same form as cases A1 to A4, each with the failing case that led to it. Each finding
is kept with the test or run that covers it. A part of a test that has not been run is named as
such, and stays on the pending list.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A word slip of two bits on each phase wrap drops or repeats bits, because div4 and the
       deserialisers count the same ck edges that sample the bits, so a wrap moves rclk but no bit.
     - serious
     - No bit slip. The word alignment is set once at training, and a four-entry ring buffer
       absorbs rclk's movement against wclk. The wrap count drives the drift flag.
     - Logic bench cases drift_up and drift_down (``signoff sim signoff/slice.toml logic``): three
       wraps each way on every bit, every word checked by index at one wclk cycle,
       latency_change_words 0. A copy with the slip restored made every mission word of both cases
       wrong. It is not kept as a fault.
   * - 2
     - With one pull-down replica the pull-up search runs on the ZQ pad, which RZQ holds near
       0.667 VDDQ, so the comparator never flips and ODT keeps its reset code.
     - serious
     - A second pull-down replica under the pull-up replica on an inner node, with the comparator
       steered between pad and inner node.
     - zq bench at tt, ss and ff (``signoff sim signoff/slice.toml zq --corner C``): one flip in
       every table, and the comparator switches between the final code and its neighbour. The
       blocks bench prints ron_pd_ohm and odt_ohm at every corner from the codes that the RTL found
       (39.70 to 39.94 Ohm and 59.04 to 59.86 Ohm).
   * - 3
     - The 50 MHz budget subtracted the sample offset once. An offset closes the near side of the
       eye, so it costs twice its size. Recounted, 0.12 UIpp was left against 0.15.
     - serious
     - One-sided budget with DNL at most 0.03 UI, rx_amp duty-cycle error and ISI at most
       0.03 UIpp and aperture at most 0.02 UIpp, leaving 0.19 UIpp. Training hands over the
       median code visited after lock.
     - tests/test_model_budget.py, test_offset_costs_twice_its_size_either_way (both signs of the
       offset). Blocks bench at ss in ``signoff run -j 6 signoff/slice.toml`` at commit 2fe1da5:
       jtol_hf 0.195 UIpp, budget_hf_uipp 0.219 UIpp.
   * - 4
     - The odd bits are sampled by ckb, which no early/late slicer watches. The INL row alone
       allows 0.2 UI between the ck and ckb paths, enough to fail the odd bits.
     - serious
     - Matched ck and ckb paths with skew beyond half a period of at most 0.02 UI. The model uses
       the measured ckb edges.
     - Rows phase_skew and phase_skew_mismatch of the phase bench, and the lane's
       errors_even_long and errors_odd_long, counted apart. The fault ckb_taps_one_early moves ckb
       one tap early and fails jtol_hf on the blocks bench (0.086 UIpp at tt against 0.15, from
       ``signoff sim signoff/slice.toml blocks --corner tt`` on a patched copy).
   * - 5
     - At M = 16 and D = 3 the loop slews 2.6e-3 UI a bit against a 1.96e-3 UI slope, and with
       the interval at its low limit the edge comes within 0.087 UI of the sample, where 0.10 is
       needed.
     - serious
     - M stays 16. D is the model's choice at each corner (case A2), with the slope times
       (D M + 16) kept 0.10 UI inside the interval.
     - Model sweeps on the blocks bench's slices at each corner
       (``python3 model/sweep.py --params build/model/slice_ss_long.json --out doc/plots/jtol_ss``
       at commit 9d53bd4, run by ``make sweep-ss``, and likewise at tt and ff): at 0.2125 UI, M = 16
       and 0.5 MHz with the Vref level 33 mV off, D = 3 tracks 1.12 UIpp, D = 2 1.38 and D = 1 2.20
       at ss (1.63, 1.78 and 2.71 UIpp at the slice's own threshold).
       tests/test_model_budget.py, test_tracking_at_the_interval_low_limit. Logic bench case
       loop_latency: one rclk, 11 bits.
   * - 6
     - A 5-bit ZQ code has an LSB near 4.9% of a leg at ff, and with the pull-up searched against
       a low pull-down, ODT lands near 54 Ohm.
     - serious
     - 7-bit codes with an LSB of at most 1.5% of a leg at ff, and a ZQ budget of 6% in all.
     - Blocks bench at ff (``signoff sim signoff/slice.toml blocks --corner ff``) prints odt_ohm
       and the LSB at the chosen codes (pd_lsb_pct 1.314, pu_lsb_pct 1.325). Logic bench case
       zq_rzq_high: RZQ 2.5% high moves the pull-down code from 62 to 59.
   * - 7
     - The select retime path can land the tap switch after 547 ps, where the two taps differ,
       and make a runt pulse that upsets div4. The lane never steps its code, so it can't see this.
     - moderate
     - The switch lands 0.1 to 0.5 ns after the selected tap falls at every corner.
     - Row phase_glitch: the shortest ck or ckb pulse while stepping up, down and across 15 to 0,
       at every corner, with the select's arrival swept over a whole ck period (case R2).
   * - 8
     - A ZQ search that ran out of range restored the reset code in place of the end code, which
       is the nearest to 240 Ohm.
     - moderate
     - Keep the end code and set zq_range. Size the legs so that the crossing lies in the inner
       80% of the range at ss and ff.
     - Logic bench cases zq_legs_short (pull-down code 127 kept, zq_range) and zq_rzq_open (code 0
       kept, zq_range). zq bench at ss and ff: pull-down at 74.8% and 25.2% of the range, pull-up
       at 66.1% and 38.6%. The blocks bench prints pd_at_end and pu_at_end (0 at every corner).
   * - 9
     - The ZQ time-out could never fire, because range exhaustion always came first.
     - moderate
     - Each step waits for comparator-valid. The time-out guards a comparator that never
       resolves, and ZQ_LIMIT resets above the full search length.
     - Logic bench cases zq_rzq_open (range after 130 cycles, no time-out) and zq_no_valid
       (time-out after 200 cycles, reset codes kept). The fault zq_timeout_counts_decisions fails
       row zq_timeout. In transistors valid is low in precharge and high after each decision
       (case A4), which the zq bench checks at every cycle.
   * - 10
     - Peak-distortion analysis on the tap C pulse shows a false eye of almost 1 UI, because
       rx_amp clips, and would hand over a phase up to 0.25 UI off centre.
     - moderate
     - Peak-distortion analysis at the pad only. Tap timing is the pad's crossing spread moved by
       rx_amp's delay and duty-cycle tables.
     - The lane (``signoff sim signoff/slice.toml lane --corner C``) prints tap_c_eye_width_ui
       beside the model's model_tap_c_eye_width_ui (0.6621 against 0.6797 UI at tt), and
       eye_height_error_pct and eye_width_error_pct (at most 14.20 % and 8.36 % over the corners
       against the worst-case eye, before B6 made the comparison like for like), in ``signoff run
       -j 6 signoff/slice.toml`` at commit 2fe1da5. The margin scan of
       ``make lane-margin`` (``LANE_PHASE_STEPS=N signoff sim signoff/slice.toml lane --corner tt``
       for N from -2 to +2 at commit 810d90e, recorded by ``doc/plots/lane_runs.py``) gave no errors
       in 272 bits at every step, on the even and the odd bits, so the trained code has two steps
       (0.25 UI) of margin on each side. Extra runs at -3 and +3 gave 17 and 2 errors.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The read loop goes on tracking during writes. The slicers see the slice's own write edges,
       so about 64 write bits can move the code two steps (0.25 UI), and the next read starts
       with almost no margin.
     - serious
     - A read-data-valid input, aligned to the captured bits, freezes the early/late counts, the
       filter and the phase code outside read data.
     - Logic bench case read_write_read: no code moved during 512 write bits half a UI off the
       read timing, and 149 words after them right at latency 3.
   * - R2
     - A select bit that lands in the retime flop's aperture resolves late, the switch lands after
       the 0.5 ns limit, and a runt pulse makes div4 miscount for good.
     - serious
     - A synchroniser stage clocked by the selected ck ahead of the falling-edge retime flop.
     - The phase bench sweeps the select's arrival over one whole ck period, and phase_glitch is
       the worst over all arrivals.
   * - R3
     - rx_amp offset and Vref error (up to 33 mV together) are missing from the timing budget and
       from jtol_hf. Slicing 33 mV off centre in a 100 mV half-eye costs 0.06 to 0.09 UI a side.
     - serious
     - The timing budget includes the slicing error, and jtol_hf is computed with the Vref level
       33 mV above and below the eye centre, the worse of the two counting.
     - tests/test_model_loop.py, test_slicing_corners_move_the_vref_level. The blocks bench prints
       jtol_hf_threshold_up_uipp and jtol_hf_threshold_down_uipp at every corner. The rx bench's
       offset_mv gives the receiver's part.
   * - R4
     - Training fixes each bit's offset within a word but not the word, so two DQ bits whose
       dividers start two bits apart deliver words one apart in the same wclk cycle.
     - serious
     - Training also sets each bit's ring pointer in whole words from the known pattern position.
     - Every link case of the logic bench starts the eight dividers in different states and checks
       all eight bits at one wclk cycle.

Cases of later changes
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - rx_amp's mirror stage gave -0.039 to +0.149 UI of duty-cycle error in ten samples at tt,
       against 0.03 UI in the timing budget. The offset row cannot see it, because the mirrors
       move the offset by under 2 mV a sigma.
     - serious
     - A receiver in which no mirror sets an edge: resistor-loaded stages, two inverters blended on
       one node, a tail carried with the input common mode by two MIM capacitors, and a second
       stage centred halfway on a replica of the converting inverters. Rows for the duty-cycle
       error at every corner and under mismatch.
     - Rows rx_duty and rx_duty_mismatch of the rx bench
       (``signoff sim signoff/slice.toml rx --corner C``), with a PRBS and the real tap E load, and
       the same bench at ss and 0 °C (``--corner ss --at temp=0``).
   * - A2
     - With D = 2 the model's 0.5 MHz tolerance on the ss slice falls below 2 UIpp at the
       trimmed interval (1.836 UIpp in one run), while D = 1 holds it (3.086 UIpp). A fixed depth fails the
       row at some corner.
     - serious
     - D is a trained code. The model runs D = 1, 2 and 3 at each corner and takes the depth whose
       smaller margin over the two rows is largest. Training programs it into LOOP.
     - The blocks bench (``signoff sim signoff/slice.toml blocks --corner C``) prints jtol at each
       depth and the chosen depth (D = 1 at every corner in ``signoff run -j 6 signoff/slice.toml``
       at commit 2fe1da5), and fails when the RTL trained at another depth. tests/test_model_estimates.py, test_depth_takes_the_largest_smaller_margin.
   * - A3
     - The logic cannot tell when the DRAM sends the training frame, when the captured bits are
       read data, or when PRBS is sent, so training can align on other data and the loops track
       writes (case R1).
     - serious
     - Four pins beside the register bus carry what the controller knows: train_start,
       read_valid (one per bit), pattern_send and pattern_check.
     - Logic bench cases train_short, train_long and read_write_read.
   * - A4
     - The slicer alone as ZQ comparator has a mismatch offset of sigma 11.7 mV (8 samples at tt),
       which moved Ron by -3.3% to +3.9% and exceeded the 2% line for comparator offset and vhalfq
       in 5 of 8 samples. A 3 sigma offset would take Ron about 8% off, near the 10% row once the
       LSB is added.
     - serious
     - A resistor-loaded NMOS preamplifier (pair 10 um by 1 um, gain 8.6 to 10.9, bias switched
       off by en) between the input steering and the slicer. valid is taken from the StrongARM
       nodes, which the slicer now brings out as ports sn and sp.
     - zq bench at tt with 10 mismatch samples from a configuration that adds a samples row on the
       ZQ figures: offset sigma 2.55 mV, Ron -0.9% to +1.4%, ODT -1.7% to -0.6%. zq bench at tt,
       ss and ff (``signoff sim signoff/slice.toml zq --corner C``), which fails a cycle whose valid
       is high in precharge or low after the decision.

Review of the built slice
-------------------------

The built slice was reviewed by reading its netlists, benches, model and documents, with short block
simulations, and the changed plan was read again by a reviewer who had no part in it. Cases B1 to B8
come from the built design and C1 to C3 from the review of the change. The figures below come from
``.ci/run`` on a clean clone of commit f25a592, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - rx_amp's tail bootstrap capacitor on inn kicked Vref. On the long channel the Vref node
       rippled 32.9, 31.0 and 35.0 mV peak to peak at tt, ss and ff and sat 15.6 mV higher at the
       bit centres under a 1 than under a 0. The lane measured its eye about the mean Vref, so no
       row saw it, and a byte puts eight tails on one DAC.
     - serious
     - The reference-side capacitor goes to vss through the new rx_amp port boost_ref. Each DQ
       receiver takes Vref and nbias through its own rx_filter, and one bias and one vref_dac
       serve the byte (cells/byte.spice). rx_slice takes vref, nbias and vmid as ports.
     - Byte bench in three patterns at every corner (rows vref_shift and vref_disturbance):
       vref_shift 1.728 and 1.860 mV and vref_disturbance 1.354 and 1.414 mV at tt and ff, worst receiver and pattern. At ss the byte deck of that run was stopped for memory (Design failures, Byte bench out of memory), and ss comes from ``signoff sim signoff/slice.toml byte --corner ss`` at commit 93366e0: vref_shift 1.617 mV and vref_disturbance 1.353 mV, patterns one after another, 48 minutes of wall time. tests/test_byte.py.
   * - B2
     - The rx bench fed Vref from an ideal source through 1 kOhm with no decoupling, so rx_duty,
       its samples, the cold row and the rx fault were judged against a Vref that swung 87.6 mV
       peak to peak.
     - serious
     - The rx bench takes Vref from vref_dac at the code that the model's rule gives for the
       bench's pad centre, through the receiver's own rx_filter, and loads tap E with the delay
       line itself.
     - rx bench at every corner, ten samples at tt and ss at 0 C: rx_duty 0.0012, 0.0050 and 0.0060 UI at tt, ss and ff, -0.0142 to 0.0136 UI and offset -2.088 to 3.836 mV in ten samples at tt, 0.0145 UI at ss and 0 C. The rx fault (rx_boost_both_on_inn) is caught on this bench. The pending row
       rx_duty_ss_cold keeps its three attempts, now 2 of 10 samples outside (run named there).
   * - B3
     - The receive energy left out the charge into the slice's sixteen tap lines, because ideal
       sources drove them, and counted bias and vref_dac at one eighth while every rx_slice held
       both.
     - serious
     - Each tap line is driven by a kit inverter on vdd_dll (bench/dll_taps.spice), whose charge
       the lane counts as tap_energy_pj_per_bit. bias and vref_dac sit outside the slice on their
       own sources, counted at one eighth.
     - Lane at every corner: rx_energy_pj_per_bit 2.716, 2.451 and 3.057 pJ/bit at tt, ss and ff, of which tap_energy_pj_per_bit 1.359, 1.294 and 1.451. The energy terms are defined in the datasheet (Lane, Energy).
       tests/test_lane.py energy cases.
   * - B4
     - The delay trim had no code to spare at the extremes: cell B sat at code 0 at ss (0.2732 UI)
       and cell A at code 3 at ff, while ten samples at tt spread 0.023 UI.
     - serious
     - delay_cell resized with the same twelve devices, and a poly resistor ahead of cell A gives
       it cell B's input edge, so one code table serves both cells and the chosen code sits at 1
       or 2 at every corner.
     - Row interval_mismatch_extremes, ten samples at ss and ff, and interval_mismatch at tt:
       0.2216 to 0.2756 UI at ss and 0.2198 to 0.2755 UI at ff in ten samples each, 0.2177 to 0.2734 UI at tt. signoff run signoff/delay_cell.toml.
   * - B5
     - At process fs the selector started with ck and ckb swapped and settled near 5 ns, so the
       lane bench stopped before its transistor lane.
     - serious
     - phase_mux takes rst and passes the select straight to its enables while rst is high. The
       phase bench's edge table counts settled edges in order.
     - Row phase_startup on the phase bench, the worst of five initial states at every corner:
       0 periods at tt, ss and ff (limit 4). The same search on the cell before the reset read 2 periods at ss and 0 C. The lane at fs and sf from a scratch configuration at commit 1054bbe: 0 errors of 272
       at each (datasheet, Crossed corners). tests/test_phase.py start-up cases.
   * - B6
     - The model's eye error compared a worst-case peak-distortion eye with the lane's 272-bit PRBS7
       eye. The pulse's tail past 7 UI, which PRBS7 never fills, made the two definitions alone
       differ by 33.8 mV and 0.032 UI at tt.
     - serious
     - The lane compares its pad eye with the pulse superposed over exactly the bits it sent,
       measured by its own eye function in its window about its mean Vref. The worst-case eye is
       printed beside it and stays what the budget and the code choice use.
     - Rows model_height and model_width on the lane: 1.11 %, 0.67 % and 2.09 % in height and
       1.22 %, 0.53 % and 2.54 % in width at tt, ss and ff (``signoff sim -j 1 signoff/slice.toml
       lane --corner C`` at commits 9077ac4, 402022b and 8df431b, which differ in tests and documents
       only). tests/test_model_pda.py long-tail and doubled-cursor cases.
   * - B7
     - Jitter tolerance came from one seed with its sinusoid at phase 0, and pass or fail was not
       monotonic in amplitude, so a doubling search could land above a hole.
     - serious
     - Eight seeds, each with its own jitter phase and random draw, a scan from zero in 0.05 UIpp
       steps at 0.5 MHz and 0.01 UIpp at 50 MHz to the first amplitude at which any seed fails, and
       a bisection of that step. The loop runs batched over seeds and amplitudes.
     - Blocks bench at commit d219719 (``signoff sim -j 1 --out build/runs/blocks_C signoff/slice.toml
       blocks --corner C``): jtol_lf 2.294, 1.956 and 2.331 UIpp and jtol_hf 0.237, 0.216 and
       0.170 UIpp at tt, ss and ff. jtol_lf misses 2.0 at ss and stands in signoff/pending with
       three attempts (doc/attempts/jtol_lf_ss_1.rst to _3.rst). tests/test_model_loop.py: a scan
       that must stop below a hole, batched against single runs, the weakest seed, the run length
       at a 400 ps UI.
   * - B8
     - The tracking line assumed every edge kept an interval from the sample and came out two to
       three times the loop run's worst margin. The odd samples on ckb are watched by no early/late
       pair, and the model used 11 bits of loop latency where the routed select gives 15 at ss.
     - moderate
     - The tracking line is the worst margin of a loop run at 2 UIpp and 0.5 MHz, with the old
       bound printed beside it. The loop latency at each corner is the logic bench's 11 bits plus
       two bits a ck period of the routed select's arrival (15, 15 and 13 bits). A study estimates a
       second early/late pair on ckb.
     - tests/test_model_budget.py, the tracking line against the run at D = 1, 2 and 3 and the
       timing lines doubled or left out. flow/select_latency.py at commit 530a270 writes
       model/select_arrival.csv. ``make ckb-study`` at commit d219719 (doc/plots/ckb_study.csv): at
       D = 2 the second pair gives 4.106, 3.956 and 2.913 UIpp at 0.5 MHz at tt, ss and ff, against
       2.294, 1.956 and 1.606 UIpp with one pair, for an estimated 0.238 to 0.577 pJ/bit.
   * - C1
     - Both bootstrap capacitors on the data side would double the tail's coupling, which
       overcorrects at ss.
     - moderate
     - The reference-side capacitor goes to vss at the same 4 by 4 um.
     - rx_duty at ss on the rx bench with the real DAC: 0.0050 UI, and the rx fault that ties the capacitor to the reference side fails rx_duty.
   * - C2
     - An 8 mV bound about the mean let Vref sit 16 mV apart under a 1 and a 0, and neither the
       voltage budget nor the model's slicing error held the shift.
     - moderate
     - 3 mV on the data-tied shift and 7 mV on the disturbance, and the model's slicing error
       raised from 33 to 42.5 mV a side.
     - Byte bench rows as in B1. jtol_lf and jtol_hf on the blocks bench with 42.5 mV: jtol_lf 2.859, 3.133 and 3.047 UIpp and jtol_hf 0.273, 0.219 and 0.172 UIpp at tt, ss and ff, against 2.0 and 0.15.
   * - C3
     - Eight PRBS7 phases add like a random walk, while byte traffic without bus inversion moves
       every bit together, and nbias, shared by nine tails, moves in phase.
     - moderate
     - The byte bench runs three patterns (eight phases, all in phase, four inverted), and each
       receiver filters nbias.
     - Byte bench, each pattern printed apart, with nbias at each receiver's filter and at the
       shared bias: at tt the three patterns read 1.728, 1.641 and 1.674 mV of shift, nbias 0.982 mV at the worst receiver's filter and 0.301 mV at the shared bias.
