slicer_demux: slicers, capture flops, hand-over and demux on the real buffered clocks
* ============================================================================
* slicer_demux.sp    Slicer to demux timing on both phases
* ============================================================================

.include spice/rx_clkdiv.sp
.include spice/rx_demux4.sp
.include spice/rx_retime.sp
.include spice/rx_phase.sp

.options klu

* ----------------------------------------------------------------------------
* Supply and bandgap reference
* ----------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Vref     vref_src 0 1.2
Rref     vref_src vref 1k

Xbias    vref vcm_in vcm_ref ibias_ctle ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 rx_bias
Xctlemir ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4

* ----------------------------------------------------------------------------
* Slicer inputs: the CTLE output stage as a copy of vcm_ref behind its load
* resistors
* ----------------------------------------------------------------------------

* The copy takes the slicers' kickback as the CTLE's loads do into vdd. Stacked
* on vcm_ref itself, the kickback dragged the bias output down. One symbol
* every 500 ps, changed midway between the sampling edges of the two phases.
* Phase 0 sits 2 mV above its threshold (code 64) plus its own net input,
* phase 180 2 mV below (code 63), so each slicer sees the listed net inputs
* of 1, 3, 5, 10 and 200 mV of either sign.
Ecm      cm   0  vcm_ref 0 1
Vsrcp    srcp cm PWL(
+ 0p 6m  1475p 6m  1525p -6m  1975p -6m  2025p -4m  2475p -4m  2525p 4m  2975p 4m  3025p 6m
+ 3475p 6m  3525p -6m  3975p -6m  4025p 0.5m  4475p 0.5m  4525p -0.5m  4975p -0.5m  5025p 1.5m
+ 5475p 1.5m  5525p -1.5m  5975p -1.5m  6025p 0.5m  6475p 0.5m  6525p 99m  6975p 99m  7025p 2.5m
+ 7475p 2.5m  7525p -1.5m  7975p -1.5m  8025p -0.5m  8475p -0.5m  8525p -0.5m  8975p -0.5m  9025p 6m
+ 9475p 6m  9525p -2.5m  9975p -2.5m  10025p -1.5m  10475p -1.5m  10525p 0.5m  10975p 0.5m
+ 11025p 3.5m  11475p 3.5m  11525p -101m  11975p -101m  12025p 0.5m  12475p 0.5m  12525p 99m
+ 12975p 99m  13025p -99m  13475p -99m  13525p -0.5m  13975p -0.5m  14025p 1.5m  14475p 1.5m
+ 14525p -1.5m  14975p -1.5m  15025p 1.5m  15475p 1.5m  15525p 4m  15975p 4m  16025p -4m  16475p -4m
+ 16525p -1.5m  16975p -1.5m  17025p 0.5m  17475p 0.5m  17525p -3.5m  17975p -3.5m  18025p 101m
+ 18475p 101m  18525p 1.5m  18975p 1.5m  19025p -0.5m  19475p -0.5m  19525p -0.5m  19975p -0.5m
+ 20025p 3.5m  20475p 3.5m  20525p -101m  20975p -101m  21025p 1.5m  21475p 1.5m  21525p 99m
+ 21975p 99m  22025p 0.5m  22475p 0.5m  22525p -2.5m  22975p -2.5m  23025p -1.5m  23475p -1.5m
+ 23525p -0.5m  23975p -0.5m  24025p 6m  24475p 6m  24525p -1.5m  24975p -1.5m  25025p -99m
+ 25475p -99m  25525p 4m  25975p 4m  26025p 1.5m  26475p 1.5m  26525p -1.5m)
Vsrcn    srcn cm PWL(
+ 0p -6m  1475p -6m  1525p 6m  1975p 6m  2025p 4m  2475p 4m  2525p -4m  2975p -4m  3025p -6m
+ 3475p -6m  3525p 6m  3975p 6m  4025p -0.5m  4475p -0.5m  4525p 0.5m  4975p 0.5m  5025p -1.5m
+ 5475p -1.5m  5525p 1.5m  5975p 1.5m  6025p -0.5m  6475p -0.5m  6525p -99m  6975p -99m  7025p -2.5m
+ 7475p -2.5m  7525p 1.5m  7975p 1.5m  8025p 0.5m  8475p 0.5m  8525p 0.5m  8975p 0.5m  9025p -6m
+ 9475p -6m  9525p 2.5m  9975p 2.5m  10025p 1.5m  10475p 1.5m  10525p -0.5m  10975p -0.5m
+ 11025p -3.5m  11475p -3.5m  11525p 101m  11975p 101m  12025p -0.5m  12475p -0.5m  12525p -99m
+ 12975p -99m  13025p 99m  13475p 99m  13525p 0.5m  13975p 0.5m  14025p -1.5m  14475p -1.5m
+ 14525p 1.5m  14975p 1.5m  15025p -1.5m  15475p -1.5m  15525p -4m  15975p -4m  16025p 4m  16475p 4m
+ 16525p 1.5m  16975p 1.5m  17025p -0.5m  17475p -0.5m  17525p 3.5m  17975p 3.5m  18025p -101m
+ 18475p -101m  18525p -1.5m  18975p -1.5m  19025p 0.5m  19475p 0.5m  19525p 0.5m  19975p 0.5m
+ 20025p -3.5m  20475p -3.5m  20525p 101m  20975p 101m  21025p -1.5m  21475p -1.5m  21525p -99m
+ 21975p -99m  22025p -0.5m  22475p -0.5m  22525p 2.5m  22975p 2.5m  23025p 1.5m  23475p 1.5m
+ 23525p 0.5m  23975p 0.5m  24025p -6m  24475p -6m  24525p 1.5m  24975p 1.5m  25025p 99m  25475p 99m
+ 25525p -4m  25975p -4m  26025p -1.5m  26475p -1.5m  26525p 1.5m)
XRLp     srcp outp 0 sky130_fd_pr__res_high_po_5p73 L=3.65 mult=2 m=2
XRLn     srcn outn 0 sky130_fd_pr__res_high_po_5p73 L=3.65 mult=2 m=2

