* ============================================================================
* rx_pad.sp    Bond pad capacitance estimate
* ============================================================================

* The pad is not drawn. 102 fF brings each side to the 200 fF of pad, ESD and
* wiring that the line sees, with the 98 fF a side of the extracted rx_term at
* tt_27C_1v80.
.subckt rx_pad pad vss
cpad pad vss 102f
.ends rx_pad
