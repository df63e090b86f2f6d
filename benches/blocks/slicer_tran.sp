slicer_tran: rx_slicer decisions, resolve time and energy on the real front end
* ============================================================================
* slicer_tran.sp    rx_slicer decisions, resolve time and energy
* ============================================================================

.options klu

* ----------------------------------------------------------------------------
* Supplies, bandgap reference and bias
* ----------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Vdds     vdds     0 {vdd}
Vref     vref_src 0 1.2
Rref     vref_src vref 1k

Xbias    vref vcm_in vcm_ref ibias_ctle ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 rx_bias
Xctlemir ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4
Xdum4    ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1
Xdum5    ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1
Xdum6    ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1
Xdum7    ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1

* ----------------------------------------------------------------------------
* CTLE output stage: a copy of vcm_ref behind the CTLE load resistors
* ----------------------------------------------------------------------------

* The net input is vbase plus the pattern. vbase is set to the DUT's reference
* difference before the main run, so the pattern is the input beyond the
* threshold. The main run moves the bench clock so that sampling edge k falls
* at k + 0.75 ns. Decisions 0 to 25 hold their symbol for a whole period and
* change it 650 ps after the edge, during precharge. Decisions 26 to 35 take
* the lane's timing: the symbol is centred on the sampling edge and the other
* phase's symbol, 200 mV of the opposite sign, follows it 250 ps later.
Ecm      cm    0    vcm_ref 0 1
Vbase    nbase 0    0
Vpat     net   nbase PWL(
+ 0p 10m  1375p 10m  1425p -10m  2375p -10m  2425p 10m  3375p 10m
+ 3425p -10m  4375p -10m  4425p 10m  5375p 10m  5425p -10m  6375p -10m
+ 6425p 10m  7375p 10m  7425p -10m  8375p -10m  8425p 1m  9375p 1m
+ 9425p -1m  10375p -1m  10425p 1m  11375p 1m  11425p 10m  12375p 10m
+ 12425p -1m  13375p -1m  13425p -10m  14375p -10m  14425p 1m  15375p 1m
+ 15425p -1m  16375p -1m  16425p -10m  17375p -10m  17425p 10m  18375p 10m
+ 18425p -1m  19375p -1m  19425p 1m  20375p 1m  20425p 10m  21375p 10m
+ 21425p -1m  22375p -1m  22425p 1m  23375p 1m  23425p -10m  24375p -10m
+ 24425p -1m  25375p -1m  25425p 1m  26475p 1m  26525p 10m  26975p 10m
+ 27025p -200m  27475p -200m  27525p -1m  27975p -1m  28025p 200m  28475p 200m
+ 28525p 1m  28975p 1m  29025p -200m  29475p -200m  29525p -1m  29975p -1m
+ 30025p 200m  30475p 200m  30525p 10m  30975p 10m  31025p -200m  31475p -200m
+ 31525p -1m  31975p -1m  32025p 200m  32475p 200m  32525p 1m  32975p 1m
+ 33025p -200m  33475p -200m  33525p -10m  33975p -10m  34025p 200m  34475p 200m
+ 34525p 1m  34975p 1m  35025p -200m  35475p -200m  35525p -1m  35975p -1m
+ 36025p 200m  36475p 200m)
Esrcp    srcp  cm   net 0  0.5
Esrcn    srcn  cm   net 0 -0.5
XRLp     srcp  outp 0 sky130_fd_pr__res_high_po_5p73 L=3.65 mult=2 m=2
XRLn     srcn  outn 0 sky130_fd_pr__res_high_po_5p73 L=3.65 mult=2 m=2
Cw_outp  outp  0 40f
Cw_outn  outn  0 40f

* ----------------------------------------------------------------------------
* Bench clock, 1 GHz, 50 ps edges, behind 50 ohm, and the slicer clock buffer
* ----------------------------------------------------------------------------

Vclk     clk_src 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)
Rclk     clk_src clkin 50
Xbuf     clkin clk vdd 0 rx_clkbuf
Cw_clk   clk   0 20f

* ----------------------------------------------------------------------------
* One phase: the DUT on its own supply at code 64 and the other three
* slicers at codes 31, 96 and 111, each with its DAC and capture flop
* ----------------------------------------------------------------------------

