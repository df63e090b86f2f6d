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

The training logic trims all eight slicers with the CTLE pair off, then tracks the level midpoints through the error
slicers while traffic runs. The statistical model is built from block simulations at each corner and closes the
training logic around it. Every decision of the model sees the input through the slicer's sampling function, which
block runs of the real slicer give at each corner. The termination and the CTLE are drawn in Magic and simulated
from their extracted layouts in every bench, and the rest of the data path runs as transistors from schematics. An
IBIS file of the receiver pins and a C++ AMI model built from the same block data as the model ship with the
receiver.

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

5. Lane
=======

Table 5.1 gives the lane's figures at each corner from the release run of section 11 (``signoff run
signoff/godar.toml --release`` on revision fed3d33, whose lane is the same as ``signoff sim signoff/godar.toml lane
--corner CORNER``), with rx_term and rx_ctle extracted from their layouts and every other block from its schematic. The lane prints which
cells ran extracted. It runs on the boost code and sampling phase chosen by the model, with the decisions seen
through the slicer's sampling function (section 8.2), and on the DAC codes that the training logic found on the
model at that corner. The eye and the model eye are read on the raw waveform at the slicer clock's crossing plus
the fitted decision delay. The error slicers are placed on trained data midpoints (phase 0 on the upper, phase 180
on the lower) so that every error bit has a known value. No error rate is claimed from 376 simulated bits a corner.

.. list-table:: Table 5.1, transistor lane (rx_term and rx_ctle extracted)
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
     - 69.2
     - 81.7
     - 66.0
     - at least 40 at ss
   * - Eye read after the slicer clock's crossing (ps)
     - 106.5
     - 121.6
     - 86.1
     -
   * - Eye width at the slicer inputs (UI)
     - 0.82
     - 0.79
     - 0.81
     - 0.30 at ss (stretch)
   * - Energy per bit (pJ/bit)
     - 5.28
     - 4.47
     - 6.23
     - at most 10 at tt
   * - Model eye on the same PRBS7 sequence, noise and jitter off (mV)
     - 63.8
     - 78.9
     - 60.8
     -
   * - Model eye against transistor eye (%)
     - 7.8
     - 3.4
     - 7.9
     - at most 20
   * - AMI model eye on the same PRBS7 sequence, noise and jitter off (mV)
     - 64.0
     - 78.7
     - 61.0
     -
   * - AMI model eye against transistor eye (%)
     - 7.5
     - 3.7
     - 7.6
     - at most 20
   * - Error bits off their own symbol's decision
     - 0 of 36
     - 0 of 36
     - 0 of 36
     - 0
   * - Outer level at the slicer inputs (mV)
     - 183
     - 196
     - 164
     - architecture: 140 to 210
   * - Boost code chosen by the model
     - 6
     - 4
     - 10
     -
   * - Decision delay and aperture of the sampling function (ps)
     - 106.6, 124.2
     - 121.7, 224.0
     - 86.1, 85.8
     -
   * - Trained data codes, phase 0 (low, middle, high)
     - 32, 64, 95
     - 31, 64, 96
     - 35, 64, 91
     -
   * - CPU seconds per simulated bit, lane deck
     - 0.88
     - 0.83
     - 0.92
     -

Against the previous revision's lane (69.9, 83.3 and 64.3 mV on the schematics, sampled at the clock crossing), the
model now picks boost codes one or two lower (6, 4 and 10 against 7, 5 and 12), because the extracted CTLE peaks 0.3
to 0.7 dB more at a given code (section 10.2). The phase is centred on the window that the slicer sees, and the eye is
read 86 to 122 ps after the clock crossing. The extracted termination and CTLE add about 41 fF a side at the pads and
about 130 fF on each CTLE output. The model and the AMI model stay within 8 % of the transistor eye at every corner.
The lane deck runs the merged CTLE extraction (section 10.2).

The eye at the slicer inputs at the typical corner, from the lane run of Table 5.1, is shown below.

.. image:: eye_typical.png

5.1 Sampling margin
-------------------

The margin bench (``signoff sim signoff/godar.toml margin --corner ss_100C_1v71``) runs the lane bench's block
simulations and training once at ss_100C_1v71, then two transistor lanes side by side with both bench clocks moved
from the trained phase by 0.4 of the model's own jitter-free window there, one early and one late. Each lane compares
272 symbols, two whole PRBS7 sequences and more, so every symbol reaches both phases. Its figures from the release
run of section 11, with rx_term and rx_ctle extracted, are given below.

=============================================  ==============  ==============  ===============================
Figure (margin bench, ss_100C_1v71)            Early           Late            Limit
=============================================  ==============  ==============  ===============================
Clock offset from the trained phase (ps)       -81.6           +81.6           0.4 of the model's 204 ps window
PRBS7 symbol errors                            0               0               0 (sampling_margin rows)
Symbols compared                               272             272             at least 254
Model's smallest PRBS7 opening there (mV)      99.8            72.6
=============================================  ==============  ==============  ===============================

The bench took 1078 CPU seconds, with the two 272-symbol lanes run at once.

``make margin`` scans the lane's phase at ss_100C_1v71 and tt_27C_1v80, both clocks moved in 20 ps steps near each
edge until errors appear on each side, 272 symbols a point, with rx_term and rx_ctle extracted. ``runs/margin.txt``
records every point beside the model's predicted edges, where the model's decisions through the sampling function
first fail on PRBS7 with noise and jitter off. The model edges there are recomputed from the scan's own block runs
with the fit of that revision. The scan and its plot were made on revision d1ed4ac and have not been rerun on
the later circuit and model changes. The edges are listed below.

=============  =====  ======================  ===============  ==================  ==============
Corner         Edge   Transistor pass / fail  Model edge (ps)  Model against fail  Fit
=============  =====  ======================  ===============  ==================  ==============
ss_100C_1v71   early  -80 / -100 ps           -128             28 ps beyond        not accepted
ss_100C_1v71   late   180 / 200 ps            196              4 ps inside         accepted
tt_27C_1v80    early  -140 / -160 ps          -184             24 ps beyond        not accepted
tt_27C_1v80    late   180 / 200 ps            204              4 ps beyond         accepted
=============  =====  ======================  ===============  ==================  ==============

The late edges agree within one step. On the early side the model claims 24 to 28 ps more than the transistors give,
so the fit is not accepted there, and the item stays in ``signoff/pending`` as sampling-fit (design failure 7.7). The
early errors are mostly one-level slips towards the previous symbol on steps of two or three levels. The margin rows
still hold, because 0.4 of the window at ss_100C_1v71 (about 80 ps) stays inside the transistors' early edge.

.. image:: margin_scan.png

5.2 Power
---------

The supply energy is taken over the compared window of the lane and includes the six clock buffers, the divider,
the capture flops, the demultiplexers, the slicers, the DACs, the CTLE and the bias. The bench transmitter and bench
clock sources are not included. The lane at tt_27C_1v80 takes 5.28 pJ/bit (Table 5.1), 21.1 mW at 4 Gb/s.

The block benches of Table 6.1 at tt_27C_1v80 split the power as listed below, against the plan's shares. They ran
on the schematics, and the drawn CTLE draws the same 4.04 mA (7.28 mW) in its own configuration's bench. The slicer's
figure is its measured energy a decision in slicer_tran (776 fJ) at 1 GHz for eight slicers. The slicers take about
four times their share, which the energy row's margin carries.

====================================================  ==========  ===========  ======================
Block                                                 Power (mW)  Share (mW)   Bench
====================================================  ==========  ===========  ======================
rx_ctle                                               7.27        7.2          ctle_ac
rx_bias and vcm_ref buffer                            0.66        0.7          bias_op
rx_thdac x 8                                          1.18        2.2          thdac_dc
rx_slicer x 8 (776 fJ a decision at 1 GHz)            6.21        1.5          slicer_tran
Clock buffers                                         4.26        5.0          demux_tran
Divider, capture flops, demultiplexers, retime        1.40        3.0          demux_tran
Total                                                 20.98       19.6
====================================================  ==========  ===========  ======================

6. Blocks
=========

Table 6.1 gives block bench figures, each from ``signoff sim`` of the bench named at the three corners, simulated
from the schematics before the layouts were switched in, except the return loss, which comes from the rl bench of
the release run on the extracted termination and CTLE. ``make sweeps`` runs the block benches into ``runs/blocks.txt``,
whose present record was made on revision c09bb33 and has not been rerun on the later circuit and model changes.
Its ctle_tran runs, which step every boost code through the lane's channel, did not finish within their 30-minute
limit while the machine ran other simulations, and are recorded as such. The start-up and slicer_demux figures come
from the sign-off run.

