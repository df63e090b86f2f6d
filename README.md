# GODAR

GODAR is a 2 GBd PAM4 receiver slice (4 Gb/s) in SKY130 for the retimer of a pluggable optical module. It runs from
1.71 V to 1.89 V and from 0 °C to 100 °C. The lane terminates the line, equalises it with one source-degenerated
CTLE stage, samples it at half rate on two 1 GHz clock phases with three data slicers and one error slicer each, and
brings the decisions through TSPC demultiplexers to a 32-bit word at 125 MHz. Every slicer has its own 7-bit
threshold DAC with a 4 mV step. The training logic trims the slicer offsets, places the data thresholds at the level
midpoints and keeps tracking them while traffic runs. An IBIS file and a C++ AMI model of the receiver are built for
the board and package teams.

```
bench TX --> channel ------> rx_term --> rx_ctle --+--> phase 0:   3 data + 1 error rx_slicer, each with rx_thdac --> rx_demux4 x 3, rx_retime --+
PAM4 PRBS7   RLGC, 25 cm     100 ohm     boost     |                                                                                         +--> RTL: 2:1, Gray decode,
800 mVppd    -7 dB at 1 GHz  pads, ESD   ctle_off  +--> phase 180: the same                                                                  |    PRBS7 checker, 32 bit
             100 nF coupling                                                                                                                 |    at 125 MHz
clk0, clk180 (1 GHz) --> rx_clkbuf x 4 --> slicers; divider and demux --> rx_clkdiv --> clk250, clk125 -------------------------------------+
vref (1.2 V) --> rx_bias --> CTLE tail, DAC unit currents, vcm_in, vcm_ref
```

## Results

The figures below come from the release run of revision fed3d33 (`signoff run signoff/godar.toml --release`, which
runs the same benches as the `signoff run` of `.ci/run`). rx_term and rx_ctle are drawn in Magic and every bench
simulates their extracted layouts, so a figure marked extracted comes from a transistor run with both of them
extracted and every other block from its schematic. At each corner the lane bench first runs the block simulations
of the model, including the slicer's sampling function, chooses the boost code and sampling phase from the model's
statistical eye with every decision seen through that function, trains the real RTL (Verilator) on the model's
slicer-input samples, and then runs the transistor lane on the codes that the RTL found. The lane's circuit carries
no mismatch sample, so the model's slicers are ideal there. Bits simulated are few (376 a corner in the lane, 544 in
each margin lane), so no error rate is claimed. The table holds every row of the specification and the project's
own rows at the three corners. A cell reads "not run" where the row's bench runs at fewer corners, as the row
itself does, and "samples" where only the mismatch samples of the model bench ran there.

