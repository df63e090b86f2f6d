term_ac: differential return loss of rx_term with the CTLE input
* ============================================================================
* term_ac.sp    Return loss of termination and CTLE input
* ============================================================================

.include spice/rx_pad.sp

* supplies and bias
Vdd      vdd    0  {vdd}
Vvref    vref_s 0  1.2
Rvref    vref_s vref 1k
Xbias    vref vcm_in vcm_ref ibias idac idac idac idac idac idac idac idac vdd 0 rx_bias
* DAC bias pins into one diode bank
Xdacs    idac idac 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8

* 100 ohm differential port
Vd       vd     0  dc 0 ac 1
Ep       sp0 vcm_in vd 0  0.5
En       sn0 vcm_in vd 0 -0.5
Rsp      sp0    inp  50
Rsn      sn0    inn  50

* termination loaded by the CTLE at the top boost code
Xterm    inp inn vcm_in vdd 0 rx_term
Xpadp    inp 0 rx_pad
Xpadn    inn 0 rx_pad
Xctle    inp inn outp outn vdd vdd vdd vdd 0 ibias vdd 0 rx_ctle
* slicer inputs and wire estimate, 8 x 5 fF + 40 fF a side
Cwslp    outp 0 80f
Cwsln    outn 0 80f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac dec 50 10meg 1g

* gamma = 2 vin / vport - 1 for a 100 ohm port
let gamma = 2 * (v(inp) - v(inn)) - 1
let rl = -db(gamma)
let rlmin = vecmin(rl)
let rl1g = rl[length(rl) - 1]
let zlow = real((v(inp) - v(inn)) / (1 - v(inp) + v(inn)) * 100)
let rdiff = zlow[0]
echo "return_loss_db = $&rlmin"
echo "return_loss_1g_db = $&rl1g"
echo "term_rdiff_ohm = $&rdiff"
.endc
.end