* DAC codes through 200 ohm from the rails
Rp0hi    p0hi vdd 200
Rp0lo    p0lo 0   200
Rp1hi    p1hi vdd 200
Rp1lo    p1lo 0   200

* ----------------------------------------------------------------------------
* Bench clocks, 1 GHz, 50 ps edges, behind 50 ohm, and the clock tree of rx_afe
* ----------------------------------------------------------------------------

Vclk0    clk0_src   0 PULSE(0 {vdd} 1n   50p 50p 450p 1n)
Vclk180  clk180_src 0 PULSE(0 {vdd} 1.5n 50p 50p 450p 1n)
Rclk0    clk0_src   clk0   50
Rclk180  clk180_src clk180 50

Xbuf_s0  clk0   clks0 vdd 0 rx_clkbuf
Xbuf_s1  clk180 clks1 vdd 0 rx_clkbuf
Xbuf_d0a clk0   clkd  vdd 0 rx_clkbuf
Xbuf_d0b clk0   clkd  vdd 0 rx_clkbuf
Xbuf_d1a clk180 clkdn vdd 0 rx_clkbuf
Xbuf_d1b clk180 clkdn vdd 0 rx_clkbuf

Xdiv     clkd clkdn clk250 clk125 vdd 0 rx_clkdiv

* ----------------------------------------------------------------------------
* Both phases: DACs, slicers, capture flops, demux and retime
* ----------------------------------------------------------------------------

Xphase0  outp outn clks0 clkd clk250 vcm_ref ib0 ib1 ib2 ib3
+ p0hi p0lo p0lo p0lo p0lo p0lo p0lo  p0hi p0lo p0lo p0lo p0lo p0lo p0lo
+ p0hi p0lo p0lo p0lo p0lo p0lo p0lo  p0hi p0lo p0lo p0lo p0lo p0lo p0lo
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 err0 vdd 0 rx_phase
Xphase1  outp outn clks1 clkd clk250 vcm_ref ib4 ib5 ib6 ib7
+ p1lo p1hi p1hi p1hi p1hi p1hi p1hi  p1lo p1hi p1hi p1hi p1hi p1hi p1hi
+ p1lo p1hi p1hi p1hi p1hi p1hi p1hi  p1lo p1hi p1hi p1hi p1hi p1hi p1hi
+ th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 err1 vdd 0 rx_phase