.. list-table:: Table 6.1, block benches
   :header-rows: 1

   * - Figure (bench)
     - tt_27C_1v80
     - ss_100C_1v71
     - ff_0C_1v89
     - Architecture target
   * - Differential return loss from 10 MHz to 1 GHz, dB (rl, extracted rx_term and rx_ctle, release run)
     - 23.6
     - 18.9
     - 21.0
     - at least 10 (return_loss)
   * - CTLE DC gain, linear (ctle_ac)
     - 0.510
     - 0.505
     - 0.502
     -
   * - CTLE boost at code 15, dB (ctle_ac)
     - 8.88
     - 9.32
     - 7.56
     - 7 to 9
   * - CTLE output common mode, V (ctle_ac)
     - 1.518
     - 1.430
     - 1.600
     - at least 1.1 at 1.71 V
   * - CTLE pair and tail Vds - Vdsat at 200 mV excursion, mV (ctle_ac)
     - 668, 202
     - 606, 103
     - 681, 325
     - at least 50
   * - Level mismatch ratio (ctle_ac)
     - 0.999
     - 1.000
     - 0.999
     - at least 0.95
   * - CTLE power, mW (ctle_ac)
     - 7.27
     - 5.84
     - 9.24
     - 7.2 at tt
   * - DAC step, mV, and gain error, % (thdac_dc)
     - 3.995, -0.13
     - 3.995, -0.13
     - 4.003, 0.08
     - 4, at most 1 %
   * - DAC INL, mV (thdac_dc)
     - 0.32
     - 0.42
     - 0.25
     - at most 2
   * - DAC unit source Vds - Vdsat at code 127, mV (thdac_dc)
     - 91
     - 78
     - 103
     - at least 50
   * - Slicer energy a decision, fJ (slicer_tran)
     - 776
     - 634
     - 854
     - 100
   * - Slicer q for a 1 mV input after the clock, ps (slicer_tran)
     - 529
     - 825
     - 396
     - 450 at ss
   * - Slicer errors at 1 mV, held and before a 200 mV symbol (slicer_tran)
     - 0 of 12, 0 of 10
     - 3 of 12, 7 of 10
     - 0 of 12, 0 of 10
     -
   * - Demultiplexer words wrong (demux_tran)
     - 0 of 64
     - 0 of 64
     - 0 of 64
     - 0
   * - Pad common mode settled within 10 mV from discharged coupling capacitors, transmitter idling at 0.9 V, us (startup)
     - 337
     - 378
     - 305
     - at most 960 (WAIT_CM)
   * - Capture setup and hold margin, ps (slicer_demux)
     - 367, 380
     - 254, 515
     - 543, 296
     - at least 0
   * - Hand-over setup and hold margin, ps (slicer_demux)
     - 270, 88
     - 212, 118
     - 321, 77
     - at least 0
   * - Slicer clock duty-cycle distortion and skew, ps (clkbuf_tran)
     - 0.5
     - 5.7
     - 2.2
     - at most 10

At ss_100C_1v71 the slicer's q crosses mid-rail 825 ps after the clock for a held 1 mV input in slicer_tran and
666 ps in slicer_demux, against the architecture's 450 ps. Its core alone takes up to 472 ps while the clock is high
for about 470 ps, so three held 1 mV decisions were cut short by the precharge, and seven 1 mV decisions followed by a
200 mV symbol of opposite sign 250 ps later were taken from the later symbol. The lane's eyes keep every input tens
of millivolts from a threshold, and the lane decides every symbol right at each corner. The energy a decision is
about eight times the plan's share, and the lane's energy row is met with it. The CTLE's current follows 1.2 V over
a res_high_po resistor, so it draws 9.24 mW at ff_0C_1v89, above its 7.2 mW share, while the energy row is judged at
the typical corner.

6.1 Slicer and threshold DAC
----------------------------

The slicer is a StrongARM with equal signal and reference pairs of W 4u L 0.5u, a weak tail for each pair that
sets its current during integration, strong tails about 50 ps later, and cascodes that keep the latch swing off
the inputs. Its output stage is three inverters a side that set a small internal latch from full-swing signals,
with an inverter on q, so outl and outr carry the same load at every decision. The DAC's complementary units
hang its two outputs on vcm_ref through 2 kohm with 1 pF each. rx_bias copies one 20 uA reference into the CTLE
and into each DAC through W 48u L 6u devices, and its replica of the CTLE half-circuit takes its tail gate from
rx_ctle's own tail-diode node (ibias_ctle), so rx_ctle's bias input must stay the gate of its W 4u L 0.25u tail
mirror.

The slicer bench trims each slicer with the logic's own search at the trim-mode common mode, with the real
rx_bias, rx_term, rx_ctle (pair off), rx_clkbuf and rx_thdac, then finds the thresholds at -200, 0 and +200 mV with
the CTLE on. Its trim ends on the nearer whole code as the search does, and the thresholds are taken 50 codes
either side of it, so each carries one rounding of up to half a code, as a mission code does once the logic adds
its fraction to the trim. Each threshold is found by secant steps on the latch imbalance while the latch is still
linear, from the expected input outwards, so an error of any size is measured. The trim decides on the third clock
of each run and the threshold runs on the second, which already follows one evaluation and its kickback: at the same
code the second clock's thresholds lay within 0.2 mV of the third's in five samples at ss_100C_1v71. The bench's figures over 16
mismatch samples a corner are given in section 11.2.

7. Training logic
=================

``rx_logic`` is synthesisable SystemVerilog in two clock domains. The 2:1 stage pairs the clk250 demultiplexer
words, and everything after it runs on clk125: the thermometer-to-Gray decode, the PRBS7 checker, a Gray-coded PAM4
PRBS7 generator, the register block and the training engine, which holds the sequencer, the offset trim, the level
tracking and the lock monitors. Each domain leaves reset through its own two-flop release. Every DAC code is the
target plus the trim and its fraction, rounded once and saturated to 0 to 127, and every accumulator and counter
saturates.

7.1 Ports
---------

The ports of ``rx_logic`` are listed below.

=========================================  =========  ======  =============================================================
Port                                       Direction  Width   Function
=========================================  =========  ======  =============================================================
clk250, clk125                             in         1       word clocks from rx_clkdiv
rst_n                                      in         1       asynchronous reset, released in each domain
th                                         in         24      thermometer word, bit phase x 12 + slicer x 4 + d, d3 newest
err                                        in         2       error slicer of phase p, belongs to d3 of that phase
codes                                      out        56      DAC code of slicer j = 4 x phase + k in codes[7j +: 7]
boost                                      out        4       CTLE boost code from BOOST
ctle_off                                   out        1       asserted in RESET, WAIT_CM and TRIM
word, word_valid                           out        32, 1   Gray-decoded symbols at 125 MHz, oldest in word[31:30]
reg_address, reg_write_data, reg_write     in         6, 32   register port, taken on a clk125 edge
reg_read_data                              out        32      register at reg_address, two clk125 cycles later
state, trained, flags                      out        3,1,6   sequencer state, 1 in MISSION, sticky flags
=========================================  =========  ======  =============================================================

7.2 Sequencer
-------------

The sequencer steps through the states below. Every time-out raises a sticky flag. A time-out in TRIM or ACQUIRE
parks the sequencer in FAIL with the codes and ctle_off held until a restart or a reset, while REACQUIRE flags its
time-out and searches again, because tracking must never park on live traffic.

=========  ====  ========  =========================================================================  =================
State      Code  ctle_off  Leaves when                                                                Time-out
=========  ====  ========  =========================================================================  =================
RESET      0     1         one cycle after reset release or a restart                                 none
WAIT_CM    1     1         WAIT_CM cycles have passed (pad common mode settled)                       none
TRIM       2     1         all eight trims found, 9 steps of 140 to 150 cycles, 128 of division       TRIM_TIMEOUT
SETTLE     3     0         SETTLE cycles have passed (CTLE settling only)                             none
ACQUIRE    4     0         a 640-cycle sweep with the checker locked and the inner-eye count within   ACQUIRE_TIMEOUT
                           EYE_LIMIT, followed by the 1760-cycle alignment
MISSION    5     0         a 4096-cycle window with a level below OCCUPANCY_MIN, an inner-eye count   none
                           above EYE_LIMIT or a rail event sets lock_lost and enters REACQUIRE
REACQUIRE  6     0         a window that passes the MISSION checks, followed by the alignment,        REACQUIRE_TIMEOUT
                           returns to MISSION
FAIL       7     held      restart or reset                                                           none
=========  ====  ========  =========================================================================  =================

The trim is a binary search of each slicer's trim code for 50 % ones over 256 samples a step, with all eight
slicers counting in parallel and the CTLE pair off, ending on the nearer of the last two codes. The counts at those
two codes are then interpolated to the code of 50 % ones, to a sixteenth of a code, by one restoring divider that
takes each slicer in turn for 16 cycles, so a slicer's zero is its trim plus a fraction of -8 to +8 sixteenths and
each mission code is rounded only once.

The training logic is one shared datapath. Only the sample counters, the trim counts and the window counters are
kept for each slicer. One code pipeline writes one slicer's code a cycle, the two phases in turn, so every code is
refreshed every eight cycles, except that in an alignment slot the aligned data slicer takes the turns of the two
that hold still. A code's levels, distances and trim are selected, then added, then rounded and saturated to 7 bits.
Each phase has one level step, one divider serves the eight trim fractions, and the seeds of the level estimates
pass through the level step. A code takes effect up to eleven cycles after the change that causes it, and decisions
on the old code keep reaching the logic until two cycles after it is written. The pipeline therefore flags each code
as it writes it, and after any move of a slicer (a search step, a slot change, a state change, an alignment step
that changes its code) that slicer's counting window opens three cycles after the flag of its first new code. The
datapath registers carry no reset. The estimates and distances are cleared in RESET, and the sequencer, timers,
flags, valid bits and every register that reaches a port keep their reset.

