clkbuf_tran: rx_clkbuf delay, duty cycle, skew and power on the real clock loads
* ============================================================================
* clkbuf_tran.sp    Clock tree bench, slicer and divider loads
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, one for each buffer group so that its power is seen alone
* ----------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Vdd_a    vdd_a    0 {vdd}
Vdd_b    vdd_b    0 {vdd}
Vdd_c    vdd_c    0 {vdd}
Vdd_d    vdd_d    0 {vdd}
Vss      vss      0 0
Vref     vref_src 0 1.2
Rref     vref_src vref 1k

* ----------------------------------------------------------------------------
* Bench clocks, 1 GHz, 50 ps edges, behind 50 ohm
* ----------------------------------------------------------------------------

Vclk0    clk0_src   0 PULSE(0 {vdd} 1n   50p 50p 450p 1n)
Vclk180  clk180_src 0 PULSE(0 {vdd} 1.5n 50p 50p 450p 1n)
Rclk0    clk0_src   clk0   50
Rclk180  clk180_src clk180 50

* ----------------------------------------------------------------------------
* Buffers as in rx_afe: slicers of each phase, divider and demux, divider clkn
* ----------------------------------------------------------------------------

Xbuf_a   clk0     out_a  vdd_a vss rx_clkbuf
Xbuf_c   clk180   out_c  vdd_c vss rx_clkbuf
Xbuf_b1  clk0     out_b  vdd_b vss rx_clkbuf
Xbuf_b2  clk0     out_b  vdd_b vss rx_clkbuf
Xbuf_d1  clk180   out_d  vdd_d vss rx_clkbuf
Xbuf_d2  clk180   out_d  vdd_d vss rx_clkbuf

* ----------------------------------------------------------------------------
* Slicer clock loads: four slicers and their capture flops a phase, inputs 10 mV
* apart at a copy of vcm_ref from rx_bias, so that every decision is the same
* ----------------------------------------------------------------------------

Xbias    vref vcm_in vcm_ref ibias_ctle ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd vss rx_bias
Xdiode   ibias_ctle ibias_ctle vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=4
Ecm      cm   0    vcm_ref 0 1
Voff     cm   vlow 10m

Xsl_a0   cm vlow cm cm out_a qa0 qba0 vdd vss rx_slicer
Xsl_a1   cm vlow cm cm out_a qa1 qba1 vdd vss rx_slicer
Xsl_a2   cm vlow cm cm out_a qa2 qba2 vdd vss rx_slicer
Xsl_a3   cm vlow cm cm out_a qa3 qba3 vdd vss rx_slicer
Xcap_a   qa0 out_a ca cba vdd vss rx_tspc_dff m=4
Cw_clk_a out_a 0 20f

Xsl_c0   cm vlow cm cm out_c qc0 qbc0 vdd vss rx_slicer
Xsl_c1   cm vlow cm cm out_c qc1 qbc1 vdd vss rx_slicer
Xsl_c2   cm vlow cm cm out_c qc2 qbc2 vdd vss rx_slicer
Xsl_c3   cm vlow cm cm out_c qc3 qbc3 vdd vss rx_slicer
Xcap_c   qc0 out_c cc cbc vdd vss rx_tspc_dff m=4
Cw_clk_c out_c 0 20f

* ----------------------------------------------------------------------------
* Divider and demux clock: 27 TSPC clock pins as one toggle of m=27 (24 shift,
* 2 retime, 1 divider); clkn: 11 retime pins
* ----------------------------------------------------------------------------

Xpins_b  pins_qb out_b pins_q pins_qb vdd vss rx_tspc_dff m=27
Cw_clk_b out_b 0 100f
Xpins_d  pind_qb out_d pind_q pind_qb vdd vss rx_tspc_dff m=11
Cw_clk_d out_d 0 20f

.control
set num_threads=1
tran 1p 12n
let vdd_v = v(vdd)[0]
let vh = 0.5 * vdd_v
let vlo = 0.2 * vdd_v
let vhi = 0.8 * vdd_v

* delay from the bench clock, edges and duty cycle after settling
let phase_a = 0
let phase_b = 0
let phase_c = 500e-12
let phase_d = 500e-12
foreach load a b c d
  let tin_rise = 8.025e-9 + phase_$load
  let tin_fall = 8.525e-9 + phase_$load
  meas tran tr_out when v(out_$load)=vh rise=1 td=$&tin_rise > /dev/null
  meas tran tf_out when v(out_$load)=vh fall=1 td=$&tin_fall > /dev/null
  meas tran tr_next when v(out_$load)=vh rise=1 td=$&tf_out > /dev/null
  meas tran t20r when v(out_$load)=vlo rise=1 td=$&tin_rise > /dev/null
  meas tran t80r when v(out_$load)=vhi rise=1 td=$&tin_rise > /dev/null
  meas tran t80f when v(out_$load)=vhi fall=1 td=$&tin_fall > /dev/null
  meas tran t20f when v(out_$load)=vlo fall=1 td=$&tin_fall > /dev/null
  let delay_ps = (tr_out - tin_rise) * 1e12
  let delay_fall_ps = (tf_out - tin_fall) * 1e12
  let duty_pct = (tf_out - tr_out) / (tr_next - tr_out) * 100
  let rise_ps = (t80r - t20r) * 1e12
  let fall_ps = (t20f - t80f) * 1e12
  echo "delay_ps_$load = $&delay_ps"
  echo "delay_fall_ps_$load = $&delay_fall_ps"
  echo "duty_pct_$load = $&duty_pct"
  echo "rise_ps_$load = $&rise_ps"
  echo "fall_ps_$load = $&fall_ps"
  let tr_$load = tr_out
  let duty_pct_$load = duty_pct
end

* phase skew and duty-cycle distortion of the slicer clocks; load skew of the
* divider clocks against the slicer clock of the same phase
let skew_ps = floor(abs(tr_c - tr_a - 500e-12) * 1e14 + 0.5) / 100
let dcd_a_ps = abs(duty_pct_a - 50) * 10
let dcd_c_ps = abs(duty_pct_c - 50) * 10
let dcd_ps = max(dcd_a_ps, dcd_c_ps)
let dcd_b_ps = abs(duty_pct_b - 50) * 10
let dcd_skew_ps = dcd_ps + skew_ps
let load_skew_ps = (tr_b - tr_a) * 1e12
let clkn_skew_ps = (tr_d - tr_c) * 1e12
echo "skew_ps = $&skew_ps"
echo "dcd_ps = $&dcd_ps"
echo "dcd_b_ps = $&dcd_b_ps"
echo "dcd_skew_ps = $&dcd_skew_ps"
echo "load_skew_ps = $&load_skew_ps"
echo "clkn_skew_ps = $&clkn_skew_ps"

* supply power over four clock periods
meas tran ia avg i(vdd_a) from=8n to=12n > /dev/null
meas tran ib avg i(vdd_b) from=8n to=12n > /dev/null
meas tran ic avg i(vdd_c) from=8n to=12n > /dev/null
meas tran id avg i(vdd_d) from=8n to=12n > /dev/null
let power_mw_a = -ia * vdd_v * 1e3
let power_mw_b = -ib * vdd_v * 1e3
let power_mw_c = -ic * vdd_v * 1e3
let power_mw_d = -id * vdd_v * 1e3
let power_mw = power_mw_a + power_mw_b + power_mw_c + power_mw_d
echo "power_mw_a = $&power_mw_a"
echo "power_mw_b = $&power_mw_b"
echo "power_mw_c = $&power_mw_c"
echo "power_mw_d = $&power_mw_d"
echo "power_mw = $&power_mw"
.endc

.end