Rhi      hi    vdd  200
Rlo      lo    0    200

Xdac0    hi lo lo lo lo lo lo  vcm_ref refp  refn  ib0 vdd 0 rx_thdac
Xdac1    lo lo hi hi hi hi hi  vcm_ref refp1 refn1 ib1 vdd 0 rx_thdac
Xdac2    hi hi lo lo lo lo lo  vcm_ref refp2 refn2 ib2 vdd 0 rx_thdac
Xdac3    hi hi lo hi hi hi hi  vcm_ref refp3 refn3 ib3 vdd 0 rx_thdac

Xdut     outp outn refp  refn  clk q  qb  vdds 0 rx_slicer
Xs1      outp outn refp1 refn1 clk q1 qb1 vdd  0 rx_slicer
Xs2      outp outn refp2 refn2 clk q2 qb2 vdd  0 rx_slicer
Xs3      outp outn refp3 refn3 clk q3 qb3 vdd  0 rx_slicer

Xcap0    q  clk c  cb  vdd 0 rx_tspc_dff
Xcap1    q1 clk c1 cb1 vdd 0 rx_tspc_dff
Xcap2    q2 clk c2 cb2 vdd 0 rx_tspc_dff
Xcap3    q3 clk c3 cb3 vdd 0 rx_tspc_dff

* wire estimates of rx_phase
Cw_q     q     0 5f
Cw_q1    q1    0 5f
Cw_q2    q2    0 5f
Cw_q3    q3    0 5f
Cw_c     c     0 10f
Cw_c1    c1    0 10f
Cw_c2    c2    0 10f
Cw_c3    c3    0 10f

.control
set num_threads=1
option method=gear maxord=2 bypass=1
save v(vdd) v(clk) v(q) v(c) v(outp) v(outn) v(refp) v(refn) i(vdds)

* ----------------------------------------------------------------------------
* Clock delay from the bench clock to the slicer clock, then the threshold:
* the DUT's reference difference at its sampling edges 2 to 5
* ----------------------------------------------------------------------------

tran 2p 2.9n 0 10p
let vd = v(vdd)[0]
let vh = 0.5 * vd
meas tran tref when v(clk)=vh rise=2 > /dev/null
let clk_delay = tref - 1.525e-9
let tdclk = 0.725e-9 - clk_delay
alter @vclk[pulse] = [ 0 $&vd $&tdclk 50p 50p 450p 1n ]
set clk_delay = "$&clk_delay"

* Four warm-up decisions of alternating sign, so that the decision-dependent
* part of the DAC's kickback averages out
tran 2p 6.9n 0 10p
let vd = v(vdd)[0]
let vh = 0.5 * vd
let refsum = 0
let n = 3
while n <= 6
  meas tran tref when v(clk)=vh rise=$&n > /dev/null
  meas tran rp find v(refp) at=$&tref > /dev/null
  meas tran rn find v(refn) at=$&tref > /dev/null
  let refsum = refsum + rp - rn
  let n = n + 1
end
let threshold = refsum / 4
alter vbase dc = $&threshold
set threshold = "$&threshold"

* ----------------------------------------------------------------------------
* Main run and the sampling edges of the DUT
* ----------------------------------------------------------------------------

tran 2p 37.4n 0 10p
let vd = v(vdd)[0]
let vh = 0.5 * vd
let nedge = 37
let edge = vector(nedge)
let n = 0
while n < nedge
  let rise = n + 1
  meas tran tr when v(clk)=vh rise=$&rise > /dev/null
  let edge[n] = tr
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Decisions 6 to 35 against the pattern: q at the next sampling edge, the
* capture flop against that q 450 ps later, and q's crossing when it toggles
* ----------------------------------------------------------------------------

