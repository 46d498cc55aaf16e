# zebra-capture

zebra-capture is the data slice of a DDR4-style memory-controller PHY on SKY130 (sky130A): one DQ
bit with its strobe at 1.6 Gb/s in transistors, ZQ calibration, SystemVerilog for a byte of eight
bits, and a Python model. It recovers read data by bang-bang phase selection over sixteen DLL
taps, with a detection interval made of the slice's own delay cells, and it takes the interval's
spread and the phase quantisation from its own transistors.

```
 lane bench
 PRBS7 -> dram_drv 34R --[channel]-- pad_esd + driver (ODT 60R) -> rx_amp (vs vref_dac) -> tap E -+- delay_cell -> tap C -+- delay_cell -> tap L
                                                                                                 |                      |                      |
                                                                                            early slicer      even/odd slicers         late slicer
 DLL taps p0..p15, 800 MHz, 200R --------------------> phase_mux (Gray select) -> ck, ckb --------+----------------------+----------------------+
                                                                                 div4 -> rclk, deser4 x4 -> 16 bits at 200 MHz -> logic (RTL)

 strobe bench
 dqs_t/c -> dram_drv --[channel x2]-- pad_esd x2 + ODT -> rx_amp (diff) -> DLL reference load

 blocks bench
 block tables at the corner -> model (Vref, trims, depth) -> RTL under cocotb on the model -> ZQ and phase codes for the lane
 RZQ 240R -- zq pad_esd -- zq_cal (replicas, comparator) -----^
```

The lane's DLL taps are timed from the strobe as the DRAM sends it, so the trained phase code
absorbs the channel delay at each corner. Strobe-to-data drift is exercised by the model and the
logic bench.

## Results

The slice's figures come from `signoff run signoff/slice.toml` in `.ci/run` on a clean clone of
commit 2af525a, which ended SIGNOFF FAIL with 44 of 45 rows passed, the one missed being the flow's hold slack at the slow corner (-0.010 ns), and with the three faults of the slice caught, in 1 h 31 min on 8 cores. The bench column names the bench of that run that
printed each figure, and `signoff sim signoff/slice.toml BENCH --corner C` runs one bench alone,
where C is the corner. delay_cell and slicer_pair are drawn in Magic, and the lane, lane_short,
blocks, delay, phase and rx benches simulate them from their extracted netlists (wiring capacitance
only). The other blocks are the schematic netlists with the kit's models. Figures marked extracted
blocks come from the schematic with those two blocks extracted, and figures marked block
configuration from a drawn block alone in its own configuration. The jitter tolerances are
estimates of the model, the logic figures come from the RTL, and the flow figures from the logic
routed by the OpenROAD flow.

