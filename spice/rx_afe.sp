* ============================================================================
* rx_afe.sp    Receiver front end, pad to 250 MHz words
* ============================================================================

.subckt rx_afe padp padn vref clk0 clk180 boost3 boost2 boost1 boost0 ctle_off p0s0c6 p0s0c5 p0s0c4
+ p0s0c3 p0s0c2 p0s0c1 p0s0c0 p0s1c6 p0s1c5 p0s1c4 p0s1c3 p0s1c2 p0s1c1 p0s1c0 p0s2c6 p0s2c5 p0s2c4
+ p0s2c3 p0s2c2 p0s2c1 p0s2c0 p0s3c6 p0s3c5 p0s3c4 p0s3c3 p0s3c2 p0s3c1 p0s3c0 p1s0c6 p1s0c5 p1s0c4
+ p1s0c3 p1s0c2 p1s0c1 p1s0c0 p1s1c6 p1s1c5 p1s1c4 p1s1c3 p1s1c2 p1s1c1 p1s1c0 p1s2c6 p1s2c5 p1s2c4
+ p1s2c3 p1s2c2 p1s2c1 p1s2c0 p1s3c6 p1s3c5 p1s3c4 p1s3c3 p1s3c2 p1s3c1 p1s3c0 th0 th1 th2 th3 th4
+ th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 err0
+ err1 clk250 clk125 vdd vss

* pads, termination, CTLE, bias
xpadp padp vss rx_pad
xpadn padn vss rx_pad
xterm padp padn vcm_in vdd vss rx_term
xctle padp padn outp outn boost3 boost2 boost1 boost0 ctle_off ibias_ctle vdd vss rx_ctle
xbias vref vcm_in vcm_ref ibias_ctle ibias_dac0 ibias_dac1 ibias_dac2 ibias_dac3 ibias_dac4 ibias_dac5 ibias_dac6 ibias_dac7 vdd vss rx_bias

* clock buffers: slicers of each phase, divider and demux, divider's clkn
* Two buffers in parallel drive clkd, so it arrives within about 10 ps of clks0
* and the phase 0 capture to demux path keeps its hold. clkdn has two as well,
* so both bench clocks see three equal buffer inputs.
xclkbuf_s0  clk0   clks0 vdd vss rx_clkbuf
xclkbuf_s1  clk180 clks1 vdd vss rx_clkbuf
xclkbuf_d0a clk0   clkd  vdd vss rx_clkbuf
xclkbuf_d0b clk0   clkd  vdd vss rx_clkbuf
xclkbuf_d1a clk180 clkdn vdd vss rx_clkbuf
xclkbuf_d1b clk180 clkdn vdd vss rx_clkbuf
xclkdiv clkd clkdn clk250 clk125 vdd vss rx_clkdiv

* two sampling phases
xphase0 outp outn clks0 clkd clk250 vcm_ref ibias_dac0 ibias_dac1 ibias_dac2 ibias_dac3 p0s0c6
+ p0s0c5 p0s0c4 p0s0c3 p0s0c2 p0s0c1 p0s0c0 p0s1c6 p0s1c5 p0s1c4 p0s1c3 p0s1c2 p0s1c1 p0s1c0 p0s2c6
+ p0s2c5 p0s2c4 p0s2c3 p0s2c2 p0s2c1 p0s2c0 p0s3c6 p0s3c5 p0s3c4 p0s3c3 p0s3c2 p0s3c1 p0s3c0 th0 th1
+ th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 err0 vdd vss rx_phase
xphase1 outp outn clks1 clkd clk250 vcm_ref ibias_dac4 ibias_dac5 ibias_dac6 ibias_dac7 p1s0c6
+ p1s0c5 p1s0c4 p1s0c3 p1s0c2 p1s0c1 p1s0c0 p1s1c6 p1s1c5 p1s1c4 p1s1c3 p1s1c2 p1s1c1 p1s1c0 p1s2c6
+ p1s2c5 p1s2c4 p1s2c3 p1s2c2 p1s2c1 p1s2c0 p1s3c6 p1s3c5 p1s3c4 p1s3c3 p1s3c2 p1s3c1 p1s3c0 th12
+ th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 err1 vdd vss rx_phase

* wire estimates: CTLE to eight slicers, clock spines
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_clks0 clks0 vss 20f
cw_clks1 clks1 vss 20f
cw_clkd clkd vss 100f
cw_clkdn clkdn vss 20f
cw_clk250 clk250 vss 40f
.ends rx_afe