compose expect values 1 0 1 0 1 0 1 0 1 0 1 1 0 0 1 0 0 1 0 1 1 0 1 0 0 1 1 0 1 0 1 0 1 0 1 0
compose level  values 10 10 10 10 10 10 10 10 1 1 1 10 1 10 1 1 10 10 1 1 10 1 1 10 1 1 10 1 1 1 10 1 1 10 1 1
let errors_1mv = 0
let errors_10mv = 0
let errors_interleaved = 0
let capture_errors = 0
let resolve_1mv = 0
let resolve_10mv = 0
let resolve_interleaved = 0
let toggles_1mv = 0
let net_min = 1
let net_max = 0
let k = 6
while k < 36
  let te = edge[k]
  let tn = edge[k + 1]
  let tc = tn + 450e-12
  meas tran qa find v(q) at=$&te > /dev/null
  meas tran qn find v(q) at=$&tn > /dev/null
  meas tran cn find v(c) at=$&tc > /dev/null
  let wrong = 0
  if abs(qn / vd - expect[k]) > 0.5
    let wrong = 1
  end
  if abs(cn - qn) > vh
    let capture_errors = capture_errors + 1
  end
  let tq = te
  if abs(qa - qn) > vh
    meas tran tq when v(q)=vh cross=1 td=$&te > /dev/null
  end
  if k < 26
    if level[k] < 2
      let errors_1mv = errors_1mv + wrong
      meas tran vinp find v(outp) at=$&te > /dev/null
      meas tran vinn find v(outn) at=$&te > /dev/null
      meas tran vrefp find v(refp) at=$&te > /dev/null
      meas tran vrefn find v(refn) at=$&te > /dev/null
      let net_input = abs(vinp - vinn - vrefp + vrefn)
      let net_min = min(net_min, net_input)
      let net_max = max(net_max, net_input)
      if tq > te
        let resolve_1mv = max(resolve_1mv, tq - te)
        let toggles_1mv = toggles_1mv + 1
      end
    else
      let errors_10mv = errors_10mv + wrong
      let resolve_10mv = max(resolve_10mv, tq - te)
    end
  else
    let errors_interleaved = errors_interleaved + wrong
    if level[k] < 2
      let resolve_interleaved = max(resolve_interleaved, tq - te)
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Energy: the DUT's own supply charge over the 20 held decisions
* ----------------------------------------------------------------------------

let tfrom = edge[6]
let tto = edge[26]
meas tran qsupply integ i(vdds) from=$&tfrom to=$&tto > /dev/null
let energy_fj = -qsupply * vd / 20 * 1e15

* reference kick over the held decisions
meas tran refp_max max v(refp) from=$&tfrom to=$&tto > /dev/null
meas tran refp_min min v(refp) from=$&tfrom to=$&tto > /dev/null
meas tran sig_max max v(outp) from=$&tfrom to=$&tto > /dev/null
meas tran sig_min min v(outp) from=$&tfrom to=$&tto > /dev/null

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let decision_errors = errors_1mv + errors_10mv
let threshold_mv = $threshold * 1e3
let resolve_1mv_ps = resolve_1mv * 1e12
let resolve_10mv_ps = resolve_10mv * 1e12
let resolve_interleaved_ps = resolve_interleaved * 1e12
let net_1mv_min_mv = net_min * 1e3
let net_1mv_max_mv = net_max * 1e3
let ref_kick_mv = (refp_max - refp_min) * 1e3
let signal_kick_mv = (sig_max - sig_min) * 1e3
let clk_delay_ps = $clk_delay * 1e12
let edge_error_ps = (edge[10] - 10.75e-9) * 1e12
echo "decision_errors = $&decision_errors"
echo "decision_errors_1mv = $&errors_1mv"
echo "decision_errors_10mv = $&errors_10mv"
echo "capture_errors = $&capture_errors"
echo "decision_errors_interleaved = $&errors_interleaved"
echo "resolve_1mv_ps = $&resolve_1mv_ps"
echo "toggles_1mv = $&toggles_1mv"
echo "resolve_10mv_ps = $&resolve_10mv_ps"
echo "resolve_interleaved_ps = $&resolve_interleaved_ps"
echo "energy_fj = $&energy_fj"
echo "threshold_mv = $&threshold_mv"
echo "net_1mv_min_mv = $&net_1mv_min_mv"
echo "net_1mv_max_mv = $&net_1mv_max_mv"
echo "ref_kick_mv = $&ref_kick_mv"
echo "signal_kick_mv = $&signal_kick_mv"
echo "clk_delay_ps = $&clk_delay_ps"
echo "edge_error_ps = $&edge_error_ps"
.endc

.end
