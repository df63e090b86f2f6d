* ============================================================================
* rx_demux4.sp    1:4 TSPC demultiplexer, 1 Gb/s to 250 Mb/s
* ============================================================================

.subckt rx_demux4 din clk clk250 d0 d1 d2 d3 vdd vss

* shift register on clk
Xs1  din  clk     s1  s1b  vdd vss rx_tspc_dff
Xs2  s1   clk     s2  s2b  vdd vss rx_tspc_dff
Xs3  s2   clk     s3  s3b  vdd vss rx_tspc_dff
Xs4  s3   clk     s4  s4b  vdd vss rx_tspc_dff

* word load on clk250, d0 oldest
Xd0  s4   clk250  d0  d0b  vdd vss rx_tspc_dff
Xd1  s3   clk250  d1  d1b  vdd vss rx_tspc_dff
Xd2  s2   clk250  d2  d2b  vdd vss rx_tspc_dff
Xd3  s1   clk250  d3  d3b  vdd vss rx_tspc_dff

.ends
