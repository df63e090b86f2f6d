.. ===========================================================================
.. design_failures.rst    Design failures met and their fixes
.. ===========================================================================

=======================
GODAR design failures
=======================

Each entry gives what failed, its cause and the fix now in the design.

1. Channel
==========

1.1 Ladder with series skin and shunt dielectric branches only
   The literal ladder, with small L and C once the delay moved into the T line, missed the exact line by up to
   1.1 dB below 3 GHz. Its R exceeded omega L, so each section was far from 50 ohm and attenuated like an RC line.
   Each section now carries half the loss in series R-L branches and the same loss divided by Z0 squared in shunt
   R-C branches, so it stays matched at every frequency.

1.2 Ladder from the physical R and G
   A matched ladder built from the physical per-unit-length R and G lost 0.3 dB too much, because at 7 dB in 25 cm
   the skin reactance is not small next to omega L. The loss impedance is now solved from the exact line's S21 with
   the lossless delay taken out, which leaves 0.16 dB of error up to 5 GHz.

1.3 Free global fit
   An unconstrained fit of the literal ladder reached 0.02 dB but needed poles near 10 THz, far below a 2 ps time
   step, and reflected -10 dB at 5 GHz. It was dropped for the matched ladder.

1.4 Fixed section count
   Eight sections gave 4.9 dB of error at 3 GHz on a 1 m line. The section count now follows the length, one section
   per 31.25 mm.

2. Slicer and threshold DAC
===========================

2.1 SR latch hysteresis
   With a NAND SR latch on the StrongARM outputs, 1 mV decisions followed the previous decision, because the NAND
   pull-up loaded the side about to flip differently. Equal inverters now buffer both outputs and a single small
   pfet sets q.

2.2 Precharge memory
   The winning output recharged slowly while the other side overshot through the cross-coupled gate-drain
   capacitance, leaving 1.5 mV of hysteresis. Clocked pfet equalisers across the output and the internal nodes
   remove it.

2.3 Reference kickback offset
   The reference nodes take a 3 to 12 mV common-mode kick during evaluation while the 300 ohm signal inputs recover
   at once, which shifts the reference pair's gm against the signal pair's in proportion to the threshold. A larger
   input pair (W 2u, L 0.3u) made this fail at ff_0C_1v89 with five decision errors, so the first cut keeps the
   small pair. More DAC output capacitance or a lower DAC resistance must come with the larger pair that the trim
   range needs.

2.4 Slicer bench measures read as figures
   The block bench printed its internal .meas results, which the sign-off tool read as figures. The bench now works
   on a linearised waveform with vector operations and prints only its figures.

3. Clocks and demultiplexer
===========================

3.1 clk125 one period late
   The div8 toggle ran on the retimed clk250, so the clk125 flop on clkn caught it one edge later (951 ps after
   clk250). An extra flop on clkn now clocks div8, and both outputs change on the same clkn edge, 46 to 55 ps apart.

3.2 Slow falling q
   The first TSPC sizes gave a 200 ps falling clock-to-q at ss_100C_1v71, leaving about 150 ps of setup in the
   divider's retime path. Stage-2 nfets, the qb pfet and the output inverter were enlarged, giving 166 ps.

3.3 Word check that checked nothing
   A node name with an escaped character did not expand inside .meas, so every sample failed and the error count
   stayed at zero. The nets were renamed, and a run with a deliberately shifted alignment reports 63 errors.

4. Receive-path logic
=====================

4.1 Checker timing at the slow corner
   Prediction, a 32-bit population count and a 16-bit saturating add in one clk125 cycle missed timing by 3.2 ns.
   The checker now has three stages (register the misses, count them, add them), and the Python driver's latency
   constant follows it.

4.2 Unknown-value test in Icarus
   Icarus returns 1 from $isunknown for some fully known concatenations wider than 64 bits, so the reset test fired
   on good outputs. The testbench checks each port with its own call.

4.3 False lock on idle words
   An all-zero word predicts itself under PRBS7, so idle words before the stream locked the checker and the start
   of the stream counted as errors. An all-zero word no longer counts towards lock.

5. Transistor lane
==================

5.1 Trapezoidal ringing under slicer kickback
   The front end with eight slicers on the CTLE outputs took 14 Newton iterations a time point and about 10 CPU
   seconds for each simulated nanosecond. The same front end with the slicers fed from ideal sources took 4, and
   with Gear integration one slicer on the CTLE took 4 as well, so the trapezoidal rule was ringing on the CTLE
   when the slicers kicked its outputs. The lane decks use second-order Gear integration, device bypass and a
   10 ps step limit. On a 3 ns stretch of the front end this took the run from 30 to 3 CPU seconds and from 14 to
   7 iterations a time point.
