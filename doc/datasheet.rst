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

The figures below come from the sign-off run named in each row. None of them comes from an extracted layout.

CHAR_TABLE

The eye at the slicer inputs at the typical corner, from the same run, is shown below.

.. image:: eye_typical.png

6. Power
========

The supply energy is taken over the compared window of the lane and includes the four clock buffers, the divider,
the demultiplexers, the slicers, the DACs, the CTLE and the bias. The bench transmitter and bench clock sources are
not included.
