.. ===========================================================================
.. datasheet.rst    GODAR receiver slice datasheet
.. ===========================================================================

==========================================
GODAR 2 GBd PAM4 receiver slice, SKY130
==========================================

1. Description
==============

GODAR receives a 2 GBd PAM4 signal (4 Gb/s) across the board of a pluggable optical module. A 100 ohm termination
with pad and ESD feeds a one-stage source-degenerated CTLE with a 4-bit switched-capacitor boost. Two sampling
phases at 1 GHz each hold three data slicers at the level midpoints and one error slicer, every slicer with its own
7-bit current-steering threshold DAC. TSPC demultiplexers bring the decisions to 250 MHz words, and the logic pairs
them, decodes the thermometer code to Gray bits and checks PRBS7.

This revision holds the whole data path as transistors from schematics, the channel model and the receive-path
logic. The training logic, the statistical model, the AMI model and the layouts are not built yet.

2. Operating conditions
=======================

The lane is specified over the conditions below. Sign-off runs the three corners named.

===================  ==========================================================
Supply               1.71 V to 1.89 V
Temperature          0 °C to 100 °C
Corners              tt_27C_1v80, ss_100C_1v71 (res and cap high), ff_0C_1v89 (res and cap low)
Symbol rate          2 GBd PAM4, Gray coded
Input                800 mVppd into 100 ohm from 50 ohm per side, 80 ps edges, AC coupled with 100 nF
Clocks               clk0 and clk180, 1 GHz CMOS squares, 50 ps edges, behind 50 ohm
Reference            vref, 1.2 V bandgap voltage
===================  ==========================================================

3. Ports of the front end
=========================

The table lists the ports of ``rx_afe``, the SPICE level that holds every analog block.

==========================  =========  ===================================================================
Port                        Direction  Function
==========================  =========  ===================================================================
padp, padn                  in         line input after the board coupling capacitors
vref                        in         1.2 V reference for the bias currents
clk0, clk180                in         1 GHz sampling clocks
boost3 .. boost0            in         CTLE boost code, boost3 the MSB
ctle_off                    in         1 steers the CTLE tails into a dummy pair (offset trim)
pPsScB                      in         DAC code bit B of slicer S of phase P (S 0..2 data low to high, 3 error)
th0 .. th23                 out        thermometer bits at 250 MHz, index phase x 12 + slicer x 4 + d
err0, err1                  out        error bit of each phase at 250 MHz
clk250, clk125              out        word clocks from the divider
vdd, vss                    supply     1.8 V nominal
==========================  =========  ===================================================================

Within a 250 MHz word the bit d of a phase is the d-th oldest of its four symbols, and the symbol order is phase 0
d0, phase 180 d0, phase 0 d1 and so on. Each error bit belongs to the newest symbol (d = 3) of its own phase in the
same word. The threshold of a slicer is 4 mV x (code - 63.5), differential, with the references held at the CTLE
output common mode.

4. Channel
==========

The channel is the project's own RLGC model of 25 cm of flex and module trace, with skin and dielectric loss, 7.0
dB down at 1 GHz and 1.66 ns of delay. ``godar/channel.py`` writes it as the ngspice subcircuit
``spice/channel.sp`` and as a scikit-rf network. A test holds the ngspice pulse response against an FFT of the
network's S21 (0.05 % of the peak apart). No compliance with any standard is claimed.

.. image:: channel_loss.png

5. Electrical characteristics
=============================

Table 5.1 gives the lane's figures from ``make check`` in a clean clone (``signoff run signoff/godar.toml``,
bench ``lane``),
simulated from the schematics. No error rate is claimed from 376 simulated bits a corner.

.. list-table:: Table 5.1, transistor lane
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_100C_1v71
     - ff_0C_1v89
     - Limit
   * - PRBS7 symbol errors over 144 compared symbols
     - 0
     - 0
     - 0
     - 0
   * - Smallest eye at the slicer inputs (mV)
     - 91.7
     - 95.9
     - 82.6
     - at least 40 at ss
   * - Eye width at the slicer inputs (UI)
     - 0.81
     - 0.72
     - 0.82
     - 0.30 at ss (stretch)
   * - Energy per bit (pJ/bit)
     - 3.34
     - 2.82
     - 4.05
     - at most 10 at tt
   * - Error bits off their own symbol's decision
     - 0 of 36
     - 0 of 36
     - 0 of 36
     - 0
   * - Outer level at the slicer inputs (mV)
     - 203
     - 232
     - 166
     - architecture: 160 to 210

Table 5.2 gives the block benches from ``make sweeps`` (``signoff sim`` at each corner), recorded in
``runs/blocks.txt``, also simulated from the schematics.

.. list-table:: Table 5.2, block benches
   :header-rows: 1

   * - Figure (bench)
     - tt_27C_1v80
     - ss_100C_1v71
     - ff_0C_1v89
     - Architecture target
   * - Differential return loss to 1 GHz, dB (term_ac)
     - 24.7
     - 19.4
     - 21.3
     - at least 15 on the schematic
   * - CTLE DC gain, linear (ctle_ac)
     - 0.564
     - 0.557
     - 0.555
     -
   * - CTLE boost at code 15, dB (ctle_ac)
     - 8.3
     - 8.3
     - 7.5
     - 7 to 9
   * - CTLE output common mode, V (ctle_ac)
     - 1.52
     - 1.43
     - 1.60
     - at least 1.1 at 1.71 V
   * - CTLE tail headroom at 200 mV excursion, mV (ctle_ac)
     - 208
     - 109
     - 331
     - at least 50
   * - Level mismatch ratio (ctle_ac)
     - 0.998
     - 0.998
     - 0.998
     - at least 0.95
   * - CTLE power, mW (ctle_ac)
     - 7.2
     - 5.8
     - 9.1
     - 7.2
   * - vcm_ref minus CTLE output common mode, mV (bias_op)
     - 0.9
     - 1.7
     - 0.2
     - within 10
   * - DAC step, mV (thdac_dc)
     - 3.99
     - 3.97
     - 4.02
     - 4
   * - DAC INL, mV (thdac_dc)
     - 0.04
     - 0.04
     - 0.04
     - within 2
   * - DAC reference common-mode offset, mV (thdac_dc)
     - 1.7
     - 1.2
     - 2.0
     - within 10
   * - Slicer resolve time for 1 mV, ps (slicer_tran)
     - 381
     - 515
     - 287
     - 300 at ss
   * - Slicer energy a decision, fJ (slicer_tran)
     - 89
     - 82
     - 99
     - 60
   * - Clock buffer duty-cycle distortion and skew, ps (clkbuf_tran)
     - 1.0
     - 5.0
     - 3.4
     - at most 10
   * - Divider, demultiplexers and retime power, mW (demux_tran)
     - 1.17
     - 1.09
     - 1.27
     - 3
   * - Demultiplexer word errors over 88 words (demux_tran)
     - 0
     - 0
     - 0
     - 0

The slicer misses its resolve-time and energy shares, and the CTLE exceeds its power share at ff because its
current follows 1.2 V over a res_high_po resistor. The outer level at ss lies above the architecture's window at the boost
code chosen. Each stands in the pending list.

The eye at the slicer inputs at the typical corner, from the same run, is shown below.

.. image:: eye_typical.png

6. Power
========

The supply energy is taken over the compared window of the lane and includes the four clock buffers, the divider,
the demultiplexers, the slicers, the DACs, the CTLE and the bias. The bench transmitter and bench clock sources are
not included.