* wire estimates of rx_afe and the logic inputs of the lane
Cw_outp   outp   0 40f
Cw_outn   outn   0 40f
Cw_clks0  clks0  0 20f
Cw_clks1  clks1  0 20f
Cw_clkd   clkd   0 100f
Cw_clkdn  clkdn  0 20f
Cw_clk250 clk250 0 60f
Cw_clk125 clk125 0 20f
Cl0  th0  0 5f
Cl1  th1  0 5f
Cl2  th2  0 5f
Cl3  th3  0 5f
Cl4  th4  0 5f
Cl5  th5  0 5f
Cl6  th6  0 5f
Cl7  th7  0 5f
Cl8  th8  0 5f
Cl9  th9  0 5f
Cl10 th10 0 5f
Cl11 th11 0 5f
Cl12 th12 0 5f
Cl13 th13 0 5f
Cl14 th14 0 5f
Cl15 th15 0 5f
Cl16 th16 0 5f
Cl17 th17 0 5f
Cl18 th18 0 5f
Cl19 th19 0 5f
Cl20 th20 0 5f
Cl21 th21 0 5f
Cl22 th22 0 5f
Cl23 th23 0 5f
Cle0 err0 0 5f
Cle1 err1 0 5f

* ----------------------------------------------------------------------------
* Flop setup and hold requirements, with the clock edge of a slicer clock (a)
* and of the divider clock (b)
* ----------------------------------------------------------------------------

Vcwa     cwa_src 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rcwa     cwa_src cwa 50
Vcwb     cwb_src 0 PULSE(0 {vdd} 1n 80p 80p 420p 1n)
Rcwb     cwb_src cwb 50

Vs0a ds0as 0 PWL(
+ 0p 0  1995p 0  2055p {vdd}  2985p {vdd}  3045p 0  3975p 0  4035p {vdd}  4965p {vdd}  5025p 0
+ 5955p 0  6015p {vdd}  6945p {vdd}  7005p 0  7935p 0  7995p {vdd}  8925p {vdd}  8985p 0  9915p 0
+ 9975p {vdd}  10905p {vdd}  10965p 0  11895p 0  11955p {vdd}  12885p {vdd}  12945p 0  13875p 0
+ 13935p {vdd})
Rs0a ds0as ds0a 1k
Xs0a ds0a cwa qs0a qbs0a vdd 0 rx_tspc_dff
Vs1a ds1as 0 PWL(
+ 0p {vdd}  1995p {vdd}  2055p 0  2985p 0  3045p {vdd}  3975p {vdd}  4035p 0  4965p 0  5025p {vdd}
+ 5955p {vdd}  6015p 0  6945p 0  7005p {vdd}  7935p {vdd}  7995p 0  8925p 0  8985p {vdd}
+ 9915p {vdd}  9975p 0  10905p 0  10965p {vdd}  11895p {vdd}  11955p 0  12885p 0  12945p {vdd}
+ 13875p {vdd}  13935p 0)
Rs1a ds1as ds1a 1k
Xs1a ds1a cwa qs1a qbs1a vdd 0 rx_tspc_dff
Vh0a dh0as 0 PWL(
+ 0p 0  1995p 0  2055p {vdd}  3005p {vdd}  3065p 0  4015p 0  4075p {vdd}  5025p {vdd}  5085p 0
+ 6035p 0  6095p {vdd}  7045p {vdd}  7105p 0  8055p 0  8115p {vdd})
Rh0a dh0as dh0a 1k
Xh0a dh0a cwa qh0a qbh0a vdd 0 rx_tspc_dff
Vh1a dh1as 0 PWL(
+ 0p {vdd}  1995p {vdd}  2055p 0  3005p 0  3065p {vdd}  4015p {vdd}  4075p 0  5025p 0  5085p {vdd}
+ 6035p {vdd}  6095p 0  7045p 0  7105p {vdd}  8055p {vdd}  8115p 0)
Rh1a dh1as dh1a 1k
Xh1a dh1a cwa qh1a qbh1a vdd 0 rx_tspc_dff

