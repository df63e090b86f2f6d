rl: differential return loss at the pad with termination, pad and CTLE input
* ============================================================================
* rl.sp    Differential return loss at the pad to 1 GHz
* ============================================================================

.include spice/rx_pad.sp

* supplies and bias
Vdd      vdd    0  {vdd}
Vvref    vref_s 0  1.2
Rvref    vref_s vref 1k
Xbias    vref vcm_in vcm_ref ibias idac idac idac idac idac idac idac idac vdd 0 rx_bias
* DAC bias pins into one diode bank
Xdacs    idac idac 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8

* 100 ohm differential port through the board coupling capacitors, with a
* zero-volt source on each side to read the pad current
Vportp   sp0    0    dc 0 ac 0.5 0
Vportn   sn0    0    dc 0 ac 0.5 180
Rportp   sp0    sp1  50
Rportn   sn0    sn1  50
Ccp      sp1    sp2  100n
Ccn      sn1    sn2  100n
Vip      sp2    inp  0
Vin      sn2    inn  0

* termination, pad estimate and the CTLE at its top boost code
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

* impedance at the pad, so the coupling capacitors stay out of the reflection
let zdiff = (v(inp) - v(inn)) / ((i(vip) - i(vin)) / 2)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -db(gamma)
let rlmin = vecmin(rl)
let rl1g = rl[length(rl) - 1]
let rdiff = real(zdiff[0])
echo "return_loss_db = $&rlmin"
echo "return_loss_1g_db = $&rl1g"
echo "pad_rdiff_ohm = $&rdiff"
.endc
.end