Level tracking places each phase's error slicer at its estimate of level k in turn. On each retimed sample whose
data decision is k, the estimate steps by GAIN sixteenths of a code towards the sample (sign-sign). The estimates
are therefore in the error slicer's own scale, and a data slicer whose reference-to-signal gain differs from the
error slicer's by 4 % would sit about 5 mV off a 126 mV midpoint. An alignment of ten 176-cycle slots corrects
this before every entry into MISSION. In the first four slots the error slicer settles each level estimate, at a
step of 4 sixteenths for 80 cycles and then at the ACQUIRE step. In the other six it is placed on the level estimate
on one side of a data slicer's midpoint, and the data slicer on the same estimate plus its own distance. Only a
sample that falls between the two moves the distance, towards the error slicer, by one code for the first 80
cycles and by a quarter code after them. A step that changes the data slicer's code closes its window until the new
code has been written and its decisions have arrived, and the pipeline serves the aligned slicer in the turns of
the two data slicers that hold still. The spread of the level around the estimate therefore drops out, and the
two slicers end on the same threshold. The codes then toggle about their meeting point, so the distance between
the two codes held, each with its own trim fraction, is averaged over the last 64 cycles of the slot. Half the sum
of the data slicer's two distances is kept as its correction, and its threshold is the midpoint of the adjacent
level estimates plus its correction from then on. Decisions made during the alignment are not valid data.

The inner-eye check places the error slicer 8 mV either side of a midpoint and counts the samples that fall between
it and the data slicer. MISSION judges lock by inner-eye counts, level occupancy and rail flags, never by the PRBS7
checker, because live traffic is not PRBS7. REACQUIRE finds the present swing with the error slicer and reseeds the
level estimates from it. The data slicers' own offset drift after the alignment is not tracked, because no sample
lands near a midpoint in an open eye, and it is carried by the model's drift row.

7.3 Registers
-------------

The register port is synchronous on clk125. Its inputs are registered at the port, so a write takes effect one
cycle after it is presented and read data come two cycles after the address.

=========  =================  ======  =====  ======  =====================================================================
Address    Name               Access  Width  Reset   Meaning
=========  =================  ======  =====  ======  =====================================================================
0x00       CONTROL            RW      2      0       bit 0 restart (self-clearing), bit 1 word and checker take the generator
0x01       STATUS             R       5      0       state[2:0], trained, checker locked
0x02       FLAGS              R/W1C   6      0       trim_timeout, acquire_timeout, reacquire_timeout, rail, lock_lost,
                                                     trim_rail
0x03       BOOST              RW      4      11      CTLE boost code
0x04       WAIT_CM            RW      18     120000  clk125 cycles (0.96 ms)
0x05       SETTLE             RW      18     1024    clk125 cycles
0x06       TRIM_TIMEOUT       RW      18     16384   clk125 cycles
0x07       ACQUIRE_TIMEOUT    RW      18     131072  clk125 cycles
0x08       REACQUIRE_TIMEOUT  RW      18     131072  clk125 cycles
0x09       GAIN               RW      8      0x11    tracking step in 1/16 code, ACQUIRE and REACQUIRE [3:0], MISSION [7:4]
0x0A       SWING              RW      7      45      expected outer level in codes, seeds the level estimates
0x0B       EYE_LIMIT          RW      12     2       inner-eye samples allowed in a sweep or window
0x0C       OCCUPANCY_MIN      RW      16     655     1 % of 65536 symbols
0x0D       BIT_ERRORS         R       16     0       checker bit errors, saturating
0x0E       SYMBOL_ERRORS      R       16     0       checker symbol errors, saturating
0x0F       LOCK_LOSSES        R       16     0       exits from MISSION, saturating
0x10       EYE_COUNT          R       12     0       inner-eye count of the last sweep or window
0x11       CODES_PHASE0       R       32     0       four 7-bit codes of phase 0, one a byte
0x12       CODES_PHASE1       R       32     0       four 7-bit codes of phase 180
0x13       TRIMS_PHASE0       R       32     0       four 7-bit trims of phase 0
0x14       TRIMS_PHASE1       R       32     0       four 7-bit trims of phase 180
0x15       FRACTIONS_PHASE0   R       32     0       four trim fractions of phase 0, one a byte, signed sixteenths of a code
0x16       FRACTIONS_PHASE1   R       32     0       four trim fractions of phase 180
=========  =================  ======  =====  ======  =====================================================================

WAIT_CM's reset value covers seven time constants of the pad common mode charging from discharged 100 nF coupling
capacitors at ss_100C_1v71, which must therefore be at most 137 us. A transmitter that idles at 0 V starts the pad
further from its final level, so the pad common mode takes longer to settle, within the seven time constants that
WAIT_CM's reset value covers.

7.4 Logic bench
---------------

The logic bench (``signoff sim signoff/godar.toml logic``) closes the RTL in Verilator around the model's nominal
front end at boost code 11 with seeded 2 mV rms noise, and runs the reset test in Icarus. Its cases and results are
listed below. A threshold is judged against the level midpoint within 10 mV once settled, and the worst one of a
case is given.

===============  ===================================================================  ==============================================
Case             Stimulus                                                             Result
===============  ===================================================================  ==============================================
nominal          25 cm channel, 209 mV outer level                                    MISSION at symbol 97392, thresholds within 3.6 mV
lossy            1 m channel, 49 mV outer level                                       acquire_timeout, FAIL, never MISSION
marginal         65.5 cm channel, about 1.2e-2 symbol error rate                      acquire_timeout, FAIL, never MISSION
rail             300 mV outer level                                                   rail flag raised
interruption     traffic that is not PRBS7 after training, 20 us gap                  lock lost, REACQUIRE, back in MISSION, 5.3 mV
amplitude_step   traffic 40 % smaller after training                                  lock lost, REACQUIRE, back in MISSION, 4.2 mV
cold_start       WAIT_CM at its reset value, input settling with 137 us               TRIM after 120000 cycles, MISSION at 1001 us,
                                                                                      2.7 mV
drift            levels -10 %, offsets 2 mV, steps +1 %                               MISSION throughout, thresholds within 7.5 mV
gain_spread      slicer threshold gains spread by 3 % sigma                           MISSION, thresholds within 4.2 mV
wide_levels      levels spread by about 20 mV rms of ISI (boost code 14), slicer      MISSION, thresholds within 8.0 mV
                 threshold gains spread by 4 % sigma
stale_codes      nominal channel, SETTLE set so that every slot change meets the      MISSION, no inner-eye count, 5.1 mV
                 code pipeline just after its read of the phase 180 error slicer,
                 EYE_LIMIT 0
reset            Icarus, every output checked for unknown values                      outputs known, register reset values correct
===============  ===================================================================  ==============================================

The figures come from a run of the logic bench (``python3 -m godar.logic_bench``) on the RTL of section 7.5. A
threshold is read once the case has settled (after symbol 100000, or 800000 and 2050000 in the cases that lose lock
or wait for the common mode). With the windows opened two cycles after the flag instead of three, nominal lost its
lock (eight inner-eye counts in its first MISSION window), and so did the same channel at the SETTLE and EYE_LIMIT
of stale_codes. The tracking-sign fault applied to a copy fails 41 checks.

7.5 Implementation
------------------

``rx_logic`` is placed and routed by the stock OpenROAD flow on sky130hd with one script (``python3 -m godar.flow``,
the sign-off bench flow, or ``make flow``), from ``flow/config.mk``, ``flow/rx_logic.sdc``, ``flow/post_cts.tcl`` and
``flow/fastroute.tcl``. The flow repairs at two corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), because the kit
has no Liberty at 1.71 V and 100 °C, so the slow corner is the 1.60 V view below it. Cell and net delays carry a 5 %
derate, clk250 (4 ns) and clk125 (8 ns) are timed as one synchronous pair from the divider. Setup is repaired to
0.3 ns on the placement estimate once the clock tree is built, and to zero in the floorplan and global-route repairs,
hold to 50 ps, and every failing endpoint is repaired. Placement keeps one free site beside every cell, the ports
get no buffers, the global router has less room on met1 and met2 than the kit gives it, and the detailed router
takes the pin access that the global-route stage left in the database. The flow runs on one thread a core. The
routed database is then timed again with the flow's extracted parasitics, one corner a session. The figures below
come from the flow bench of the CI run of section 11 (revision 414d7d4). They are from the routed layout with the
flow's own extraction.

=========================================  ==============  ==============
Figure                                     slow            fast
=========================================  ==============  ==============
Worst setup slack (ns)                     +0.485          +2.111
Worst hold slack (ns)                      +0.028          +0.082
=========================================  ==============  ==============

