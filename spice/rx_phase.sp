* ============================================================================
* rx_phase.sp    One sampling phase: four slicers, DACs, demux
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

* data to 250 MHz words, error bit once a word
xdemux0 q0 clk clk250 th0_0 th0_1 th0_2 th0_3 vdd vss rx_demux4
xdemux1 q1 clk clk250 th1_0 th1_1 th1_2 th1_3 vdd vss rx_demux4
xdemux2 q2 clk clk250 th2_0 th2_1 th2_2 th2_3 vdd vss rx_demux4
xretime q3 clk clk250 err vdd vss rx_retime

* wire estimates
cw_q0 q0 vss 5f
cw_q1 q1 vss 5f
cw_q2 q2 vss 5f
cw_q3 q3 vss 5f
.ends rx_phase
