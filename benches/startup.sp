startup: pad common mode from discharged coupling capacitors at power-up
* ============================================================================
* startup.sp    Pad common mode after power-up
* ============================================================================

.include spice/rx_pad.sp
.include spice/channel.sp

* supply and bandgap voltage, both ramped from zero at power-up
Vdd      vdd    0  dc {vdd} pwl(0 0 10u {vdd})
Vvref    vref_s 0  dc 1.2 pwl(0 0 10u 1.2)
Rvref    vref_s vref 1k

* bias with its DAC loads and the vcm_ref load of the DACs
Xbias    vref vcm_in vcm_ref ibias idac idac idac idac idac idac idac idac vdd 0 rx_bias
Xdacs    idac idac 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8
Rdac     vcm_ref dacnode 62.5
Cdac     dacnode 0 3.2p

* idle transmitter at its own common mode, 50 ohm a side
Vtxp     txp0   0  0.9
Vtxn     txn0   0  0.9
Rtxp     txp0   txp  50
Rtxn     txn0   txn  50

* channel and board coupling, discharged at power-up
Xchan    txp txn chp chn channel
Ccp      chp    inp  100n
Ccn      chn    inn  100n

* termination and CTLE input, logic pins held low through 200 ohm
Xterm    inp inn vcm_in vdd 0 rx_term
Xpadp    inp 0 rx_pad
Xpadn    inn 0 rx_pad
Xctle    inp inn outp outn boost3 boost2 boost1 boost0 ctle_off ibias vdd 0 rx_ctle
Rb3      boost3 0  200
Rb2      boost2 0  200
Rb1      boost1 0  200
Rb0      boost0 0  200
Roff     ctle_off 0 200
Cwslp    outp 0 80f
Cwsln    outn 0 80f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
* Gear integration: the trapezoidal rule rings in the channel ladder at this
* coarse step and stalls the run.
option method=gear

* final pad common mode: coupling capacitors open
op
let final = (v(inp) + v(inn)) / 2
set final = "$&final"
echo "startup_final_v = $&final"
echo "startup_vcm_in_v = $&v(vcm_in)"

* power-up with both capacitors discharged
tran 1u 1.5m 0 2u uic
let cm = (v(inp) + v(inn)) / 2
let error = abs(cm - $final)
let index = vector(length(cm))
let last = length(cm) - 1

* settled: after the last sample more than 10 mV away; a run that never
* settles prints its own length
let outside = vecmax((error gt 0.01) * index)
let settle = time[last] * 1e6
if outside < last
  let settle = time[outside + 1] * 1e6
end
echo "startup_settle_us = $&settle"

* time constant from the error falling from 100 mV to 60 mV
let above100 = vecmax((error gt 0.1) * index)
let above60 = vecmax((error gt 0.06) * index)
if above60 < last
  let tau = (time[above60] - time[above100]) / ln(0.1 / 0.06) * 1e6
  echo "startup_tau_us = $&tau"
end
.endc
.end