A synthesis of ``rx_logic`` in yosys (read_slang, the flow's DONT_USE list, the typical Liberty, no flow scripts)
gives 9964 cells, against 23111 for the first training logic. The flow's own synthesis, with its ABC script and
buffering, gives 11134 cells. The routed block holds 15437 standard cells, 3496 taps and 795 repair buffers included,
with 121336 um2 of cell area on a die of 271087 um2 (about 521 um a side), a utilisation of 46.6 %, and the detailed
router left no violation, so flow_setup_slack, flow_hold_slack and flow_route_violations are met. Both CI runs of
that revision gave these figures. The first took 2571 s and 68 CPU minutes on eight threads while the other
benches and other flow runs shared the machine, and the passing one 1786 s and 77 CPU minutes. In the first run: global placement 550 CPU
seconds, the global route with its pin access and repair 384, and detailed routing 2800, which began with 3218
violations and cleared them in five passes, and again in four after the antenna repair.
The slow corner's hold slack of +0.028 ns is on reg_address into the port register, which gets no port buffer now.

Every decode and add that filled a cycle at the slow corner is split by a register. The register port's inputs are
registered at the port, the thermometer pairs shift through three clk250 words with no enable, and rx_train registers
its state decodes, its step and bound compares, its popcounts and the sums of the code pipeline a cycle ahead of
their use. In a timing estimate of the flow's synthesis at the slow corner with no wires, the worst clk125 path went
from 0.86 to 2.08 ns. A flow run of the same RTL with the placement and routing settings of revision 1f89221 (no
cell padding, port buffers, pin access computed twice) routed with +0.647 ns of setup slack and 15473 cells, and
took 143 CPU minutes, 117 of them in detailed routing, on three threads beside other work.

The plan's targets for this logic are not all reached. The synthesis count is under 10,000 by the yosys measure
above but not by the flow's own synthesis, and not near the aim of 8,000. The routed block is above 14,000 cells, of
which 3496 are taps. Setup at the slow corner is met by +0.485 ns in the CI run, 15 ps short of the 0.5 ns aim, and
by +0.647 ns with the earlier placement settings, which cost twice the CPU time. The flow took 30 to 43 minutes
and 68 to 77 CPU minutes against 15 and 30.

8. Model
========

The model is the Python package ``godar.model``. It builds the pulse response from the bench transmitter to the
slicer inputs, forms the statistical PAM4 eye from it, and closes the training logic around it through temperature
and supply ramps. Everything it knows of the circuit comes from block simulations of the corner's own netlists at
the corner's process. The front-end, DAC, clock-tree and sampling runs are made once a corner without mismatch, and
every model, lane and margin run of that corner in the same sign-off run reads them, the first to start running them
and the others waiting for its results. A mismatch sample runs its own clock tree for its eye figures and its own
slicer decks for the drift run.

8.1 Inputs
----------

The pulse at temperature T and supply V is the inverse FFT of X(f) T_pad(f) H_ctle(f, code). X is one symbol of
value 1 from the bench transmitter (0.8 V open circuit differential, 50 ohm a side, 80 ps edges). T_pad is the pad
voltage over the open-circuit voltage through the channel's ABCD matrix into the simulated pad impedance, and
H_ctle is the simulated transfer from pad to slicer inputs at the boost code. The sampled level of a symbol is the
main cursor through the simulated DC transfer curve, which carries the CTLE's compression and offset, and the
other cursors add linearly. The board capacitors act as a one-pole high-pass of 10 us on symbol sequences. The
block runs are listed below.

=====================  =========================================================================  ===========================
Run                    Circuit                                                                    Points
=====================  =========================================================================  ===========================
front end              rx_term, rx_ctle, rx_bias, pad estimates and eight slicer inputs, driven   every boost code at the
                       50 ohm a side through 100 nF: AC transfer per boost code, pad impedance,   corner's own point, the
                       DC curve                                                                   chosen code at the others
DAC                    rx_thdac on rx_bias, loaded by a slicer's reference pair                   three points
clock tree             rx_afe's clock buffers with their real slicer, flop and wire loads         three points, and again in
                                                                                                  each mismatch sample
slicers                rx_bias, rx_term, rx_ctle, both clock buffers and all eight slicers with   three points, mismatch
                       their DACs: threshold against code at -200, 0 and +200 mV, and in          samples only
                       trim mode
sampling               rx_bias and both clock buffers, each loaded by its four slicers, inputs    three points
                       through 140 ohm and references through 2 kohm and 1 pF: thresholds from
                       DC inputs, then level transitions across each threshold (section 8.2)
=====================  =========================================================================  ===========================

The three points are the training point (27 °C, 1.80 V) and both ramp ends (100 °C, 1.71 V and 0 °C, 1.89 V),
which are also the three corners. The ramps run straight between them, so the model fills the rest of the 0, 27 and
100 °C by 1.71, 1.80 and 1.89 V grid from the plane through the three points and interpolates bilinearly on it. A
corner's own point is simulated with every boost code, so the jitter-free window and the eyes at the corner use no
filled value.

The slicer deck holds each input level for one clock period on a staircase through the real termination and CTLE,
and finds each slicer's threshold from its decisions and from the latch imbalance of the periods on either side.
A first deck runs every slicer at the codes of -200, 0 and +200 mV at the training point. A second deck, with the
same devices in the same order and so the same mismatch draw, runs both ramp ends with each slicer's code chosen to
put its threshold near a level that all eight share, and steps the codes about the trim point with ctle_off
asserted. A quadratic in the code through the three thresholds of each slicer and point, and the trim-mode shift at
the training point, go to the closed loop. The lane's circuit has no mismatch sample, so the lane trains on ideal
slicers with the DAC's own step.

8.2 Slicer sampling function
----------------------------

The StrongARM's input pair stays connected while its latch regenerates, so a decision weighs the input over an
interval after the slicer clock's crossing. The model takes this weighting from a block run of the real rx_slicer
at each of the three points. A 1 GHz bench clock with 50 ps edges behind 50 ohm drives rx_clkbuf, and each buffer is
loaded by the four slicers of its phase. Each slicer's input is driven through the CTLE's 140 ohm output resistance
at the mission common mode, and its reference through the DAC's 2 kohm and 1 pF at the voltage of its code, with
rx_bias setting vcm_ref. A first deck finds each slicer's threshold from DC inputs. A second deck, with the same
devices in the same order, places the four sampled levels about that threshold and drives all 20 PAM4 transitions
that cross a data threshold, in both directions, at times 20 ps apart around their expected flip. A transition from
level a to level b that flips the decision when it lands at time s puts (threshold - a) / (b - a) of the weight after
s, so the flips give the cumulative weighting at 1/6, 1/4, 1/2, 3/4 and 5/6 of the weight. It is fitted piecewise
linear through these points, once for each threshold and once through all 20 transitions. The decision delay is the
weighting's median and the aperture the span that holds its middle two thirds.

Every decision of the model sees the input through the weighting fitted through all transitions: the statistical
eye and the jitter-free window, the boost code and sampling phase handed to the lane, the drift and logic benches and
the worst-case pattern. The three thresholds' own medians agree with it within 4 ps at every corner. The eye-height
and agreement rows read the raw slicer-input waveform instead, for the transistors and the model alike, at the slicer
clock's crossing plus the fitted decision delay, which the lane prints beside them (eye_read_after_clock_ps). Both
decks take about 96 CPU seconds a corner at the three points. The fit's acceptance against the transistor lane is
given in section 5.1.

8.3 Statistical eye and jitter budget
-------------------------------------

The ISI distribution of 127 cursors of the pulse seen through the sampling function is the product of their
characteristic functions, convolved with 2 mV rms Gaussian noise. Thresholds stay at the level midpoints found at the
trained phase while the clock is swept in 2 ps steps. Duty-cycle distortion and phase skew of the two slicer clocks
enter linearly as a dual Dirac, and random jitter of 2 ps rms as a Gaussian. The jitter-free window is the width over
which every one of the three eyes stays at or below an estimated 1e-12 symbol error rate. These error rates are
estimates from the assumed noise and jitter, not measurements. The boost code is the one of the two best by peak
distortion with the widest window.

The budget at ss_100C_1v71 from the model bench of the release run (the run without a mismatch sample, with rx_term and
rx_ctle extracted in the block runs) is given below. The slicer's 224 ps aperture at ss_100C_1v71 spreads the ISI, so
the window is narrower than the 0.66 UI that the previous revision found by sampling at the clock crossing.

============================================================  ==========  =================================
Term                                                          Width (ps)  Treatment
============================================================  ==========  =================================
Data-dependent jitter, channel, CTLE and slicer aperture      268         swept ISI at 1e-12
Noise, 2 mV rms                                               16          Gaussian on the voltage
Clock duty-cycle distortion (6.1 ps), skew (0.1 ps) and
random jitter (2 ps rms)                                      12          dual Dirac and Gaussian
Jitter-free window left                                       204         0.408 UI
============================================================  ==========  =================================

8.4 Results
-----------

The model's figures at ss_100C_1v71 are listed below, from the model bench of the release run: the run without a
mismatch sample and the four mismatch samples, all from block runs with rx_term and rx_ctle extracted. The worst-case
pattern of long runs and unbalanced levels, carried through the board capacitors, closes the eye far more than PRBS7.

==========================================================  ========================  ==============================
Figure                                                      Value                     Limit
==========================================================  ========================  ==============================
Jitter-free window at an estimated 1e-12 symbol error rate  0.408 UI                  at least 0.12 UI (row 7)
Jitter-free window, samples 1 to 4                          0.408, 0.380, 0.396,
                                                            0.380 UI
Boost code chosen                                           4
CTLE boost at code 15                                       9.58 dB                   9 dB (stretch)
Decision delay and aperture                                 121.7, 224.0 ps
Outer level at the slicer inputs over the grid              201 to 205 mV             architecture: 140 to 210 mV
Outer level over the grid, sample 1                         204 to 208 mV             architecture: 140 to 210 mV
PRBS7 eye through the sampling function                     89.4 mV
PRBS7 eye, raw, at the clock crossing plus the delay        78.9 mV
Worst-case pattern eye                                      33.3 mV
Worst-case pattern eye, board capacitors left out           53.1 mV
DAC step, INL                                               3.99, 0.60 mV
Clock duty-cycle distortion, samples 1 to 4                 1.7, 13.3, 8.1, 10.3 ps   architecture: 10 ps with skew
Drift error, worst ramp, samples 1 to 4                     4.4, 4.8, 5.0, 4.4 mV     at most 10 mV (row 6)
Largest raw slicer offset, sample 1                         5.5 mV
Largest offset drift to a ramp end, sample 1                2.7 mV
Step of the eight slicers, sample 1                         3.84 to 4.07 mV
==========================================================  ========================  ==============================

The drift row is met at every corner. With the shared-datapath logic (CI run of revision a2f2872) its four samples
read 5.5, 5.4, 4.6 and 5.4 mV at tt_27C_1v80, 4.1 to 4.8 mV at ss_100C_1v71 and 4.4 to 6.2 mV at ff_0C_1v89, against
4.9 to 7.4, 4.4 to 5.0 and 4.3 to 5.4 mV with the first logic, and 11.9 mV worst before the data slicers were aligned
on the error slicer's own level (design failure 7.8). Samples 2 and 4 carry more duty-cycle distortion than the
architecture's 10 ps at ss_100C_1v71. At ff_0C_1v89 the windows of samples 1 and 2 are 0.376 and 0.364 UI, with 148
and 160 ps charged to noise, against 0.65 UI in the other two. That row is not judged at ff, and the cause has not
been looked into.

The drift run trains at 27 °C and 1.80 V for 400000 symbols, then ramps over 1 ms to 100 °C at 1.71 V, and
separately to 0 °C at 1.89 V, with the RTL in Verilator deciding every symbol from the model's samples, the
slicers of sample 1 and the codes it holds. The codes of that run are shown below, from ``make figures`` (the model
bench at ss_100C_1v71 with two samples, run on revision 67fefa4 with the shared-datapath logic and both drawn cells
extracted).

.. image:: training_trace.png

The bathtub of the worst eye at ss_100C_1v71 in sample 1, from the same run, is shown below.

.. image:: bathtub_ss.png

9. IBIS-AMI model
=================

The receiver ships with an IBIS file for its pin pair and a C++ AMI model of its equalisation and decisions. The IBIS
file carries the analog load that the board sees, the termination, pad and ESD junctions, and names the AMI model in
its algorithmic model section. The AMI model takes the waveform at the pad and returns the waveform that the slicers
decide on, with the sampling phase and PAM4 thresholds that the receiver's own training would find on the channel it
is given. ``make package`` gathers the IBIS file, the library, its parameter file and one data file a corner in
``build/package``.

9.1 IBIS file
-------------

``ibis/godar_rx.ibs`` (IBIS 7.2) models padp and padn as one differential pin pair of model type Input. The on-die
termination is a Dynamic_clamp submodel (godar_rx_term) measured in differential drive about the centre tap, and
the GND and POWER clamp tables hold the ESD junctions alone, with the termination's current read on a separate
ammeter. ``make ibis`` runs the ibis bench of ``signoff/rx_term.toml`` at the three corners on the extracted rx_term
(Magic, capacitance only) with the pad estimate of ``spice/rx_pad.sp``, and assembles the file in ``build/ibis``.
Sign-off of rx_term compares the committed file with that build, and a test reads it back with the IBIS parser of
pyibis-ami 10.1.0 with no error and no warning.

The junctions are simulated with rs_int = 0, because the near-zero series resistance of the kit models stalls
transient runs. Each clamp table is therefore the measured junction curve with a series resistance estimated from
the drawn layout: the contact and via cuts counted in ``build/layout/rx_term.gds``, the diffusion between the contact
array and the junction edge, and the well from under the junction to its tap ring, with the sheet and contact
values of the kit's Magic extraction rules at each corner's resistance setting. The current at each voltage solves
V = Vj + I R on the measured curve. Metal is left out, and the estimate is not simulated. The file's notes list
every term. The figures are given below, from ``make ibis`` on revision 7136544.

==========================================  ===============  ================  ================
Value                                       typ              min               max
==========================================  ===============  ================  ================
Corner                                      tt_27C_1v80      ss_100C_1v71      ff_0C_1v89
Differential termination (ohm)              101.5            118.5             86.6
C_comp, mean of both pads (fF)              200.5            192.0 (ff)        209.5 (ss)
GND clamp series resistance (ohm)           147.2            151.7             143.6
POWER clamp series resistance (ohm)         36.3             52.4              21.1
GND clamp at -1.9 V (mA)                    -7.17            -7.53             -7.17
POWER clamp 1.9 V above vdd (mA)            25.0             20.5              39.9
==========================================  ===============  ================  ================

The pwell path to the tap ring makes 138 ohm of the GND clamp's resistance. The substrate below it is a parallel
path that can only lower it. The line's own swing keeps the pads between 0.77 and 1.57 V, where the series drop is
below 1 uV and the tables hold the measured currents. No ESD rating is claimed.

A differential PAM4 receiver has no single-ended logic threshold. The [Diff Pin] vdiff of 52 mV is the smallest
differential pad signal that the slicers resolve: the specification's 12 mV threshold error after trim plus 14.07 mV
for 2 mV rms of noise at a symbol error rate of 1e-12, referred to the pad through the front end's DC gain (0.5116,
0.5061 and 0.5046 at tt, ss and ff, read from the AMI model's corner data), at the largest of the three corners.
Vinl and Vinh are the typical termination bias of 1.170 V less and plus half of it (1.144 and 1.196 V). These are
estimates for board simulation, not compliance figures.

No package is modelled. R_pkg, L_pkg and C_pkg are zero at typ and NA at min and max, for the board team to fill in.
The file holds the differential mode only. The common mode also sees the centre tap's feed resistor from vcm_in and
its 2 pF bypass, which are not in the file, so a common-mode simulation will not see them.

9.2 AMI model
-------------

The AMI library ``godar_rx_ami.so`` is built by ``make ami`` from ``ami/godar_rx_ami.cpp`` (C++17, g++ -O2) and is
described by ``ami/godar_rx.ami`` (AMI_Version 7.0, Init_Returns_Impulse True, GetWave_Exists True, Ignore_Bits 128,
Modulation PAM4). It takes the waveform at the receiver pad, because the termination and pad are in the IBIS file.
The stimulus follows the IBIS-AMI convention, with PAM4 symbol values of -0.5, -1/6, +1/6 and +0.5, so an outer
symbol of the bench transmitter's 800 mVppd gives ±400 mV at a matched pad.

The library applies, in order:

* the CTLE impulse response at the boost code, resampled onto the simulator's sample interval through its step
  response, so any whole number of samples a UI works;
* the front end's DC transfer curve, measured to about ±1 V at the pad (beyond the largest CTLE output that boost 15
  gives at 800 mVppd, which the data writer checks) and continued past its ends with their slopes. AMI_Init cannot
  apply a curve to an impulse, so it scales the impulse by the compression that the curve gives the IBIS-AMI outer
  level, half the equalised pulse's peak;
