* ============================================================================
* rx_phase.sp    One sampling phase: slicers, DACs, capture, demux
* ============================================================================

.subckt rx_phase inp inn clks clk clk250 vcm_ref ibias0 ibias1 ibias2 ibias3 s0c6 s0c5 s0c4 s0c3
+ s0c2 s0c1 s0c0 s1c6 s1c5 s1c4 s1c3 s1c2 s1c1 s1c0 s2c6 s2c5 s2c4 s2c3 s2c2 s2c1 s2c0 s3c6 s3c5
+ s3c4 s3c3 s3c2 s3c1 s3c0 th0_0 th0_1 th0_2 th0_3 th1_0 th1_1 th1_2 th1_3 th2_0 th2_1 th2_2 th2_3
+ err vdd vss

* slicers 0, 1, 2: low, middle, high data thresholds; slicer 3: error
xdac0 s0c6 s0c5 s0c4 s0c3 s0c2 s0c1 s0c0 vcm_ref refp0 refn0 ibias0 vdd vss rx_thdac
xdac1 s1c6 s1c5 s1c4 s1c3 s1c2 s1c1 s1c0 vcm_ref refp1 refn1 ibias1 vdd vss rx_thdac
xdac2 s2c6 s2c5 s2c4 s2c3 s2c2 s2c1 s2c0 vcm_ref refp2 refn2 ibias2 vdd vss rx_thdac
xdac3 s3c6 s3c5 s3c4 s3c3 s3c2 s3c1 s3c0 vcm_ref refp3 refn3 ibias3 vdd vss rx_thdac

xslicer0 inp inn refp0 refn0 clks q0 qb0 vdd vss rx_slicer
xslicer1 inp inn refp1 refn1 clks q1 qb1 vdd vss rx_slicer
xslicer2 inp inn refp2 refn2 clks q2 qb2 vdd vss rx_slicer
xslicer3 inp inn refp3 refn3 clks q3 qb3 vdd vss rx_slicer

* capture on the slicer clock
* Each decision is taken on the next edge of the slicer's own clock, so q has a
* whole period to settle. The first demux stage on clk takes it over half a
* period later on phase 180 and a whole period later on phase 0.
xcap0 q0 clks c0 cb0 vdd vss rx_tspc_dff
xcap1 q1 clks c1 cb1 vdd vss rx_tspc_dff
xcap2 q2 clks c2 cb2 vdd vss rx_tspc_dff
xcap3 q3 clks c3 cb3 vdd vss rx_tspc_dff

* data to 250 MHz words, error bit once a word
xdemux0 c0 clk clk250 th0_0 th0_1 th0_2 th0_3 vdd vss rx_demux4
xdemux1 c1 clk clk250 th1_0 th1_1 th1_2 th1_3 vdd vss rx_demux4
xdemux2 c2 clk clk250 th2_0 th2_1 th2_2 th2_3 vdd vss rx_demux4
xretime c3 clk clk250 err vdd vss rx_retime

* wire estimates: slicer to its flop, flop to the demux by the clock spine
cw_q0 q0 vss 5f
cw_q1 q1 vss 5f
cw_q2 q2 vss 5f
cw_q3 q3 vss 5f
cw_c0 c0 vss 10f
cw_c1 c1 vss 10f
cw_c2 c2 vss 10f
cw_c3 c3 vss 10f
.ends rx_phase