| figure | tt | ss | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 of 272 | 0 of 272 | 0 of 272 | 0, at least 254 bits | lane | extracted blocks |
| PRBS7 errors, short channel | 0 of 272 | | | 0, at least 254 bits | lane_short at tt | extracted blocks |
| eye at the pad, long channel | 315.6 mV, 0.6855 UI | 304.7 mV, 0.6901 UI | 339.0 mV, 0.6927 UI | 200 mV, 0.55 UI | lane | extracted blocks |
| model eye error against the lane, height and width | 12.96 %, 6.84 % | 11.57 %, 5.47 % | 14.21 %, 8.36 % | 20 % | lane | model, extracted blocks |
| driver pull-down after ZQ | 39.70 Ω | 39.93 Ω | 39.94 Ω | 36 to 44 Ω | blocks | schematic |
| ODT after ZQ | 59.04 Ω | 59.83 Ω | 59.86 Ω | 54 to 66 Ω | blocks | schematic |
| detection interval after trim | 0.2410 to 0.2441 UI | 0.2387 to 0.2732 UI | 0.2455 to 0.2615 UI | 0.2125 to 0.2875 UI | delay | extracted blocks |
| phase selector INL | 0.0020 UI | 0.0022 UI | 0.0015 UI | 0.1 UI | phase | extracted blocks |
| ck/ckb skew | 0.0034 UI | 0.0015 UI | 0.0047 UI | 0.02 UI | phase | extracted blocks |
| shortest ck/ckb pulse while stepping | 540.3 ps | 530.9 ps | 548.1 ps | 500 ps | phase | extracted blocks |
| rx_amp duty-cycle error | 0.0034 UI | 0.0065 UI | 0.0087 UI | 0.03 UI | rx | extracted blocks |
| jitter tolerance at 0.5 MHz | 2.773 UIpp | 3.148 UIpp | 2.953 UIpp | 2.0 UIpp | blocks | model estimate |
| jitter tolerance at 50 MHz | 0.281 UIpp | 0.195 UIpp | 0.234 UIpp | 0.15 UIpp (0.25 stretch) | blocks | model estimate |
| receive energy | 1.278 pJ/bit | 1.105 pJ/bit | 1.540 pJ/bit | 1.0 (stretch) | lane | extracted blocks |
| trained codes (ZQ pd, pu, Vref, trims, phase, D) | 51, 64, 33, 2 and 1, 2, 1 | 95, 84, 33, 1 and 0, 3, 1 | 32, 49, 33, 3 and 2, 2, 1 | | lane | RTL and model |
| capture latency, change through rollovers | 4 word clocks, 0 | | | 4, 0 | logic | RTL |
| flow: routing, antenna, drive violations | 0, 0, 0 | | | 0, 0, 0 | flow | routed logic |
| flow: slack slow (setup, hold) and fast (setup, hold), 5% derate | 0.027, -0.010 (missed), 1.609, 0.087 ns | | | 0 ns or more | flow | routed logic |
| flow with 0.15 ns hold margin, the same slacks | 0.025, 0.216, 1.611, 0.148 ns | | | 0 ns or more | flow bench alone at f857362 | routed logic |
| logic area | 17,093 cells without fill, decap and tap cells, 0.161 mm² of cells after synthesis, 0.399 mm² core | | | | flow | routed logic |
| drawn delay_cell alone, interval at its trim (project row) | 0.2358 UI | 0.2642 UI | 0.2375 UI | 0.2125 to 0.2875 UI | `signoff run signoff/delay_cell.toml` at 5df9fac | block configuration |
| drawn slicer pair alone, early-to-late skew (project row) | 0.00000 UI | 0.00000 UI | 0.00000 UI | 0.01 UI | `signoff run signoff/slicer_pair.toml` at 535b381 | block configuration |

Every row of the specification that has a figure is met at every corner except the flow's hold
slack at the slow corner in that run. The flow now keeps a hold margin of 0.15 ns, and a run of the
flow bench alone with it met all eight flow rows (`NUM_CORES=8 signoff sim signoff/slice.toml flow --corner tt` at commit f857362), but the whole CI run has not been
repeated since. The stretch rows for receive energy (every corner) and 50 MHz tolerance (ss and ff)
are missed. The short channel at tt trains to the same codes except phase 13.

Both drawn blocks pass their own configurations (SIGNOFF PASS) with no DRC error in Magic's full
rules and the kit's KLayout deck, and LVS matches (12 devices and 6 ports for delay_cell, 46
devices and 8 ports for slicer_pair). delay_cell takes 72.226 µm² against a target of 150 µm², and
slicer_pair 299.05 µm² against 400 µm². The layout fault slicer_pair_ref_via is caught by LVS.

The recorded runs, which are make targets and not part of CI, found no error in 1,040 PRBS7 bits of
the long-channel lane at tt, no error at the trained phase code and up to two steps either side of
it (17 and 2 errors of 272 at three steps), and 0 errors in 272 bits on the short channel. Mismatch
samples (10 at tt), the logic bench's cases and training trace, power by block, the sweeps, the
lane's simulation cost, the layouts and their pictures, the crossed corners and the rows not met,
with their recorded attempts, are in the datasheet. Items that are not met, and every part of the
specification that is not built yet, are listed in signoff/pending with their reasons.

## Use