* the slicer's sampling function (section 8.2), which weights the input over time after each slicer clock crossing.

AMI_Init then finds the sampling phase on the channel it is given by the rule that places the lane's phase. It
forms the pulse as the slicers decide on it, takes the peak-distortion instant, scans the statistical eye ±0.75 UI
around it in 4 ps steps with 2 mV rms noise, 2 ps rms random jitter and the clock path's duty-cycle distortion and
skew, takes the middle of the window where every eye stays at or below 1e-12, and repeats the scan ±0.6 UI around
that middle in 2 ps steps. Two details differ from the Python model. The ISI distribution is a histogram of the
cursors rather than a product of characteristic functions, and the window is the widest error-free run rather than
the run around the lowest rate, because at ff_0C_1v89 the model's rates bottom out at its numerical floor on both
sides of a dip and the lowest point can fall in either run. clock_phase moves both slicer clocks from that phase.

The thresholds follow the training logic. AMI_Init places the four level estimates of each phase at the main cursor
of the decided pulse times the symbol values, in DAC codes, and sets each data threshold to the DAC output of the
code nearest the midpoint of two levels. AMI_GetWave decides every symbol through the sampling function against
those thresholds and tracks the levels sign-sign with the error slicer, as the logic does in MISSION. The three
thresholds, the mean of both phases, are returned as PAM4_UpperThreshold, PAM4_CenterThreshold and
PAM4_LowerThreshold from AMI_Init and from every AMI_GetWave.

By default (output filtered) the impulse and waveform that the tool reads are seen through the sampling function, so
the tool's eye is the one the slicer decides on, read at the clock times that AMI_GetWave returns. The raw setting
returns the CTLE and DC-curve output, which the agreement row reads at the slicer clock crossing plus the decision
delay. Both settings carry one latency, the CTLE taps before time zero plus what the sampling function needs beyond
the decision delay, so the clock times are the same in both. Phase-180 crossings follow phase 0 by one UI plus the
clock skew.

The model has no DFE and no CDR. The boost code is an input: the product does not adapt it, and the system writes
the BOOST register with the code that the model's statistical eye chooses for the channel (the widest jitter-free
window of the two codes with the best peak-distortion eye, section 8.3). A board team sweeps boost over 0 to 15 in
the same way. Noise and jitter are not added to the returned waveform. The reserved Rx noise and jitter parameters
give the tool the budget that the statistical eye assumes.

The parameters of ``godar_rx.ami`` are listed below.

=====================  ============  ==============================  ===================================================
Parameter              Usage, type   Value                           Meaning
=====================  ============  ==============================  ===================================================
boost                  In, Integer   6, range 0 to 15                CTLE boost code
data_file              In, String    Corner: ami/data/tt_27C_1v80,   corner data, chosen by the IBIS corner (typ, min,
                                     ss_100C_1v71, ff_0C_1v89 .txt   max), relative to DLL_Path or the library's folder
clock_phase            In, Float     0, range -250 to 250 ps         offset of both slicer clocks from the phase found
output                 In, String    filtered (List filtered, raw)   waveform as the slicer decides on it, or the CTLE
                                                                     and DC-curve output