Vs0b ds0bs 0 PWL(
+ 0p 0  2010p 0  2070p {vdd}  3000p {vdd}  3060p 0  3990p 0  4050p {vdd}  4980p {vdd}  5040p 0
+ 5970p 0  6030p {vdd}  6960p {vdd}  7020p 0  7950p 0  8010p {vdd}  8940p {vdd}  9000p 0  9930p 0
+ 9990p {vdd}  10920p {vdd}  10980p 0  11910p 0  11970p {vdd}  12900p {vdd}  12960p 0  13890p 0
+ 13950p {vdd})
Rs0b ds0bs ds0b 1k
Xs0b ds0b cwb qs0b qbs0b vdd 0 rx_tspc_dff
Vs1b ds1bs 0 PWL(
+ 0p {vdd}  2010p {vdd}  2070p 0  3000p 0  3060p {vdd}  3990p {vdd}  4050p 0  4980p 0  5040p {vdd}
+ 5970p {vdd}  6030p 0  6960p 0  7020p {vdd}  7950p {vdd}  8010p 0  8940p 0  9000p {vdd}
+ 9930p {vdd}  9990p 0  10920p 0  10980p {vdd}  11910p {vdd}  11970p 0  12900p 0  12960p {vdd}
+ 13890p {vdd}  13950p 0)
Rs1b ds1bs ds1b 1k
Xs1b ds1b cwb qs1b qbs1b vdd 0 rx_tspc_dff
Vh0b dh0bs 0 PWL(
+ 0p 0  2010p 0  2070p {vdd}  3020p {vdd}  3080p 0  4030p 0  4090p {vdd}  5040p {vdd}  5100p 0
+ 6050p 0  6110p {vdd}  7060p {vdd}  7120p 0  8070p 0  8130p {vdd})
Rh0b dh0bs dh0b 1k
Xh0b dh0b cwb qh0b qbh0b vdd 0 rx_tspc_dff
Vh1b dh1bs 0 PWL(
+ 0p {vdd}  2010p {vdd}  2070p 0  3020p 0  3080p {vdd}  4030p {vdd}  4090p 0  5040p 0  5100p {vdd}
+ 6050p {vdd}  6110p 0  7060p 0  7120p {vdd}  8070p {vdd}  8130p 0)
Rh1b dh1bs dh1b 1k
Xh1b dh1b cwb qh1b qbh1b vdd 0 rx_tspc_dff

.control
set num_threads=1
option method=gear maxord=2 bypass=1
save v(vdd) v(clks0) v(clks1) v(clkd) v(clk250) v(cwa) v(cwb) v(outp) v(outn)
save v(xphase0.refp0) v(xphase0.refn0) v(xphase1.refp0) v(xphase1.refn0)
save v(xphase0.q0) v(xphase0.q1) v(xphase0.q2) v(xphase0.q3)
save v(xphase1.q0) v(xphase1.q1) v(xphase1.q2) v(xphase1.q3)
save v(xphase0.c0) v(xphase0.c1) v(xphase0.c2) v(xphase0.c3)
save v(xphase1.c0) v(xphase1.c1) v(xphase1.c2) v(xphase1.c3)
save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11)
save v(th12) v(th13) v(th14) v(th15) v(th16) v(th17) v(th18) v(th19) v(th20) v(th21) v(th22)
save v(th23) v(err0) v(err1)
save v(qs0a) v(qs1a) v(qh0a) v(qh1a) v(qs0b) v(qs1b) v(qh0b) v(qh1b)
tran 2p 31.5n 0 10p
let vd = v(vdd)[0]
let vh = 0.5 * vd
let ndec = 26
compose pat0 values 10 (-10) 10 (-1) 1 (-1) 3 (-3) 10 (-5) 5 (-1) (-200) 1 1 (-10) (-1) 200 (-3) 5 1 (-1) (-5) 10 (-200) 1
compose pat1 values (-10) 10 (-10) 1 (-1) 200 (-1) 1 (-3) 3 (-200) 200 1 (-1) 10 (-1) (-5) 5 1 (-200) 200 (-3) 1 (-1) 10 (-1)

* ----------------------------------------------------------------------------
* Requirements: largest failing offset plus 10 ps. Cycle n of each flop has its
* data edge n - 1 steps of 10 ps from the clock edge, rising on one flop and
* falling on the other.
* ----------------------------------------------------------------------------

