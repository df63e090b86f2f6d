bias_op: rx_bias currents, common modes, start-up and steps
* ============================================================================
* bias_op.sp    Bias currents, common modes and start-up
* ============================================================================

.include spice/rx_pad.sp

* supplies and reference
Vdd      vdd    0  dc {vdd} pwl(0 0 1u {vdd})
Vddb     vddb   0  dc {vdd} pwl(0 0 1u {vdd})
Vvref    vref_s 0  dc 1.2 pwl(0 1.2 7u 1.2 7.01u 1.25)
Rvref    vref_s vref 1k

* device under test
Xdut     vref vcm_in vcm_ref ibias_ctle d0 d1 d2 d3 d4 d5 d6 d7 vddb 0 rx_bias

* DAC bias loads: the consumer's diode to vss, current sensed
Vsense0  d0     dl0 0
Xdl0     dl0 dl0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vsense1  d1     dl1 0
Xdl1     dl1 dl1 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vsense2  d2     dl2 0
Xdl2     dl2 dl2 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vsense3  d3     dl3 0
Xdl3     dl3 dl3 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vsense4  d4     dl4 0
Xdl4     dl4 dl4 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vsense5  d5     dl5 0
Xdl5     dl5 dl5 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vsense6  d6     dl6 0
Xdl6     dl6 dl6 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vsense7  d7     dl7 0
Xdl7     dl7 dl7 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* vcm_ref load: 16 DAC outputs through 1 kohm with 200 fF each, a net
* mismatch current and a wire estimate
Rdac     vcm_ref dacnode 62.5
Cdac     dacnode 0 3.2p
Cwref    vcm_ref 0 100f
Iload    dacnode 0 dc 0 pwl(0 0 5u 0 5.01u 20u)

* AC test current into vcm_in for its source impedance
Ivcm     0 vcm_in dc 0 ac 1

* CTLE with its termination, pads at the input common mode
Vsctle   ibias_ctle ictle 0
Xterm    inp inn vcm_in vdd 0 rx_term
Xpadp    inp 0 rx_pad
Xpadn    inn 0 rx_pad
Xctle    inp inn outp outn 0 0 0 0 0 ictle vdd 0 rx_ctle
* slicer inputs and wire estimate, 8 x 5 fF + 40 fF a side
Cwslp    outp 0 80f
Cwsln    outn 0 80f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* operating point with the supply at its final value
op
let vsup = v(vdd)
set vsup = "$&vsup"
let ictle = i(Vsctle) * 1e6
echo "ibias_ctle_ua = $&ictle"
let idac = i(Vsense0) * 1e6
echo "ibias_dac0_ua = $&idac"
let idac = i(Vsense1) * 1e6
echo "ibias_dac1_ua = $&idac"
let idac = i(Vsense2) * 1e6
echo "ibias_dac2_ua = $&idac"
let idac = i(Vsense3) * 1e6
echo "ibias_dac3_ua = $&idac"
let idac = i(Vsense4) * 1e6
echo "ibias_dac4_ua = $&idac"
let idac = i(Vsense5) * 1e6
echo "ibias_dac5_ua = $&idac"
let idac = i(Vsense6) * 1e6
echo "ibias_dac6_ua = $&idac"
let idac = i(Vsense7) * 1e6
echo "ibias_dac7_ua = $&idac"
let delivered = i(Vsctle) + i(Vsense0) + i(Vsense1) + i(Vsense2) + i(Vsense3) + i(Vsense4) + i(Vsense5) + i(Vsense6) + i(Vsense7)
let own = (-i(Vddb) - delivered) * 1e6
echo "bias_own_supply_ua = $&own"
let vcmin_ratio = v(vcm_in) / vsup
echo "vcm_in_v = $&v(vcm_in)"
echo "vcm_in_ratio = $&vcmin_ratio"
let cm = (v(outp) + v(outn)) / 2
echo "ctle_out_cm_v = $&cm"
echo "vcm_ref_v = $&v(vcm_ref)"
let err = (v(vcm_ref) - cm) * 1000
echo "vcm_ref_error_mv = $&err"
let vx = v(xdut.x)
echo "vref_node_v = $&vx"
set cm0 = "$&cm"

* vcm_ref with DAC mismatch current
alter Iload dc = 20u
op
let err = (v(vcm_ref) - $cm0) * 1000
echo "vcm_ref_error_sink20_mv = $&err"
alter Iload dc = -20u
op
let err = (v(vcm_ref) - $cm0) * 1000
echo "vcm_ref_error_source20_mv = $&err"
alter Iload dc = 0

* vcm_in source impedance where the pad common mode settles
ac lin 1 1k 1k
let zvcm = mag(v(vcm_in))
echo "vcm_in_source_ohm = $&zvcm"

* start-up from zero supply, then a 20 uA load step at 5 us and a 50 mV vref step at 7 us
tran 2n 9u uic
let ist = i(Vsctle) * 1e6
meas tran ibias_ctle_start_ua find ist at=4.9u
meas tran vcm_ref_start_v find v(vcm_ref) at=4.9u
meas tran vcm_in_start_v find v(vcm_in) at=4.9u
meas tran vcm_ref_before find v(vcm_ref) at=4.9u
meas tran vcm_ref_dip min v(vcm_ref) from=5u to=7u
meas tran vcm_ref_recovered max v(vcm_ref) from=5.05u to=6.9u
meas tran vcm_ref_settled find v(vcm_ref) at=6.9u
meas tran ibias_before find ist at=6.9u
meas tran ibias_peak max ist from=7u to=9u
meas tran ibias_after find ist at=9u
meas tran vforce_before find v(xdut.x) at=6.9u
meas tran vforce_peak max v(xdut.x) from=7u to=9u
meas tran vforce_after find v(xdut.x) at=9u
let dip = (vcm_ref_before - vcm_ref_dip) * 1000
let overshoot = 100 * (ibias_peak - ibias_after) / (ibias_after - ibias_before)
echo "vcm_ref_step_dip_mv = $&dip"
let ring = (vcm_ref_recovered - vcm_ref_settled) * 1000
echo "vcm_ref_step_overshoot_mv = $&ring"
echo "ibias_step_overshoot_pct = $&overshoot"
let overshoot = 100 * (vforce_peak - vforce_after) / (vforce_after - vforce_before)
echo "vref_loop_overshoot_pct = $&overshoot"
.endc
.end
