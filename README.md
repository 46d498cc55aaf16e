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

Each figure names the run that made it, where C is the corner. Transistor figures come from the
schematic netlists with the kit's models (no block is drawn, so nothing is extracted), the
jitter tolerances are estimates of the model, and the logic figures come from the RTL.

| figure | tt | ss | ff | limit | run | source |
|---|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 of 272 | 0 of 272 | 0 of 272 | 0, at least 254 bits | `signoff sim signoff/slice.toml lane --corner C` | schematic |
| PRBS7 errors, short channel | 0 of 272 | | | 0, at least 254 bits | `signoff sim signoff/slice.toml lane_short --corner tt` | schematic |
| eye at the pad, long channel | 315.6 mV, 0.6855 UI | 304.7 mV, 0.6901 UI | 339.0 mV, 0.6927 UI | 200 mV, 0.55 UI | `signoff sim signoff/slice.toml lane --corner C` | schematic |
| model eye error against the lane, height and width | 12.96 %, 6.84 % | 11.57 %, 5.47 % | 14.21 %, 8.36 % | 20 % | `signoff sim signoff/slice.toml lane --corner C` | model, schematic |
| driver pull-down after ZQ | 39.70 Ω | 39.93 Ω | 39.94 Ω | 36 to 44 Ω | `signoff sim signoff/slice.toml blocks --corner C` | schematic |
| ODT after ZQ | 59.04 Ω | 59.83 Ω | 59.86 Ω | 54 to 66 Ω | `signoff sim signoff/slice.toml blocks --corner C` | schematic |
| detection interval after trim | 0.2311 to 0.2584 UI | 0.2278 to 0.2563 UI | 0.2383 to 0.2706 UI | 0.2125 to 0.2875 UI | `signoff sim signoff/slice.toml delay --corner C` | schematic |
| phase selector INL | 0.0019 UI | 0.0018 UI | 0.0015 UI | 0.1 UI | `signoff sim signoff/slice.toml phase --corner C` | schematic |
| ck/ckb skew | 0.0018 UI | 0.0027 UI | 0.0037 UI | 0.02 UI | `signoff sim signoff/slice.toml phase --corner C` | schematic |
| shortest ck/ckb pulse while stepping | 540.4 ps | 531.3 ps | 541.3 ps | 500 ps | `signoff sim signoff/slice.toml phase --corner C` | schematic |
| rx_amp duty-cycle error | 0.0012 UI | 0.0044 UI | 0.0071 UI | 0.03 UI | `signoff sim signoff/slice.toml rx --corner C` | schematic |
| jitter tolerance at 0.5 MHz | 2.727 UIpp | 3.086 UIpp | 2.836 UIpp | 2.0 UIpp | `signoff sim signoff/slice.toml blocks --corner C` | model estimate |
| jitter tolerance at 50 MHz | 0.312 UIpp | 0.227 UIpp | 0.227 UIpp | 0.15 UIpp (0.25 stretch) | `signoff sim signoff/slice.toml blocks --corner C` | model estimate |
| receive energy | 1.280 pJ/bit | 1.113 pJ/bit | 1.549 pJ/bit | 1.0 (stretch) | `signoff sim signoff/slice.toml lane --corner C` | schematic |
| trained codes (ZQ pd, pu, Vref, trims, phase, D) | 51, 64, 33, 2 and 1, 2, 2 | 95, 84, 33, 1 and 0, 2, 1 | 32, 49, 33, 3 and 2, 2, 1 | | `signoff sim signoff/slice.toml lane --corner C` | RTL and model |
| capture latency, change through rollovers | 4 word clocks, 0 | | | 4, 0 | `signoff sim signoff/slice.toml logic` | RTL |

Every row of the specification that has a figure is met at every corner. The stretch rows for
receive energy (every corner) and 50 MHz tolerance (ss and ff) are missed. The short channel at tt
trains to the same codes except phase 13.

Mismatch samples (10 at tt), the logic bench's cases, energy, the lane's simulation cost and the
crossed corners are in the datasheet. Rows that are not met, and every
part of the specification that is not built yet, are listed in signoff/pending with their
reasons. The flow rows have no figure, because the logic has not been through the OpenROAD flow.

## Use

```
make lane          # long-channel transistor lane at typical, draws doc/plots/eye_tt.png
make lane-short    # short-channel lane at typical
make test          # pytest, then signoff run on every configuration in signoff/
make channel-plot  # redraws the channel loss plot
make sweep         # the model's jitter tolerance sweeps on the nominal slice (PARAMS=SLICE.json for a corner's)
```

On a fresh clone `make lane` builds the virtual environment, runs the lane at tt (about 700 CPU
seconds, 0 errors of 272 bits), draws the eye plot whenever the lane wrote its waveform, and then
returns signoff's status, which is non-zero when a row that gates is missed or has no value. The jitter tolerance sweeps
(`make sweep`, about 300 CPU seconds each) are not part of CI, and their CSV and plot in doc/plots
name the command and the commit that made them.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every transistor bench, one thread a run |
| sky130A PDK under `$PDK_ROOT` | device models, resistors and capacitors |
| Python 3 with the packages pinned in requirements.txt (numpy, pytest, matplotlib, cocotb) | benches, model, tests and plots, in a virtual environment that `make` builds in build/venv |
| Icarus Verilog | the logic bench and the training under cocotb, installed by `.ci/run` from Debian's packages when it is missing |
| signoff | the sign-off command installed on this kind of machine, which runs the benches at every corner and judges each figure against the locked limits |

The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. `.ci/run` checks the
tools and the PDK, builds the virtual environment, prints the pending list and runs `make test`.

## Repository layout

| folder | contents |
|---|---|
| cells/ | leaf subcircuits (one block a file) and the parents driver, zq_cal, delay_line, rx_slice, dq_slice |
| bench/ | command benches (blocks, lane, strobe, rx, delay, phase, slicer, zq), the channel deck, bench parts (channels, DRAM end, DLL taps) and behavioural views for debugging |
| rtl/ | SystemVerilog of the byte's logic, one module a file |
| tb/ | the cocotb logic bench, its unit benches and the training entry that the blocks bench runs |
| model/ | peak distortion, front end, timing budget, bit-by-bit loop, code and depth choice, sweeps |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | pytest cases, with cases/ (inputs written here) and faults/ (deliberate test bugs as patches) |
| doc/ | datasheet, design review, design failures, plots |