noise                  In, Boolean   False                           adds 2 mV rms to the library's own decisions
DLL_Path               In, String    filled by the simulator         folder of the library
Supporting_Files       Info, String  the three data files
PAM4_UpperThreshold    Out, Float                                    V, upper data threshold of the trained codes
PAM4_CenterThreshold   Out, Float                                    V, centre data threshold of the trained codes
PAM4_LowerThreshold    Out, Float                                    V, lower data threshold of the trained codes
sampling_phase         Out, Float                                    ps from the start of the impulse to the phase-0
                                                                     slicer clock crossing
decisions              Out, Integer                                  decisions of both phases so far
levels_phase0          Out, Float                                    mV, level estimates of phase 0
levels_phase180        Out, Float                                    mV, level estimates of phase 180
Rx_GaussianNoise       Info, Float   0.002                           V rms at the slicer input
Rx_Rj                  Info, Float   2e-12                           s rms
Rx_DCD                 Info, Float   Corner: 0.61, 3.10, 0.97 ps     half the peak-to-peak duty-cycle distortion and
                                                                     skew of the clock path
=====================  ============  ==============================  ===================================================

A relative data_file is opened from DLL_Path when the simulator fills it, and otherwise from the folder of the
loaded library, which the library finds with dl_iterate_phdr. A garbled parameter string, a boost code or output
setting out of range, an unknown parameter, an impulse without a pulse and a missing or garbled data file make
AMI_Init return 0 with a message that begins ``godar_rx error:``. Note that pyibis-ami 10.1.0 does not pass AMI_Init's
return value on, so ``godar/ami.py`` reads the message.

The library needs only libc.so.6 and libm.so.6. It is built with -fno-exceptions, -fno-rtti and -nodefaultlibs, holds
its arrays in its own malloc-backed type and uses no part of the C++ runtime, so neither libstdc++ nor libgcc_s is
loaded. Its newest symbol version is GLIBC_2.14 (memcpy), so it loads with glibc 2.17 and later. ``make package``
reads the built library's dynamic symbols with objdump and fails on any GLIBC version above 2.17, or any GLIBCXX or
CXXABI version above those of the same era (3.4.19 and 1.3.7).

Each corner's data file is written by ``godar/ami.py`` from the block runs of a lane run at that corner, at the
corner's own temperature and supply. ``make ami-data`` writes the shipped files in ``ami/data``. Their contents are
listed below.

====================================  ===========================================================================
Key                                   Contents
====================================  ===========================================================================
step, ctle_start, ctle                CTLE impulse response from pad to slicer inputs at every boost code, 1088
                                      taps of 7.8125 ps from the front-end run's AC transfer, 64 before time zero
dc_pad, dc_out, dc_gain               DC transfer curve of the front end and its small-signal gain at zero
dac_volts                             threshold DAC output at each of the 128 codes
sampling_times, sampling_taps,        slicer sampling function after the clock crossing, and its median
decision_delay
clock_skew, clock_jitter              phase-180 skew, and duty-cycle distortion plus skew peak to peak, from the
                                      clock-tree run
random_jitter, noise_rms              2 ps and 2 mV rms, as the statistical eye assumes
offsets                               slicer offsets, zero because the lane's slicers carry no mismatch sample
====================================  ===========================================================================

9.3 Agreement with the transistor lane
--------------------------------------

The lane bench runs the library through pyibis-ami on the project's channel at every corner. The impulse response
runs from the bench transmitter through the channel and the pad into the front end's input impedance at the boost
code, and the board capacitors act on the symbol values as in the model. AMI_GetWave gets the pad waveform of the
model's PRBS7 sequence (127 symbols repeated to 1016, the first 128 left out) in one call, with noise and random
jitter off and the raw output. The eye is read on the returned waveform half a UI after each returned clock time,
which is the slicer clock crossing at the phase the library found plus the decision delay, and the smallest of the
three eyes is compared with the transistor eye. The bench also prints the library's phase against the model's and its
thresholds against the DAC outputs of the codes that the training logic found. The figures below come from the
lane runs of ``make ami-data`` on revision 972e960, with rx_term and rx_ctle extracted, and the lane bench of the CI
run of the same revision (section 11) gave the same figures.

============  ==============  ==========  ==========  ================  ======================  ==================
Corner        Transistor eye  AMI eye     AMI error   Phase against     Thresholds against      Limit (ami_agreement)
                                                      the model         the trained codes
============  ==============  ==========  ==========  ================  ======================  ==================
tt_27C_1v80   69.2 mV         63.9 mV     7.7 %       -1 ps             0 mV                    at most 20 %
ss_100C_1v71  81.7 mV         78.3 mV     4.1 %       +1 ps             0 mV                    at most 20 %
ff_0C_1v89    66.0 mV         60.6 mV     8.2 %       -3 ps             4.0 mV                  at most 20 %
============  ==============  ==========  ==========  ================  ======================  ==================

At ff_0C_1v89 the training logic leaves phase 180 one code lower than phase 0 (36, 63 and 91 against 36, 64 and 92),
while the library places the same codes on both phases, so its mean thresholds lie one DAC step from phase 180's.

9.4 Tests of the package
------------------------

The package is tested as board simulators use it, in ``tests/test_ami.py``, ``tests/test_package.py`` and
``tests/test_ibis.py``. Each test below fails on the package of revision 239b45e and passes on this one.

.. list-table:: Table 9.4, tests of the package
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Result
   * - Eye at 16, 32, 64 and 128 samples a UI on a one-pole channel
     - Within 1 % of each other (limit 2 %). The earlier package gave 0 mV at 16, 32 and 128, and -459 mV at 64.
   * - One-pole channel with 1.0, 1.25 and 1.5 ns of delay
     - Eye at the library's clock times 122.7 mV against 126.4 mV at the best instant (limit 10 %), and the phase moves with the delay within 2 ps.
   * - PAM4 thresholds from AMI_Init and after AMI_GetWave
     - Equal to the DAC outputs of the codes placed by hand (38, 63, 88) on a synthetic data file.
   * - Init-impulse eye against the GetWave eye at 800 mVppd, IBIS-AMI stimulus, project channel
     - Within 5 %. The earlier package gave 43.9 against 64.8 mV.
   * - Output switch
     - Raw equals the CTLE and DC curve, filtered equals the sampling function's weighted sum, on the waveform and the impulse, with the same clock times.
   * - AMI_Init from a folder that is not the package's
     - Starts with DLL_Path given, empty and absent at each corner, and from a moved package. Fails without its data or with a wrong DLL_Path.
   * - Symbol versions of the built library
     - GLIBC_2.14 highest, no GLIBCXX or CXXABI. The earlier library named __isoc23_strtol at GLIBC_2.38.
   * - .ami file read by pyibis-ami
     - No error and no warning, every returned output declared, Rx noise and jitter equal to the data files.
   * - IBIS clamp tables
     - Within the current that each series resistance allows at both ends of the sweep. The earlier file's GND clamp (-1.24e8 A at -1.9 V) is refused.

10. Layout
==========

rx_term and rx_ctle face the line and are drawn in Magic, each by one script (``layout/rx_term.tcl``,
``layout/rx_ctle.tcl``) that places the kit's own devices from Magic's generators and draws every wire. ``make layout``
writes the GDS, the Magic views and both cells' capacitance extractions to ``build/layout``, and ``make layout-plots``
draws the pictures below from the GDS. Each cell has its own configuration of kind analog (``signoff/rx_term.toml``,
``signoff/rx_ctle.toml``) with DRC in Magic's full rules and the kit's KLayout deck, LVS with netgen against the xschem
netlist, a capacitance-only extraction and one row on the cell alone at the three corners. In
``signoff/godar.toml`` both cells carry their layout key, so every bench of the receiver simulates them extracted.
rx_ctle's extraction there is the script's own, in which identical devices on the same nets are merged into one
instance with m and mult (38 devices in place of 423), every diffusion net keeps its extracted junction area and
perimeter, and the inner nets carry the schematic's names (design failure 8.10).
The pad is not drawn. Its capacitance stays an estimate at the level above (``spice/rx_pad.sp``, 102 fF a side),
which with the extracted termination's 98 fF a side at tt_27C_1v80 makes the specification's 200 fF of pad, ESD and
wiring.

The drawn cells are summarised below, from the release run of each configuration in section 11.

=====================================  ==========================  ==========================
Figure                                 rx_term                     rx_ctle
=====================================  ==========================  ==========================
Size (um)                              80.0 x 90.0                 146.7 x 108.0
Area (um2)                             7200                        15846
DRC (Magic full rules, KLayout deck)   no violation                no violation
LVS (netgen)                           14 devices, 5 ports match   37 devices, 12 ports match
Extracted wiring capacitance (fF)      229                         1329
Own row                                term_rdiff, 80 to 125 ohm   ctle_lf_gain, -9.1 to -5.6 dB
=====================================  ==========================  ==========================

10.1 Termination
----------------

The eight 50 ohm segments of res_high_po_5p73 (L 2.3u) lie in one row in the order A B B A A B B A, with a dummy
tied to vss at each end, under one guard ring. The pad strips are 4 um wide, inp on metal3 and inn on metal2, and
cross each other 2 um wide, which leaves 5.5 fF between the pads. The 2 pF bypass is one 31.5 um MIM plate and the
413 ohm feed one res_high_po_5p73 of L 6u. Each pad has one p+/n-well junction to vdd, with its n-well ring as
cathode, and one n+/p-substrate junction to vss in its own p-tap ring, both 32.5 um2 with a 30 um perimeter. This
protection is drawn and extracted, and no ESD rating is claimed for it. The schematic uses the same plain kit
junctions, because the kit's ESD models have no layout device (design failure 8.1).

