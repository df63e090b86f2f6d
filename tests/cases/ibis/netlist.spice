* ============================================================================
* netlist.spice    Small termination netlist for the IBIS tests
* ============================================================================

.subckt rx_term inp inn vcm_in vdd vss
X1 tap inp vss sky130_fd_pr__res_high_po_5p73 l=2.3
X2 inp vdd sky130_fd_pr__diode_pd2nw_05v5 area=32.5 perim=30 rs_int=0
X3 vss inp sky130_fd_pr__diode_pw2nd_05v5 area=32.5 perim=30 rs_int=0
X4 tap inn vss sky130_fd_pr__res_high_po_5p73 l=2.3
X5 inn vdd sky130_fd_pr__diode_pd2nw_05v5 area=32.5 perim=30 rs_int=0
X6 vss inn sky130_fd_pr__diode_pw2nd_05v5 area=32.5 perim=30 rs_int=0
X7 vcm_in tap vss sky130_fd_pr__res_high_po_5p73 l=6
C0 inn inp 5.5f
C1 inp vss 25f
.ends rx_term
