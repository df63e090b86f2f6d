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

The lane figures below come from `signoff sim signoff/godar.toml lane --corner CORNER` on this revision, with
every block of the data path as transistors from the schematics (no block is drawn yet). At each corner the bench
first runs the block simulations of the model, chooses the boost code and sampling instant from the model's
statistical eye, trains the real RTL (Verilator) on the model's slicer-input samples, and then runs the transistor
lane on the codes that the RTL found. The lane's circuit carries no mismatch sample, so the model's slicers are
ideal there and the trim finds no offsets to remove. The model bench's mismatch samples run the slicer deck, which
gives the model the eight slicers of each sample. Bits simulated are few (376 a corner), so no error rate is
claimed.

| Figure | tt_27C_1v80 | ss_100C_1v71 | ff_0C_1v89 | Limit (row) | Source |
|---|---|---|---|---|---|
| PRBS7 symbol errors | 0 | 0 | 0 | 0 (prbs_typical, prbs_corners) | schematic |
| Symbols compared | 144 | 144 | 144 | at least 127 | schematic |
| Smallest eye at the slicer inputs (mV) | 69.9 | 83.3 | 64.3 | at least 40 at ss (eye_height) | schematic |
| Eye width at the slicer inputs (UI) | 0.82 | 0.80 | 0.80 | 0.30 at ss (eye_width, stretch) | schematic |
| Energy per bit, clock buffers included (pJ/bit) | 5.26 | 4.46 | 6.21 | at most 10 at tt (energy) | schematic |
| Model eye on the same PRBS7 sequence (mV) | 67.7 | 82.1 | 63.6 | | model |
| Model eye against transistor eye (%) | 3.0 | 1.4 | 1.1 | at most 20 (stat_eye_agreement) | model, schematic |
| Error bits off their own symbol's decision | 0 of 36 | 0 of 36 | 0 of 36 | 0 (error_bit_alignment, own row) | schematic |
| Slicer threshold error, worst of 16 samples (mV) | 17.26 | 18.37 | 21.86 | at most 12 (threshold_error, open) | schematic |
| Drift error, worst of 4 samples (mV) | 6.3 | 8.2 | 5.6 | at most 10 (drift_tracking) | model |
| Outer level at the slicer inputs (mV) | 183 | 198 | 166 | architecture: 140 to 210 | schematic |
| Boost code chosen by the model | 7 | 5 | 12 | | model |
| Trained data codes, phase 0 (low, middle, high) | 33, 64, 94 | 30, 63, 97 | 36, 63, 90 | | RTL on the model |
| CPU seconds per simulated bit, lane deck | 1.43 | 1.25 | 1.49 | | |

The figures come from the sign-off run of this revision (`signoff run signoff/godar.toml`, as `.ci/run` runs it),
whose benches give the same figures one at a time with `signoff sim`. The model rows at ss_100C_1v71 come from the
run without a mismatch sample: a jitter-free window of 0.66 UI at an estimated 1e-12 symbol error rate with 2 mV rms
noise and 2 ps rms random jitter (row jitter_free_window, at least 0.12), and 9.32 dB of CTLE boost at code 15
(stretch row ctle_boost). The logic bench (`signoff sim signoff/godar.toml logic`) runs ten cases with no failed
check. The threshold row is open, as `signoff/pending` says.

Rows that are not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Getting started

Two commands set up a fresh machine (as root) and run the work. The first runs the transistor lane at the typical
corner and prints its figures. The second runs the tests and the whole sign-off, as CI does.

```
make setup lane
make setup check
```

The project needs `signoff`, the sign-off command of this machine, besides ngspice, xschem, Icarus Verilog,
Verilator, yosys and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

Longer runs stay outside CI and record their results, failures too: `make sweeps` runs the block benches at the
three corners into `runs/blocks.txt`, `make crossings` runs them at the crossed corners (slow and cold, fast and hot
at low supply, resistors and capacitors against the transistors) into `runs/crossings.txt`, and `make figures`
redraws the model's bathtub and training trace in `doc/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | SPICE levels above the leaves, and the channel subcircuit generated by `make channel` |
| `rtl/` | receive-path and training logic in SystemVerilog |
| `godar/` | Python: channel, bench transmitter, PRBS7, measurements, the model (`godar/model/`), the closed-loop logic bench and the lane bench |
| `benches/` | ngspice benches (slicer, slicer_demux, startup) and block benches in `benches/blocks/`, run with `signoff sim signoff/godar.toml BENCH` |
| `signoff/` | sign-off configuration, locked limits, the parts it includes, pending list |
| `tests/` | pytest tests, RTL testbenches, logic cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, figures |
