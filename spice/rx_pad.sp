* ============================================================================
* rx_pad.sp    Bond pad capacitance estimate
* ============================================================================

* The pad is not drawn. 123 fF brings each side to the 200 fF of pad and ESD
* that the line sees, with the drawn ESD diodes' 77 fF.
.subckt rx_pad pad vss
cpad pad vss 123f
.ends rx_pad
