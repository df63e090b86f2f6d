.. ===========================================================================
.. design_review.rst    Review findings on the architecture and their cover
.. ===========================================================================

=====================
GODAR design review
=====================

1. Architecture review
======================

The GODAR receiver architecture was reviewed before any design work, independently of its authors, by working
concrete cases through it at the worst corner. The table below gives each fault shown, its fix in the architecture
and the run that covers it. A run marked "not built" does not exist in this revision and is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - A single-sided DAC loading resistors from vcm_ref puts the references 128 mV below the signal common mode,
       so a +200 mV target lands at 150 to 180 mV.
     - high
     - Complementary source and sink units in rx_thdac, vcm_ref buffered in rx_bias.
     - thdac_dc block bench (cm_offset_mv). Slicer bench not built.
   * - R2
     - A wide DC-gain window lets the outer level reach 318 mV, beyond the error slicer's 7-bit reach, and
       accumulators may wrap.
     - high
     - DC gain set by 2 R_L / R_S with gm R_S / 2 of at least 3, outer level 160 to 210 mV. Saturating codes and a
       rail flag in the logic.
     - Lane bench prints outer_level_mv at every corner: 203, 232 and 166 mV at tt, ss and ff, so ss is still
       22 mV above the window at the boost code chosen (open). Rail-flag logic case not built.
   * - R3
     - In an open eye no sample lands near a midpoint, so data-slicer offset drift after trim is never corrected.
     - medium
     - Matching dropped. Offset drift budgeted and carried into the model from mismatch samples.
     - drift_tracking with 4 samples a corner. Model not built.
   * - R4
     - DC coupling leaves the pad at the transmitter's common mode.
     - high
     - 100 nF board coupling capacitors, vcm_in at 0.65 vdd.
     - Lane bench at every corner. ctle_ac block bench prints headroom.
   * - R5
     - An output common mode of 0.95 V puts the CTLE pair in triode at the top of the input swing.
     - medium
     - Output common mode at least 1.1 V at 1.71 V.
     - ctle_ac block bench (headroom and level mismatch ratio).
   * - R6
     - The 1e-12 statistical eye and the noiseless 127-symbol transistor eye differ by construction.
     - high
     - Agreement rows compare eyes on the same PRBS7 sequence, noise and random jitter off, at the lane's phase.
     - stat_eye_agreement and ami_agreement. Model and AMI model not built.
   * - R7
     - The jitter budget ignored vertical noise, leaving 14 to 45 ps at the 1e-12 contour.
     - high
     - Width budgeted at plus and minus 14 mV around each threshold.
     - jitter_free_window. Model not built.
   * - R8
     - The clk0 chain also drives divider and demux, so its delay exceeds clk180's.
     - medium
     - Separate buffers for slicers and for divider and demux, identical first stages on both phases.
     - clkbuf_tran block bench. Clock-tree block simulation in the model not built.
   * - R9
     - A smeared eye passes "levels ordered", and the self-synchronising checker can reseed on a clean word.
     - medium
     - Lock is zero checker errors over 4096 symbols plus an inner-eye check, watched in mission mode.
     - Logic bench not built.
   * - R10
     - A bias of (1.2 V - V_GS) / R moves the DAC step by 8 % over corners.
     - high
     - rx_bias forces vref across a res_high_po resistor with a one-stage loop.
     - bias_op block bench. Slicer bench not built.
   * - R11
     - A binary search brackets the offset between two codes, so the trim residual was under-budgeted.
     - medium
     - Trim ends on the nearer of codes c and c + 1.
     - threshold_error. Trim logic and slicer bench not built.
   * - R12
     - A 103.5 ns run ends before the last symbols leave the demux and the 2:1 stage.
     - medium
     - Continuous PRBS7 from a 2 ns idle line, a 94 ns run that compares 144 symbols after 16 ns of settling, and
       the count printed.
     - Lane bench (prbs_typical_count, prbs_corners_count).
   * - R13
     - A models configuration simulates schematics unless a cell has a layout key.
     - low
     - Drawn cells get their layout key and an analog configuration each.
     - Layouts not built.

2. Second review
================

A second reading of the architecture and the specification raised four cases, none of them simulated when raised.
Each holds for the architecture as written. Only S3 is simulated in this revision, by the lane. The table below
gives the project's answer.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - Mission mode and re-acquisition judge lock with the PRBS7 checker, which live traffic does not satisfy. After
       a short interruption the sequencer parks in FAIL with a good signal.
     - high
     - The checker is used for initial training only. Lock in MISSION and after a loss is judged by inner-eye counts
       and rail flags, and re-acquisition does not need PRBS7.
     - Logic bench case with non-PRBS traffic and an interruption. Not built.
   * - S2
     - From discharged board capacitors the 5 kohm feed charges 200 nF with a 1 ms time constant, so ACQUIRE times
       out with the pads at 0.73 V.
     - high
     - The sequencer waits for the input common mode (at least five time constants, or a start-up fast-charge path
       with a wait scaled to it) before trimming.
     - Start-up transient from discharged coupling capacitors. Not built.
   * - S3
     - The symbol that each error bit belongs to was undefined, and no run checked the transistor error path.
     - high
     - Each error bit belongs to the newest symbol (d3) of its phase in the same 250 MHz word. The lane places the
       error slicers on data midpoints (phase 0 upper, phase 180 lower) and compares every error bit with the data
       decision of that symbol.
     - Lane bench, error_bit_alignment row of the project's configuration.
   * - S4
     - The drift budget omits the error slicer's drift and both slicers' trim residuals, so a slicer pair that meets
       every block budget can miss the 10 mV row.
     - medium
     - Budget rewritten with drift, trim residual and gm mismatch of both slicers. A finer offset trim and a slicer
       drift limit follow with the trim logic.
     - drift_tracking with mismatch samples. Model and trim not built.