The pins lie on the cell's edges, in um from the centre of the segment row.

=======  =======  ========================  ====================================
Pin      Layer    Box (um)                  Place
=======  =======  ========================  ====================================
inp      metal3   -40, -10 to -38, -6       left edge, end of the inp strip
inn      metal2   38, -16 to 40, -12        right edge, end of the inn strip
vcm_in   metal2   24, 43 to 28, 45          top edge
vdd      metal2   -40, -39 to -38, -36      bus across the whole width
vss      metal2   -40, -45 to -38, -42      bus along the bottom edge
=======  =======  ========================  ====================================

The extracted termination is compared with the schematic below (term_z, the rx_term configuration, and rl of
section 11). The capacitance a side is read at 1 GHz with the centre tap as a virtual ground.

=========================================  ==============  ==============  ==============
Figure                                     tt_27C_1v80     ss_100C_1v71    ff_0C_1v89
=========================================  ==============  ==============  ==============
Differential resistance (ohm)              101.5           118.5           86.6
Capacitance a side, extracted (fF)         98.2            107.3           89.6
Capacitance a side, schematic (fF)         56.8            65.8            48.3
=========================================  ==============  ==============  ==============

The drawn cell adds about 41 fF a side of wiring, most of it the pad strips and the ESD rings. The resistance is the
same in both views, because the segments are the schematic's devices.

.. image:: rx_term_layout.png

10.2 CTLE
---------

The input pair is 12 units of four 6 um fingers a side in the order A B B A A B B A A B B A, with two-finger dummies
at both ends tied to the tap ring. The tails are five rows of 22-finger devices (W 4u L 0.25u) whose sides alternate
from row to row, with the 20 uA mirror unit in the middle row. The steering switches are eight fingers of 10 um. The
boost bank holds 4.1 um MIM squares at a 7.2 um pitch in two halves of opposite orientation, as in the schematic, and
the ctle_off dummy pair, its centre-tap resistors and the enable inverter are drawn as in the schematic. A substrate
tap ring runs round the transistors, with tap strips between the transistor rows and along the switch rows. Bands are
sized for at most 1.8 mA/um on metal1 and metal2 and 1 mA/um on the 2 um metal3 trunks: the vdd band that carries
both loads (4 mA) is 2.8 um, the output bands 1.55 to 1.85 um, the steering bands 1.45 um and the dummy pair's source
band 2.65 um. These widths were checked against the kit's current-density figure at 90 degC only. The centre-tap
resistors are res_high_po_0p69 of L 20.75u, because the kit draws no 1 um wide res_high_po (design failure 8.9).

Every pin is on metal3 at the top edge, at y = 107.5 um, with x in um from the cell's left edge.

=========  =========  =========  =========  =========  =========
Pin        x (um)     Pin        x (um)     Pin        x (um)
=========  =========  =========  =========  =========  =========
vss        5.0        outp       21.8       ctle_off   29.2
vdd        16.4       ibias      23.8       inp        30.6
boost0     81.3       outn       25.8       inn        33.4
boost1     82.3       boost2     84.9       boost3     85.9
=========  =========  =========  =========  =========  =========

The extracted CTLE is compared with its schematic below, from ctle_gain (the rx_ctle configuration, at the top boost
code, driven from 0.65 vdd behind 25 ohm a side with the pad and ESD load, and loaded by 80 fF a side). The schematic
column comes from the same deck with ``signoff sim --schematic``.

=========================================  ==============  ==============  ==============
Figure (schematic / extracted)             tt_27C_1v80     ss_100C_1v71    ff_0C_1v89
=========================================  ==============  ==============  ==============
Low-frequency gain (dB)                    -5.83 / -5.81   -5.94 / -5.92   -5.96 / -5.93
Boost at code 15 (dB)                      8.87 / 9.39     9.31 / 9.57     7.55 / 8.27
Output common mode (V)                     1.518 / 1.517   1.430 / 1.430   1.600 / 1.599
Pair Vds, least (V)                        0.802 / 0.800   0.790 / 0.791   0.784 / 0.780
Tail Vds, least (V)                        0.296 / 0.300   0.224 / 0.225   0.404 / 0.411
Supply current, extracted (mA)             4.04            3.41            4.90
=========================================  ==============  ==============  ==============

Wiring capacitance between the two sides of the pair's sources and tails raises the boost by 0.3 to 0.7 dB at the top
code, and by about 1 dB at code 0 (design failure 8.8). Against sign-off's own extraction, finger by finger, the
merged extraction agreed within 0.003 dB in AC, 0.07 mV in transient and 0.001 dB in ctle_gain at the three corners
when it was made. The capacitance-only extraction leaves out wire resistance,
about 4 ohm in series with each 137 ohm load by estimate, which would add about 0.25 dB of gain. Mismatch was not
simulated on the drawn cell.

.. image:: rx_ctle_layout.png

11. Verification
================

``make check``, run by ``.ci/run``, runs the tests and then ``signoff run`` whole on each configuration in
``signoff/``: ``rx_ctle.toml`` and ``rx_term.toml`` (kind analog, the drawn cells) and ``godar.toml`` (kind models,
every row of the specification). ``godar.toml`` runs every transistor and model bench below at tt_27C_1v80,
ss_100C_1v71 and ff_0C_1v89 (the margin bench at ss_100C_1v71 only), the logic and flow benches once, with 16
mismatch samples a corner for the slicer rows and 4 for the drift row, and holds each figure to its row. Only
a last line of SIGNOFF PASS is signed off. Rows not yet met and parts not yet built stand in ``signoff/pending`` with
their reason and best figure.

``signoff run --release`` was run on each configuration, as the release bars require nothing open.
``rx_term.toml`` and ``rx_ctle.toml`` on revision 3a7ce60 both ended SIGNOFF PASS (7 and 5 checks passed, the
rest not applicable). The release run of ``godar.toml`` on revision fed3d33 failed its spec check, with 27 of 31
items passed, because threshold_error and flow_setup_slack were missed, which the release bars do not allow even when
pending. It was stopped in its planted-fault stage to leave the machine to a CI run, so it printed no last line. No
release run was made of the shared-datapath logic, because threshold_error is still open.

``.ci/run`` on a fresh clone of revision a2f2872, with an empty HOME, passed in 54 minutes on 8 cores with no other
work on the machine (370 CPU minutes). It ran 326 tests, and rx_term.toml and rx_ctle.toml ended SIGNOFF PASS.
godar.toml ended SIGNOFF OPEN with 28 of 29 spec items passed and threshold_error open, as ``signoff/pending`` lists
it, and with every planted fault caught (4 of 4 in 359 s, and the layout fault in rx_term.toml). Its spec stage took
46 minutes (2747 s). The flow bench started first and ended after 38 minutes, and the last model runs ended after
45. The runs of each bench are listed below with their wall times added up, from the run folders' file times. The
simulation benches run one thread each, so their CPU time is at most their wall time, and the flow's CPU time is
taken from its own logs.

=============  ====  ================  =========================================================================
Bench          Runs  Run seconds       Note
=============  ====  ================  =========================================================================
model          13    8749              about 670 s a run, sharing the 8 cores with the flow's threads
flow           1     2305              110 CPU minutes on eight threads, detailed routing 80 of them
slicer         48    4881              about 100 s a run
lane           3     3041              about 1000 s a corner
margin         1     1472              two 272-symbol lanes at once
slicer_demux   3     567
logic          1     80
startup        3     18
rl             3     3
=============  ====  ================  =========================================================================

CI's aims for the shared-datapath logic are not met in this run. The flow bench took 38 minutes and 110 CPU minutes
against 15 and 30, and the whole run 54 minutes and 370 CPU minutes against 50 and 150. The flow now starts at the
head of the run and ends before the model runs, so it no longer sets CI's time alone, but it still runs its eight
threads beside the eight other workers, and its detailed routing took ten passes. The model runs, which repeat each
corner's block simulations, take the largest share of the CPU time. On a 2-core machine this run would take about
three hours and miss CI's 120-minute limit.

A run of ``.ci/run`` on a fresh clone of revision 414d7d4 (shared block runs, split logic, new flow settings), with
an empty HOME, did not pass. Four more flow runs outside CI shared the machine for most of it, at a load average of
17 to 19 on the 8 cores, and the lane bench at tt_27C_1v80 and ff_0C_1v89 ran into its 30-minute time-out in the
transistor lane, which took 25.5 minutes at ss_100C_1v71. Those rows gave no value, so the spec stage ended in
error with 20 of 29 items passed and threshold_error failed as listed. Its flow bench passed, with the figures of
section 7.5, in 68 CPU minutes by the user time of its stage logs, against 126 for the run above counted the same
way, and rx_term.toml and rx_ctle.toml ended SIGNOFF PASS.

A second run on a fresh clone of the same revision, with an empty HOME and no other work on the machine, passed in
46 minutes (2787 s) and 308 CPU minutes, against 54 and 370 for revision a2f2872. It ran 328 tests, rx_term.toml
and rx_ctle.toml ended SIGNOFF PASS, and godar.toml ended SIGNOFF OPEN with 28 of 29 spec items in 2286 s
(threshold_error open as listed) and every planted fault caught (4 of 4 in 347 s). Its flow bench gave the figures of
section 7.5 in 1786 s and 77 CPU minutes, the 13 model runs took 4586 CPU seconds against 7949, the drift row read
4.4 to 5.6 mV over 12 samples, and the three lanes decided every symbol right in about 20 minutes each. The 50-minute
wall-time aim is met, and the 150 CPU minutes and the flow's 15 minutes and 30 CPU minutes are not.