foreach tag a b
  let setup_fail = -10
  let hold_fail = -10
  let n = 1
  while n <= 13
    let rise = n + 1
    meas tran tck when v(cw$tag)=vh rise=$&rise > /dev/null
    let tsample = tck + 400e-12
    meas tran qs0 find v(qs0$tag) at=$&tsample > /dev/null
    meas tran qs1 find v(qs1$tag) at=$&tsample > /dev/null
    if abs(qs0 / vd - n % 2) > 0.5 | abs(qs1 / vd - 1 + n % 2) > 0.5
      let setup_fail = max(setup_fail, (n - 1) * 10)
    end
    if n <= 7
      meas tran qh0 find v(qh0$tag) at=$&tsample > /dev/null
      meas tran qh1 find v(qh1$tag) at=$&tsample > /dev/null
      if abs(qh0 / vd - 1 + n % 2) > 0.5 | abs(qh1 / vd - n % 2) > 0.5
        let hold_fail = max(hold_fail, (n - 1) * 10)
      end
    end
    let n = n + 1
  end
  let setup_req_$tag = (setup_fail + 10) * 1e-12
  let hold_req_$tag = (hold_fail + 10) * 1e-12
end

* ----------------------------------------------------------------------------
* Rising edges of the slicer clocks and of the divider clock
* ----------------------------------------------------------------------------

let e0 = vector(30)
let e1 = vector(30)
let ed = vector(30)
let n = 0
while n < 30
  let rise = n + 1
  meas tran tr0 when v(clks0)=vh rise=$&rise > /dev/null
  meas tran tr1 when v(clks1)=vh rise=$&rise > /dev/null
  meas tran trd when v(clkd)=vh rise=$&rise > /dev/null
  let e0[n] = tr0
  let e1[n] = tr1
  let ed[n] = trd
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Every decision after the first: slicer q at its capture flop, and the
* capture flop output at the divider clock flop that takes it over
* ----------------------------------------------------------------------------

