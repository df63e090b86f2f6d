* ============================================================================
* rx_clkdiv.sp    Clock divider to 500, 250 and 125 MHz
* ============================================================================

.subckt rx_clkdiv clk clkn clk250 clk125 vdd vss

* ripple toggles, divide by 2 and 4
Xdiv2    div2b  clk      div2     div2b     vdd vss rx_tspc_dff
Xdiv4    div4b  div2     div4     div4b     vdd vss rx_tspc_dff

* first retime on clkn, mid-period of clk
Xret250  div4   clkn     ret250   ret250b   vdd vss rx_tspc_dff

* divide by 8 on the retimed 250 MHz clock, a whole clk period before the output stage samples it
Xdiv8    div8b  ret250   div8     div8b     vdd vss rx_tspc_dff

* output stage, both clocks on the same clkn edge
* Xclk250 drives 26 clock pins and the wire, so it is eight flops in parallel.
Xclk250  ret250 clkn     clk250   clk250b   vdd vss rx_tspc_dff m=8
Xclk125  div8   clkn     clk125   clk125b   vdd vss rx_tspc_dff m=2

.ends