| Figure | tt_27C_1v80 | ss_100C_1v71 | ff_0C_1v89 | Limit (row) | Source |
|---|---|---|---|---|---|
| PRBS7 symbol errors | 0 | 0 | 0 | 0 (prbs_typical, prbs_corners) | extracted |
| Symbols compared | 144 | 144 | 144 | at least 127 (prbs_typical_count, prbs_corners_count) | extracted |
| Smallest eye at the slicer inputs (mV) | 69.2 | 81.7 | 66.0 | at least 40 at ss (eye_height) | extracted |
| Eye read after the slicer clock's crossing (ps) | 106.5 | 121.6 | 86.1 | | extracted |
| Eye width at the slicer inputs (UI) | 0.82 | 0.79 | 0.81 | 0.30 at ss (eye_width, stretch) | extracted |
| Energy per bit, clock buffers included (pJ/bit) | 5.28 | 4.47 | 6.23 | at most 10 at tt (energy) | extracted |
| Symbol errors, both clocks 81.6 ps early | not run | 0 of 272 | not run | 0 over at least 254 at ss (sampling_margin_early, _count) | extracted |
| Symbol errors, both clocks 81.6 ps late | not run | 0 of 272 | not run | 0 over at least 254 at ss (sampling_margin_late, _count) | extracted |
| Differential return loss to 1 GHz (dB) | 23.6 | 18.9 | 21.0 | at least 10 (return_loss) | extracted |
| Model eye on the same PRBS7 sequence (mV) | 63.8 | 78.9 | 60.8 | | model |
| Model eye against transistor eye (%) | 7.8 | 3.4 | 7.9 | at most 20 (stat_eye_agreement) | model, extracted |
| AMI model eye on the same PRBS7 sequence (mV) | 64.0 | 78.7 | 61.0 | | AMI model |
| AMI model eye against transistor eye (%) | 7.5 | 3.7 | 7.6 | at most 20 (ami_agreement) | AMI model, extracted |
| Error bits off their own symbol's decision | 0 of 36 | 0 of 36 | 0 of 36 | 0 (error_bit_alignment, own row) | extracted |
| Slicer threshold error, worst of 16 samples (mV) | 21.56 | 15.32 | 24.03 | at most 12 (threshold_error, missed) | schematic |
| Raw slicer offset before trim, largest of 16 samples and sigma (mV) | 16.3, 6.36 | 16.6, 6.75 | 15.6, 5.89 | reported (raw_offset, stretch) | schematic |
| DAC reach left above a 210 mV outer level (mV) | 20.4 | 17.3 | 24.9 | at least 0 (dac_range_left, own row) | schematic |
| Drift error, worst of 4 samples (mV) | 5.5 | 4.8 | 6.2 | at most 10 (drift_tracking) | model |
| Jitter-free window at an estimated 1e-12 SER (UI) | 0.556 to 0.584 (samples) | 0.408 | 0.364 to 0.652 (samples) | at least 0.12 at ss (jitter_free_window) | model |
| CTLE boost at code 15 (dB) | 9.38 to 9.41 (samples) | 9.58 | 8.24 to 8.29 (samples) | 9 at ss (ctle_boost, stretch) | model, extracted CTLE |
| Pad common mode settled within 10 mV from discharged coupling capacitors, transmitter idling at 0.9 V (us) | 337 | 378 | 305 | at most 960 (startup_settle_us, own row) | extracted |
| Capture and demux errors, least setup margin (ps) | 0, 270 | 0, 212 | 0, 321 | 0, 0 (capture rows, own) | schematic |
| Logic bench failed checks, cases | 0, 12 (no corner) | | | 0, at least 4 (logic_failures, logic_cases) | RTL |
| Logic setup slack after routing (ns) | not timed | +0.221 (slow Liberty) | +2.297 (fast Liberty) | at least 0 (flow_setup_slack) | routed logic |
| Logic hold slack after routing (ns) | not timed | +0.326 (slow Liberty) | +0.110 (fast Liberty) | at least 0 (flow_hold_slack) | routed logic |
| Detailed router violations | 0 (no corner) | | | 0 (flow_route_violations) | routed logic |
| Outer level at the slicer inputs (mV) | 183 | 196 | 164 | architecture: 140 to 210 | extracted |
| Boost code chosen by the model | 6 | 4 | 10 | | model |
| Decision delay and aperture of the slicer (ps) | 106.6, 124.2 | 121.7, 224.0 | 86.1, 85.8 | | model, schematic slicer |
| Trained data codes, phase 0 (low, middle, high) | 32, 64, 95 | 31, 64, 96 | 36, 64, 92 | | RTL on the model |
| CPU seconds per simulated bit, lane deck | 0.88 | 0.83 | 0.92 | | |

The training logic is one shared datapath since revision a2f2872. The rows that it sets (drift error, logic bench,
routed logic and trained codes) come from the CI run of that revision below, the rest from the release run of
revision fed3d33; the lanes of that CI run gave the same symbol errors, eyes and agreement figures. The logic's slow
and fast timing uses the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, because the kit has no view at 1.71 V and
100 °C, and the flow does not time the typical corner. The routed block holds 16102 cells; setup is met by 0.22 ns,
short of the 0.5 ns that the plan aims at (datasheet, section 7.5).

The drawn cells are also signed off on their own (`signoff run signoff/rx_term.toml` and `signoff/rx_ctle.toml`):
DRC clean in Magic's full rules and the kit's KLayout deck, LVS match, and their own rows met at the three corners.
Their release runs end SIGNOFF PASS. The release run of `godar.toml` (revision fed3d33) failed, because its bars
allow no open row and the threshold and logic setup rows were missed; the logic setup row has been met since, and
the threshold row is still missed (datasheet, section 11). The datasheet, `doc/datasheet.rst`, gives the figures with their runs.