```
make lane               # long-channel transistor lane at typical, draws doc/plots/eye_tt.png
make lane-short         # short-channel lane at typical
make test               # pytest, then signoff run on every configuration in signoff/
make channel-plot       # redraws the channel loss plot
make plots              # runs the lane, then draws its eye, the channel loss, the layouts and the training trace
make sweep              # model sweeps on the nominal slice and its pulse through a 520 ps pole, 840 and 960 CPU s
make sweep-ss           # blocks bench at ss, then the model sweeps on its slice, about 800 CPU s (also -tt, -ff)
make training-trace     # logic bench's drift cases with every bit's loop traced, about 40 CPU seconds
make lane-margin        # long-channel lane at typical with the phase code stepped -2 to +2, about 85 CPU minutes
make lane-long          # long-channel lane at typical comparing 1,040 bits, about 50 CPU minutes
make lane-short-record  # short-channel lane at typical with its eyes and sampling margins, about 17 CPU minutes
make flow               # the logic through the stock OpenROAD flow into build/flow, about 90 CPU minutes
make logic-layout       # the flow's picture of the routed logic, scaled down into doc/plots
```

After pytest, `make test` runs signoff on every configuration in signoff/ but the limits file,
that is signoff/slice.toml and the two drawn blocks' signoff/delay_cell.toml and
signoff/slicer_pair.toml, once `make layout` has drawn the blocks in Magic (build/layout/NAME.gds). `make layout-plots`
redraws the layout pictures in doc/plots with KLayout.

On a fresh clone `make lane` builds the virtual environment, draws the two blocks, runs the lane
at tt (0 errors of 272 bits, with a transient of about 2.5 CPU seconds a bit over 323 bits in the
run at 2fe1da5), draws the eye plot whenever the lane wrote its waveform, and then
returns signoff's status, which is non-zero when a row that gates is missed or has no value. The jitter tolerance sweeps
(`make sweep` and `make sweep-ss`, -tt and -ff, about 800 CPU seconds a corner), the training trace and the recorded lane
runs are not part of CI, and their CSV and plot in doc/plots name the command and the commit that made them.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every transistor bench, one thread a run |
| sky130A PDK under `$PDK_ROOT` | device models, resistors and capacitors, device generators and rules for Magic, Netgen's setup and the KLayout DRC deck |
| Magic, Netgen and KLayout | Magic draws the blocks of layout/, signoff runs Magic, Netgen and KLayout for DRC, LVS and extraction, and KLayout's Python draws the layout pictures |
| Python 3 with the packages pinned in requirements.txt (numpy, pytest, matplotlib, cocotb, pillow) | benches, model, tests and plots, in a virtual environment that `make` builds in build/venv |
| OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the logic from RTL to a routed block on sky130hd, run by flow/run.sh and judged by the flow bench |
| Icarus Verilog | the logic bench and the training under cocotb, installed by `.ci/run` from Debian's packages when it is missing |
| signoff | the sign-off command installed on this kind of machine, which runs the benches at every corner and judges each figure against the locked limits |

The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. `.ci/run` checks the
tools and the PDK, builds the virtual environment, prints the pending list and runs `make test`.

## Repository layout

| folder | contents |
|---|---|
| cells/ | leaf subcircuits (one block a file) and the parents driver, zq_cal, delay_line, rx_slice, dq_slice |
| bench/ | command benches (blocks, lane, strobe, rx, delay, phase, slicer, zq, and delay_block and slicer_skew for the drawn blocks), the channel deck, bench parts (channels, DRAM end, DLL taps) and behavioural views for debugging |
| layout/ | Magic scripts of the drawn blocks, delay_cell and slicer_pair |
| rtl/ | SystemVerilog of the byte's logic, one module a file |
| flow/ | the script, configuration and constraints that take the logic through the OpenROAD flow |
| tb/ | the cocotb logic bench, its unit benches and the training entry that the blocks bench runs |
| model/ | peak distortion, front end, timing budget, bit-by-bit loop, code and depth choice, sweeps |
| signoff/ | sign-off configurations (the slice and the two drawn blocks), locked limits copy, pending list |
| tests/ | pytest cases, with cases/ (inputs written here) and faults/ (deliberate test bugs as patches) |
| doc/ | datasheet, design review, design failures, plots |
