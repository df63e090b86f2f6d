# GODAR

GODAR is a 2 GBd PAM4 receiver slice (4 Gb/s) in SKY130 for the retimer of a pluggable optical module. It runs from
1.71 V to 1.89 V and from 0 °C to 100 °C. The lane terminates the line, equalises it with one source-degenerated
CTLE stage, samples it at half rate on two 1 GHz clock phases with three data slicers and one error slicer each, and
brings the decisions through TSPC demultiplexers to a 32-bit word at 125 MHz. Every slicer has its own 7-bit
threshold DAC with a 4 mV step.

```
bench TX --> channel ------> rx_term --> rx_ctle --+--> phase 0:   3 data + 1 error rx_slicer, each with rx_thdac --> rx_demux4 x 3, rx_retime --+
PAM4 PRBS7   RLGC, 25 cm     100 ohm     boost     |                                                                                         +--> RTL: 2:1, Gray decode,
800 mVppd    -7 dB at 1 GHz  pads, ESD   ctle_off  +--> phase 180: the same                                                                  |    PRBS7 checker, 32 bit
             100 nF coupling                                                                                                                 |    at 125 MHz
clk0, clk180 (1 GHz) --> rx_clkbuf x 4 --> slicers; divider and demux --> rx_clkdiv --> clk250, clk125 -------------------------------------+
vref (1.2 V) --> rx_bias --> CTLE tail, DAC unit currents, vcm_in, vcm_ref
```

## Results

The figures below come from the sign-off run of this revision (`signoff run signoff/godar.toml`, as `.ci/run` runs
it). rx_term and rx_ctle are drawn in Magic and every bench simulates their extracted layouts, so a figure marked
extracted comes from a transistor run with both of them extracted and every other block from its schematic. At each
corner the lane bench first runs the block simulations of the model, including the slicer's sampling function,
chooses the boost code and sampling phase from the model's statistical eye with every decision seen through that
function, trains the real RTL (Verilator) on the model's slicer-input samples, and then runs the transistor lane on
the codes that the RTL found. The lane's circuit carries no mismatch sample, so the model's slicers are ideal there.
Bits simulated are few (376 a corner in the lane, 544 in each margin lane), so no error rate is claimed.

| Figure | tt_27C_1v80 | ss_100C_1v71 | ff_0C_1v89 | Limit (row) | Source |
|---|---|---|---|---|---|
| PRBS7 symbol errors | 0 | 0 | 0 | 0 (prbs_typical, prbs_corners) | extracted |
| Symbols compared | 144 | 144 | 144 | at least 127 | extracted |
| Smallest eye at the slicer inputs (mV) | 68.8 | 81.9 | 65.3 | at least 40 at ss (eye_height) | extracted |
| Eye read after the slicer clock's crossing (ps) | 106.6 | 121.6 | 85.9 | | extracted |
| Eye width at the slicer inputs (UI) | 0.82 | 0.78 | 0.81 | 0.30 at ss (eye_width, stretch) | extracted |
| Energy per bit, clock buffers included (pJ/bit) | 5.27 | 4.47 | 6.22 | at most 10 at tt (energy) | extracted |
| Symbol errors, both clocks 81.6 ps early | | 0 of 272 | | 0, 254 symbols (sampling_margin_early) | extracted |
| Symbol errors, both clocks 81.6 ps late | | 0 of 272 | | 0, 254 symbols (sampling_margin_late) | extracted |
| Differential return loss to 1 GHz (dB) | 23.6 | 18.9 | 21.0 | at least 10 (return_loss) | extracted |
| Model eye on the same PRBS7 sequence (mV) | 63.8 | 78.9 | 60.8 | | model |
| Model eye against transistor eye (%) | 7.3 | 3.6 | 7.0 | at most 20 (stat_eye_agreement) | model, extracted |
| AMI model eye against transistor eye (%) | | | | at most 20 (ami_agreement, open) | not built |
| Error bits off their own symbol's decision | 0 of 36 | 0 of 36 | 0 of 36 | 0 (error_bit_alignment, own row) | extracted |
| Slicer threshold error, worst of 16 samples (mV) | 16.88 | 10.71 | 16.84 | at most 12 (threshold_error, open) | schematic |
| DAC reach left above a 210 mV outer level (mV) | 6.5 | 5.0 | 10.6 | at least 0 (dac_range_left, own row) | schematic |
| Drift error, worst of 4 samples (mV) | 11.9 | 11.4 | 5.8 | at most 10 (drift_tracking, open) | model |
| Jitter-free window at an estimated 1e-12 SER (UI) | | 0.408 | | at least 0.12 at ss (jitter_free_window) | model |
| CTLE boost at code 15 (dB) | | 9.59 | | 9 at ss (ctle_boost, stretch) | model, extracted CTLE |
| Pad common mode settled within 10 mV (us) | 337 | 378 | 305 | at most 960 (startup_settle_us, own row) | extracted |
| Capture and demux errors, least setup margin (ps) | 0, 270 | 0, 212 | 0, 321 | 0, 0 (capture rows, own) | schematic |
| Outer level at the slicer inputs (mV) | 183 | 196 | 164 | architecture: 140 to 210 | extracted |
| Boost code chosen by the model | 6 | 4 | 10 | | model |
| Decision delay and aperture of the slicer (ps) | 106.7, 124.2 | 121.7, 224.0 | 86.1, 86.0 | | model, schematic slicer |
| Trained data codes, phase 0 (low, middle, high) | 31, 64, 95 | 31, 63, 96 | 35, 63, 91 | | RTL on the model |
| CPU seconds per simulated bit, lane deck | 1.73 | 1.57 | 1.83 | | |