`.ci/run` on a fresh clone of revision a2f2872 with an empty HOME passed in 54 minutes on 8 cores (370 CPU
minutes): SIGNOFF PASS on both drawn cells and SIGNOFF OPEN on `godar.toml` (28 of 29 spec items, threshold_error
open as listed), with every planted fault caught. The flow bench starts first and took 38 minutes, and the model
runs ended after 45; both are above CI's aims (datasheet, section 11).

Rows that are not yet met are listed in `signoff/pending` with their reasons and best figures, and CI prints them.
The list also holds the project's own open items: the sampling function's early edge, the slicer's resolve time at
the slow corner and the slicer bench's stand-in load for the other phase.

## Getting started

Two commands set up a fresh machine (as root) and run the work. The first runs the transistor lane at the typical
corner and prints its figures. The second runs the tests and the whole sign-off, as CI does.

```
make setup lane
make setup check
```

The project needs `signoff`, the sign-off command of this machine, besides ngspice, xschem, Magic, netgen, KLayout's
Python module, Icarus Verilog, Verilator, yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, g++ and the
SKY130 kit under `$PDK_ROOT`. `make setup` installs g++ and the Python packages of `requirements.txt`, pyibis-ami
among them, which reads the IBIS file back and runs the AMI model. `make check` runs `signoff run`
on every configuration in `signoff/`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

Longer runs stay outside CI and record their results, failures too: `make sweeps` runs the block benches at the
three corners into `runs/blocks.txt`, `make crossings` runs them at the crossed corners (slow and cold, fast and hot
at low supply, resistors and capacitors against the transistors) into `runs/crossings.txt`, `make margin` scans the
transistor lane's sampling phase at ss_100C_1v71 and tt_27C_1v80 into `runs/margin.txt` and `doc/margin_scan.png`,
and `make figures` redraws the model's bathtub and training trace in `doc/`. `make layout` draws rx_term and rx_ctle
in Magic into `build/layout/`, and `make layout-plots` draws `doc/rx_term_layout.png` and `doc/rx_ctle_layout.png`
from their GDS with `layout/plot.py`.

`make flow` runs the training logic through the stock OpenROAD flow on sky130hd into `build/flow` (`FLOW_CORES`
threads, one a core by default) and prints its slack, violations, cells and area, as the sign-off bench `flow` does. `make ibis`
writes the IBIS file from transistor runs of the extracted rx_term into `build/ibis/`, and `make ibis-update` copies it
to `ibis/godar_rx.ibs`, which sign-off compares with a fresh build. `make ami` builds the AMI model library with g++,
`make ami-data` writes the AMI model's corner data in `ami/data/` from lane runs (training on the model included), and
`make package` gathers the IBIS file, the .ami file, the library and its data in `build/package/`, after checking
that the library needs no symbol version newer than glibc 2.17. The library opens its data relative to its own
folder and finds its sampling phase and PAM4 thresholds on whatever channel a simulator gives it (datasheet,
section 9).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | Magic scripts that draw rx_term and rx_ctle, and the picture script |
| `spice/` | SPICE levels above the leaves, and the channel subcircuit generated by `make channel` |
| `rtl/` | receive-path and training logic in SystemVerilog |
| `flow/` | OpenROAD flow configuration, SDC and post-tree repair script of the logic |
| `ibis/` | IBIS file of the receiver pin pair, written by `make ibis` and `make ibis-update` |
| `ami/` | C++ AMI model, its .ami parameter file and corner data (`ami/data/`, written by `make ami-data`) |
| `godar/` | Python: channel, bench transmitter, PRBS7, measurements, the model (`godar/model/`), the closed-loop logic bench, the lane bench, the flow script, the IBIS writer and the AMI model's data and runner |
| `benches/` | ngspice benches (slicer, slicer_demux, startup) and block benches in `benches/blocks/`, run with `signoff sim signoff/godar.toml BENCH` |
| `signoff/` | sign-off configuration, locked limits, the parts it includes, pending list |
| `tests/` | pytest tests, RTL testbenches, logic cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, figures |