* Decision k is evaluated on slicer clock edge k and captured on edge k + 1.
* The capture output launched there is taken by divider clock edge k + 2 and
* must not reach edge k + 1, for both phases. Decisions are those that each
* slicer holds at its capture edge, so that the capture chain is judged apart
* from the slicer's threshold and hysteresis.
let dec = vector(8 * ndec) * 0
let decision_errors = 0
let large_errors = 0
let capture_errors = 0
let missed = 0
let resolve_1mv = 0
let transitions_1mv = 0
let resolve_small = 0
let transitions_small = 0
let resolve_min = 1
let tcq_max = 0
let tcq_min = 1
let glitch = 0
let net_1mv_min = 1
let net_1mv_max = 0
foreach p 0 1
  if $p = 0
    let ep = e0
    let pat = pat0
    set qnets = ( xphase0.q0 xphase0.q1 xphase0.q2 xphase0.q3 )
    set cnets = ( xphase0.c0 xphase0.c1 xphase0.c2 xphase0.c3 )
    set refnets = ( xphase0.refp0 xphase0.refn0 )
  else
    let ep = e1
    let pat = pat1
    set qnets = ( xphase1.q0 xphase1.q1 xphase1.q2 xphase1.q3 )
    set cnets = ( xphase1.c0 xphase1.c1 xphase1.c2 xphase1.c3 )
    set refnets = ( xphase1.refp0 xphase1.refn0 )
  end
  let su = 1
  let ho = 1
  let hsu = 1
  let hho = 1
  let nq = 0
  let nc = 0

  * net input of the 1 mV decisions at the sampling edge
  let k = 1
  while k < ndec
    if abs(pat[k]) < 2
      let te = ep[k]
      meas tran vinp find v(outp) at=$&te > /dev/null
      meas tran vinn find v(outn) at=$&te > /dev/null
      meas tran vrefp find v($refnets[1]) at=$&te > /dev/null
      meas tran vrefn find v($refnets[2]) at=$&te > /dev/null
      let net_input = abs(vinp - vinn - vrefp + vrefn)
      let net_1mv_min = min(net_1mv_min, net_input)
      let net_1mv_max = max(net_1mv_max, net_input)
    end
    let k = k + 1
  end

  * slicer outputs at the capture flops
  let slicer = 4 * $p
  foreach net $qnets
    let k = 1
    while k < ndec
      let te = ep[k]
      let tn = ep[k + 1]
      meas tran qa find v($net) at=$&te > /dev/null
      meas tran qb find v($net) at=$&tn > /dev/null
      let dec[slicer * ndec + k] = qb gt vh
      if abs(qb / vd - (pat[k] gt 0)) > 0.5
        let decision_errors = decision_errors + 1
        if abs(pat[k]) > 6
          let large_errors = large_errors + 1
        end
      end
      if abs(qa - qb) > vh
        let tq = 0
        meas tran tq when v($net)=vh cross=1 td=$&te > /dev/null
        if tq < te
          let missed = missed + 1
        end
        let nq = nq + 1
        let su = min(su, tn - tq - setup_req_a)
        let ho = min(ho, tq - te - hold_req_a)
        let resolve_min = min(resolve_min, tq - te)
        if abs(pat[k]) < 2
          let resolve_1mv = max(resolve_1mv, tq - te)
          let transitions_1mv = transitions_1mv + 1
        end
        if abs(pat[k]) < 6
          let resolve_small = max(resolve_small, tq - te)
          let transitions_small = transitions_small + 1
        end
      else
        meas tran qmax max v($net) from=$&te to=$&tn > /dev/null
        meas tran qmin min v($net) from=$&te to=$&tn > /dev/null
        if qa > vh
          let glitch = max(glitch, (vd - qmin) / vd)
        else
          let glitch = max(glitch, qmax / vd)
        end
      end
      let k = k + 1
    end
    let slicer = slicer + 1
  end

  * capture flop outputs at the divider clock flops
  let slicer = 4 * $p
  foreach net $cnets
    let k = 1
    while k < ndec
      let tn = ep[k + 1]
      let tc = ep[k + 2] - 20e-12
      meas tran ca find v($net) at=$&tn > /dev/null
      meas tran cb find v($net) at=$&tc > /dev/null
      if abs(cb / vd - dec[slicer * ndec + k]) > 0.5
        let capture_errors = capture_errors + 1
      end
      if abs(ca - cb) > vh
        let tx = 0
        meas tran tx when v($net)=vh cross=1 td=$&tn > /dev/null
        if tx < tn
          let missed = missed + 1
        end
        let nc = nc + 1
        let hsu = min(hsu, ed[k + 2] - tx - setup_req_b)
        let hho = min(hho, tx - ed[k + 1] - hold_req_b)
        let tcq_max = max(tcq_max, tx - tn)
        let tcq_min = min(tcq_min, tx - tn)
      end
      let k = k + 1
    end
    let slicer = slicer + 1
  end
  * a phase with no measured transition fails its margins
  if nq = 0
    let su = -1e-9
    let ho = -1e-9
  end
  if nc = 0
    let hsu = -1e-9
    let hho = -1e-9
  end
  let capture_setup_p$p = su
  let capture_hold_p$p = ho
  let handover_setup_p$p = hsu
  let handover_hold_p$p = hho
end

* ----------------------------------------------------------------------------
* Words at clk250: d3 of each slicer holds the decision taken over by the
* last divider clock edge before the load, less two
* ----------------------------------------------------------------------------

let up250 = v(clk250) gt vh
let n250 = length(up250)
let rise250 = (up250[1,n250-1] - up250[0,n250-2]) gt 0.5
let count250 = floor(mean(rise250) * length(rise250) + 0.5)
let word_bits = 0
let word_errors = 0
let words = 0
let w = 1
while w <= count250
  meas tran t250 when v(clk250)=vh rise=$&w > /dev/null
  let m = 0
  while ed[m + 1] < t250 & m < 28
    let m = m + 1
  end
  let newest = m - 2
  let oldest = m - 5
  let tword = t250 + 2e-9
  if oldest >= 1 & newest < ndec & tword < 31.4e-9
    foreach p 0 1
      foreach j 0 1 2
        foreach d 0 1 2 3
          let index = 12 * $p + 4 * $j + $d
          let expect = dec[(4 * $p + $j) * ndec + oldest + $d]
          meas tran wbit find v(th$&index) at=$&tword > /dev/null
          if abs(wbit / vd - expect) > 0.5
            let word_errors = word_errors + 1
          end
          let word_bits = word_bits + 1
        end
      end
      let expect = dec[(4 * $p + 3) * ndec + newest]
      meas tran ebit find v(err$p) at=$&tword > /dev/null
      if abs(ebit / vd - expect) > 0.5
        let word_errors = word_errors + 1
      end
      let word_bits = word_bits + 1
    end
    let words = words + 1
  end
  let w = w + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let capture_setup_p0_ps = capture_setup_p0 * 1e12
