# zebra-capture

zebra-capture is the data slice of a DDR4-style memory-controller PHY on SKY130 (sky130A): one
DQ bit with its strobe at 1.6 Gb/s, in transistors, with ZQ calibration and logic for a byte of
eight bits to follow. It recovers read data by bang-bang phase selection over sixteen DLL taps,
with a detection interval made of the slice's own delay cells, and it takes the interval's spread
and the phase quantisation from its own transistors.

```
 PRBS7 -> dram_drv 34R --[channel]-- pad_esd + driver (ODT 60R) -> rx_amp (vs vref_dac) -> tap E -+- delay_cell -> tap C -+- delay_cell -> tap L
                                                                                                 |                      |                      |
 dqs_t/c -> dram_drv --[channel x2]-- pad_esd x2 + ODT -> rx_amp (diff) -> DLL reference load    early slicer    even/odd slicers          late slicer
 DLL taps p0..p15, 800 MHz -------------------------> phase_mux (Gray select) -> ck, ckb ---------+----------------+----------------------+
                                                                              div4 -> rclk, deser4 x4 -> 16 bits at 200 MHz
```

## Results

Each figure names the run that made it. All figures come from schematic netlists (no block is
drawn yet) with the kit's models, through `signoff sim` or `signoff run` on
signoff/slice.toml.

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors, long channel, tt | 0 of 272 bits (even 0, odd 0) | 0, at least 254 bits | lane, tt |
| PRBS7 errors, short channel, tt | 0 of 272 bits | 0, at least 254 bits | lane_short, tt |
| PRBS7 errors, long channel, ss and ff | 0 of 272 bits at each | 0, at least 254 bits | lane, ss and ff |
| eye at the receiver pad, long channel | 321 mV, 0.690 UI (tt); 303 mV, 0.686 UI (ss); 340 mV, 0.692 UI (ff) | 200 mV, 0.55 UI | lane, each corner |
| eye at tap C, long channel, tt | 0.661 UI | printed | lane, tt |
| receive energy (VDD and the receive path's VDDQ) | 1.47 (tt), 1.27 (ss), 1.77 (ff) pJ/bit | 1.0 (stretch) | lane, each corner |
| trained codes, long channel, tt | ODT 73, Vref 33, trims 2 and 1, phase 3 | | lane, tt |
| channel loss at 800 MHz | 3.00 dB short, 8.00 dB long | 2.85-3.15, 7.6-8.4 | channel |
| detection interval after trim | 0.2356 to 0.2611 UI over tt, ss, ff; 0.2301 to 0.2649 UI in 10 mismatch samples | 0.2125-0.2875 | delay |
| phase selector INL | 0.0017 UI worst corner; 0.0068 UI worst of 10 samples | 0.1 | phase |
| ck/ckb skew | 0.0023 UI worst corner; 0.0112 UI worst of 10 samples | 0.02 | phase |
| shortest ck/ckb pulse while stepping | 531.7 ps (ss) | 500 | phase |
| rx_amp offset | -12.5 to +15.5 mV in 10 samples | 25 | rx |

The runs: `signoff sim signoff/slice.toml lane --corner C` for C = tt, ss, ff, and
`signoff sim signoff/slice.toml lane_short --corner tt`; the block rows come from
`signoff sim signoff/slice.toml channel delay rx phase` (every corner, and 10 mismatch samples at
tt where a row asks for them). `make test` repeats all of them in `signoff run`.
The eye rows are specified on extracted transistors at ss; no block is drawn yet, so these
figures are from the schematic, and the layouts are open in signoff/pending.

Rows that are not met, and every part of the specification that is not built yet, are listed in
signoff/pending with their reasons.

## Use

```
make lane     # long-channel transistor lane at typical: errors, bits, eye; writes doc/plots/eye_tt.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`make lane-short` runs the short channel, and `make channel-plot` redraws the channel loss plot.

## Tools

The project needs ngspice (45), the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages
pinned in requirements.txt, and `signoff`, the sign-off command installed on this kind of
machine, which runs the benches at every corner and judges each figure against the locked
limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list. `.ci/run` installs the Python packages
in a virtual environment, prints the pending list and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf subcircuits (one block a file) and the parents driver, delay_line, rx_slice, dq_slice |
| bench/ | command benches, the channel deck, bench parts (channels, DRAM end, DLL taps) and behavioural views for debugging |
| model/ | code-choice rules (trim, Vref, phase) |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | pytest cases (cases/ written here) |
| doc/ | datasheet, design review, design failures, plots |
