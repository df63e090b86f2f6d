* ============================================================================
* rx_retime.sp    Error slicer retime to clk250
* ============================================================================

.subckt rx_retime din clk clk250 e vdd vss

Xr1  din  clk     r1  r1b  vdd vss rx_tspc_dff
Xe   r1   clk250  e   eb   vdd vss rx_tspc_dff

.ends