``.ci/run`` on a fresh clone of revision 972e960 (the revised IBIS-AMI package), with an empty HOME and no other work
on the machine, passed in 17.2 minutes (1032 s) and 114 CPU minutes (6738 s user and 114 s system time of
``.ci/run`` with its children) on 8 cores. It ran 391 tests, rx_term.toml and rx_ctle.toml ended SIGNOFF PASS, and
godar.toml ended SIGNOFF OPEN with 28 of 29 spec items in 852 s (threshold_error open as listed, 24.04 mV worst at
ff_0C_1v89 sample 7) and every planted fault caught (4 of 4 in 113 s). The three lanes decided every symbol right,
and ami_agreement read 7.7, 4.1 and 8.2 % at tt, ss and ff. The model, lane and margin runs of each corner still
share one set of block runs in this revision.

11.1 Benches
------------

The benches of the sign-off configurations are listed below.

=============  ========  ============================================================================================
Bench          Kind      What it runs
=============  ========  ============================================================================================
lane           command   the corner's shared block runs, the RTL trained on the model, the transistor lane
                         through channel and pads, the RTL receive path, and the model and AMI model eyes against
                         the transistor eye
margin         command   ss_100C_1v71 only: the lane's block runs and training once, then two 272-symbol transistor
                         lanes with both clocks moved early and late by 0.4 of the model's jitter-free window
model          command   the corner's shared block runs, statistical eye and jitter-free window, and in each mismatch
                         sample its clock tree, the slicer decks and the drift run with the RTL
slicer         deck      trim with the logic's search, thresholds at -200, 0 and +200 mV, 16 samples a corner
slicer_demux   deck      each phase's slicer at 1 mV and 10 mV into its capture flop and the demultiplexer on the
                         real buffered clocks, setup and hold margins
startup        deck      pad common mode from discharged 100 nF coupling capacitors, transmitter idling at 0.9 V
rl             deck      differential return loss from 10 MHz to 1 GHz at the pad, extracted rx_term and rx_ctle
logic          command   the RTL closed around the model in Verilator, eleven cases, and the Icarus reset test
flow           command   no corner: the logic through the stock OpenROAD flow, timed at the slow and fast Liberty
term_z         deck      rx_term.toml: differential resistance and capacitance a side of the drawn termination
ibis           command   rx_term.toml, no row: the IBIS data of ``make ibis``, not run by ``signoff run``
ctle_gain      deck      rx_ctle.toml: gain, boost, common mode and headroom of the drawn CTLE at the top code
margin_scan    command   no row: the phase scan of ``make margin`` (section 5.1), outside CI
=============  ========  ============================================================================================

11.2 Slicer bench
-----------------

The slicer bench's figures over 16 mismatch samples a corner, from the release run (schematic slicers and DACs, with
the extracted termination and the merged CTLE extraction in front of them), are listed below. A mismatch draw follows
the order of the devices in the deck, so the merged CTLE extraction, which holds far fewer devices than the
finger-by-finger one, brings other draws of the slicers than the previous revision, which read 16.88, 10.71 and
16.84 mV worst. The threshold row is missed in 2, 2 and 4 of 16 samples. Which pair's gain sets the new worst samples
was not looked into.

================================================  ================  ================  ================  ==============
Figure                                            tt_27C_1v80       ss_100C_1v71      ff_0C_1v89        Limit
================================================  ================  ================  ================  ==============
Raw offset, sigma over the samples (mV)           6.36              6.75              5.89              architecture: 8
Threshold error, worst sample (mV)                21.56             15.32             24.03             at most 12
Threshold error, second worst sample (mV)         12.44             12.24             14.29
Samples with the threshold error above 12 mV      2 of 16           2 of 16           4 of 16
DAC step over the samples (mV)                    3.94 to 4.04      3.94 to 4.04      3.95 to 4.05      4
Reference minus signal common mode (mV)           -12.7 to 20.0     -11.0 to 18.2     -13.9 to 20.2     architecture: 10
DAC reach left above a 210 mV outer level (mV)    20.4              17.3              24.9              at least 0
================================================  ================  ================  ================  ==============

11.3 Planted faults
-------------------

Each fault is a patch that sign-off applies to a copy of the project, and each must turn a passing row or check into
a failing one. The first four are listed in ``signoff/godar.toml`` and its parts, the layout fault in
``signoff/rx_term.toml``.

===================================  ==========================================================  ======================
Patch                                Slip                                                        Row that catches it
===================================  ==========================================================  ======================
logic_tracking_sign.patch            level tracking steps away from the sample                   logic_failures
model_phase_clock_swap.patch         phase-180 slicer clock buffer fed from clk0                 jitter_free_window
capture_handover_clock.patch         capture flops clocked by the divider clock, as the first    capture_errors
                                     cut handed phase 180 over
frontend_feed_first_cut.patch        common-mode feed drawn narrow as in the first cut           startup_settle_us
                                     (W 0.69u, about 3 kohm), in the schematic and the layout
layout_term_leg_order.patch          last active termination segment wired to the inn strip      lvs of rx_term
===================================  ==========================================================  ======================

11.4 Crossed corners
--------------------

``make crossings`` runs each block's shortest bench once, outside CI, on the schematics at four crossings that the
specification's ranges allow: slow and cold (ss_0C_1v71), fast and hot at low supply (ff_100C_1v71), high resistors
and capacitors against fast transistors (ff_rchigh_0C_1v89) and low ones against slow transistors
(ss_rclow_100C_1v71). ``runs/crossings.txt`` records every result of the last run, made on revision fa68dc3 and
not rerun on the later circuit and model changes. The figures below come from it.

===============================================================  ============  ============  =================  ==================
Figure (bench)                                                   ss_0C_1v71    ff_100C_1v71  ff_rchigh_0C_1v89  ss_rclow_100C_1v71
===============================================================  ============  ============  =================  ==================
Return loss (term_ac, dB)                                        20.6          23.0          20.6               22.5
Termination (term_ac, ohm)                                       113.3         89.6          113.8              89.3
vcm_ref error (bias_op, mV)                                      2.8           1.1           -3.3               3.2
DC outer level (ctle_ac, mV)                                     224           182           216                190
CTLE tail headroom (ctle_ac, mV)                                 101           201           333                85
Common-mode settling, transmitter idling at 0.9 V (startup, us)  344           307           394                294
1 mV decisions wrong (slicer_tran)                               0 of 12       0 of 12       0 of 12            1 of 12
Wrong before 200 mV (slicer_tran)                                0 of 10       0 of 10       0 of 10            7 of 10
1 mV resolve time (slicer_tran, ps)                              654           529           398                720
DAC gain error (thdac_dc, %)                                     -0.41         -0.02         0.03               -0.03
DAC source headroom (thdac_dc, mV)                               84            80            111                68
Clock duty-cycle distortion (ps)                                 4.0           1.2           2.2                5.7
Capture and demux errors                                         0             0             0                  0
===============================================================  ============  ============  =================  ==================

Only slicer_tran fails, at ss_rclow_100C_1v71, with the slow resolution that it also shows at ss_100C_1v71: one held
1 mV decision is wrong, and 7 of the 10 decisions that a 200 mV symbol of the opposite sign follows 250 ps later
are taken from the later symbol. It is listed with that corner's figures as slicer-resolve-time. The DC outer level of ctle_ac has no channel loss and no
sampling phase; the outer level at the slicer inputs that the architecture's 140 to 210 mV window holds comes from
the model and the lane (section 8.3). The crossings have no mismatch samples, and the slicer, slicer_demux, model
and lane benches are not run at them.

11.5 Not run or not met
-----------------------

The threshold row is missed in 2, 2 and 4 of 16 samples at tt, ss and ff (worst 24.0 mV at ff_0C_1v89) after three
recorded attempts, by the spread of the slicers' own reference-to-signal pair gain (design failures 2.17 and 2.18).
The shared-datapath logic meets its setup slack after routing by 0.485 ns at the slow corner in the CI run of
revision 414d7d4, 15 ps short of the 0.5 ns aim (0.647 ns with the earlier flow settings at twice the CPU time), is
above the 14,000-cell aim after the flow, and its flow and CI run longer than their aims (sections 7.5 and 11,
design failure 9.7).
The sampling function's fit is not accepted on the early edge of the phase scan, where the model claims 24
to 28 ps more than the transistors give (section 5.1). The slicer resolves 1 mV in 666 ps at ss_100C_1v71, above the
architecture's 450 ps. The slicer bench puts 40 fF in place of the other phase's four slicers. The logic is timed at
the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty only. The AMI model was run through pyibis-ami and ctypes on the
project's channel and on one-pole channels, not in a commercial simulator. Its IBIS clamp tables carry a series
resistance estimated from the drawn layout, not simulated, and its vdiff is an estimate. At ff_0C_1v89 its thresholds
lie one DAC step (4.0 mV) from those that the training logic left on phase 180 (section 9.3). Mismatch and
wire resistance were not simulated on the drawn cells, and the block sweeps of Table 6.1 and the crossed corners of
section 11.4 ran on the schematics before the layouts were switched in. The pad is an estimate. The open rows and
items stand in ``signoff/pending`` with their reasons.