let capture_hold_p0_ps = capture_hold_p0 * 1e12
let capture_setup_p180_ps = capture_setup_p1 * 1e12
let capture_hold_p180_ps = capture_hold_p1 * 1e12
let handover_setup_p0_ps = handover_setup_p0 * 1e12
let handover_hold_p0_ps = handover_hold_p0 * 1e12
let handover_setup_p180_ps = handover_setup_p1 * 1e12
let handover_hold_p180_ps = handover_hold_p1 * 1e12
let capture_setup_ps = min(capture_setup_p0_ps, capture_setup_p180_ps)
let capture_hold_ps = min(capture_hold_p0_ps, capture_hold_p180_ps)
let handover_setup_ps = min(handover_setup_p0_ps, handover_setup_p180_ps)
let handover_hold_ps = min(handover_hold_p0_ps, handover_hold_p180_ps)
let errors = capture_errors + word_errors + missed
let resolve_1mv_ps = resolve_1mv * 1e12
let resolve_small_ps = resolve_small * 1e12
let resolve_min_ps = resolve_min * 1e12
let capture_tcq_max_ps = tcq_max * 1e12
let capture_tcq_min_ps = tcq_min * 1e12
let q_glitch_pct = glitch * 100
let net_1mv_min_mv = net_1mv_min * 1e3
let net_1mv_max_mv = net_1mv_max * 1e3
let setup_req_clks_ps = setup_req_a * 1e12
let hold_req_clks_ps = hold_req_a * 1e12
let setup_req_clkd_ps = setup_req_b * 1e12
let hold_req_clkd_ps = hold_req_b * 1e12
let skew_ps = floor(abs(e1[10] - e0[10] - 500e-12) * 1e14 + 0.5) / 100
let clkd_skew_ps = (ed[10] - e0[10]) * 1e12
echo "capture_setup_p0_ps = $&capture_setup_p0_ps"
echo "capture_hold_p0_ps = $&capture_hold_p0_ps"
echo "capture_setup_p180_ps = $&capture_setup_p180_ps"
echo "capture_hold_p180_ps = $&capture_hold_p180_ps"
echo "handover_setup_p0_ps = $&handover_setup_p0_ps"
echo "handover_hold_p0_ps = $&handover_hold_p0_ps"
echo "handover_setup_p180_ps = $&handover_setup_p180_ps"
echo "handover_hold_p180_ps = $&handover_hold_p180_ps"
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
echo "handover_setup_ps = $&handover_setup_ps"
echo "handover_hold_ps = $&handover_hold_ps"
echo "capture_errors = $&capture_errors"
echo "missed_crossings = $&missed"
echo "decision_errors = $&decision_errors"
echo "decision_errors_10mv = $&large_errors"
echo "word_errors = $&word_errors"
echo "errors = $&errors"
echo "words = $&words"
echo "word_bits = $&word_bits"
echo "resolve_1mv_ps = $&resolve_1mv_ps"
echo "transitions_1mv = $&transitions_1mv"
echo "resolve_5mv_ps = $&resolve_small_ps"
echo "transitions_5mv = $&transitions_small"
echo "resolve_min_ps = $&resolve_min_ps"
echo "capture_tcq_max_ps = $&capture_tcq_max_ps"
echo "capture_tcq_min_ps = $&capture_tcq_min_ps"
echo "q_glitch_pct = $&q_glitch_pct"
echo "net_1mv_min_mv = $&net_1mv_min_mv"
echo "net_1mv_max_mv = $&net_1mv_max_mv"
echo "setup_req_clks_ps = $&setup_req_clks_ps"
echo "hold_req_clks_ps = $&hold_req_clks_ps"
echo "setup_req_clkd_ps = $&setup_req_clkd_ps"
echo "hold_req_clkd_ps = $&hold_req_clkd_ps"
echo "skew_ps = $&skew_ps"
echo "clkd_skew_ps = $&clkd_skew_ps"
.endc

.end