The drawn cells are also signed off on their own (`signoff run signoff/rx_term.toml` and `signoff/rx_ctle.toml`):
DRC clean in Magic's full rules and the kit's KLayout deck, LVS match, and their own rows met at the three corners.
The logic bench (`signoff sim signoff/godar.toml logic`) runs ten cases with no failed check. The flow rows and the
AMI model are not built. The threshold and drift rows are missed, and the sampling function's fit is not accepted
on the early edge of the phase scan (`make margin`, `runs/margin.txt`), as `signoff/pending` says with the reasons.
The datasheet, `doc/datasheet.rst`, gives the figures with their runs.

Rows that are not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Getting started

Two commands set up a fresh machine (as root) and run the work. The first runs the transistor lane at the typical
corner and prints its figures. The second runs the tests and the whole sign-off, as CI does.

```
make setup lane
make setup check
```

The project needs `signoff`, the sign-off command of this machine, besides ngspice, xschem, Magic, netgen, KLayout's
Python module, Icarus Verilog, Verilator, yosys and the SKY130 kit under `$PDK_ROOT`. `make check` runs `signoff run`
on every configuration in `signoff/`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

Longer runs stay outside CI and record their results, failures too: `make sweeps` runs the block benches at the
three corners into `runs/blocks.txt`, `make crossings` runs them at the crossed corners (slow and cold, fast and hot
at low supply, resistors and capacitors against the transistors) into `runs/crossings.txt`, `make margin` scans the
transistor lane's sampling phase at ss_100C_1v71 and tt_27C_1v80 into `runs/margin.txt` and `doc/margin_scan.png`,
and `make figures` redraws the model's bathtub and training trace in `doc/`. `make layout` draws rx_term and rx_ctle
in Magic into `build/layout/`, and `make layout-plots` draws `doc/rx_term_layout.png` and `doc/rx_ctle_layout.png`
from their GDS with `layout/plot.py`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | Magic scripts that draw rx_term and rx_ctle, and the picture script |
| `spice/` | SPICE levels above the leaves, and the channel subcircuit generated by `make channel` |
| `rtl/` | receive-path and training logic in SystemVerilog |
| `godar/` | Python: channel, bench transmitter, PRBS7, measurements, the model (`godar/model/`), the closed-loop logic bench and the lane bench |
| `benches/` | ngspice benches (slicer, slicer_demux, startup) and block benches in `benches/blocks/`, run with `signoff sim signoff/godar.toml BENCH` |
| `signoff/` | sign-off configuration, locked limits, the parts it includes, pending list |
| `tests/` | pytest tests, RTL testbenches, logic cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, figures |
