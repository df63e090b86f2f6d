demux_tran: rx_clkdiv, rx_demux4 and rx_retime behind real slicers and capture flops
* ============================================================================
* demux_tran.sp    Divider, capture, demux and retime bench
* ============================================================================

.include spice/rx_clkdiv.sp
.include spice/rx_demux4.sp
.include spice/rx_retime.sp

.options klu

* ----------------------------------------------------------------------------
* Supplies: slicers and bias, clock buffers, capture flops, demux and retime,
* divider
* ----------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Vdd_clk  vdd_clk  0 {vdd}
Vdd_cap  vdd_cap  0 {vdd}
Vdd_dmx  vdd_dmx  0 {vdd}
Vdd_div  vdd_div  0 {vdd}
Vref     vref_src 0 1.2
Rref     vref_src vref 1k

Xbias    vref vcm_in vcm_ref ibias_ctle ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 rx_bias
Xctlemir ibias_ctle ibias_ctle 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4

* ----------------------------------------------------------------------------
* Slicer inputs: 50 mV symbols from a copy of vcm_ref behind the CTLE load
* resistors, one every 500 ps, changed midway between the sampling edges
* ----------------------------------------------------------------------------

* The copy takes the slicers' kickback as the CTLE's loads do into vdd.
Ecm      cm   0  vcm_ref 0 1
Vsrcp    srcp cm PWL(
+ 0p 25m  1475p 25m  1525p -25m  2475p -25m  2525p 25m  2975p 25m  3025p -25m  3475p -25m  3525p 25m
+ 3975p 25m  4025p -25m  4475p -25m  4525p 25m  6475p 25m  6525p -25m  6975p -25m  7025p 25m
+ 7475p 25m  7525p -25m  7975p -25m  8025p 25m  8975p 25m  9025p -25m  10975p -25m  11025p 25m
+ 11475p 25m  11525p -25m  12475p -25m  12525p 25m  12975p 25m  13025p -25m  14475p -25m  14525p 25m
+ 15975p 25m  16025p -25m  16975p -25m  17025p 25m  17475p 25m  17525p -25m  17975p -25m  18025p 25m
+ 18975p 25m  19025p -25m  19475p -25m  19525p 25m  19975p 25m  20025p -25m  20475p -25m  20525p 25m
+ 21475p 25m  21525p -25m  21975p -25m  22025p 25m  23475p 25m  23525p -25m  24475p -25m  24525p 25m
+ 25475p 25m  25525p -25m  26975p -25m  27025p 25m  27975p 25m  28025p -25m  28475p -25m  28525p 25m
+ 28975p 25m  29025p -25m  29475p -25m  29525p 25m  32475p 25m  32525p -25m  32975p -25m  33025p 25m
+ 34475p 25m  34525p -25m  35975p -25m  36025p 25m  36475p 25m  36525p -25m  38475p -25m  38525p 25m
+ 39475p 25m  39525p -25m  40475p -25m  40525p 25m  42475p 25m  42525p -25m)
Vsrcn    srcn cm PWL(
+ 0p -25m  1475p -25m  1525p 25m  2475p 25m  2525p -25m  2975p -25m  3025p 25m  3475p 25m
+ 3525p -25m  3975p -25m  4025p 25m  4475p 25m  4525p -25m  6475p -25m  6525p 25m  6975p 25m
+ 7025p -25m  7475p -25m  7525p 25m  7975p 25m  8025p -25m  8975p -25m  9025p 25m  10975p 25m
+ 11025p -25m  11475p -25m  11525p 25m  12475p 25m  12525p -25m  12975p -25m  13025p 25m  14475p 25m
+ 14525p -25m  15975p -25m  16025p 25m  16975p 25m  17025p -25m  17475p -25m  17525p 25m  17975p 25m
+ 18025p -25m  18975p -25m  19025p 25m  19475p 25m  19525p -25m  19975p -25m  20025p 25m  20475p 25m
+ 20525p -25m  21475p -25m  21525p 25m  21975p 25m  22025p -25m  23475p -25m  23525p 25m  24475p 25m
+ 24525p -25m  25475p -25m  25525p 25m  26975p 25m  27025p -25m  27975p -25m  28025p 25m  28475p 25m
+ 28525p -25m  28975p -25m  29025p 25m  29475p 25m  29525p -25m  32475p -25m  32525p 25m  32975p 25m
+ 33025p -25m  34475p -25m  34525p 25m  35975p 25m  36025p -25m  36475p -25m  36525p 25m  38475p 25m
+ 38525p -25m  39475p -25m  39525p 25m  40475p 25m  40525p -25m  42475p -25m  42525p 25m)
XRLp     srcp outp 0 sky130_fd_pr__res_high_po_5p73 L=3.65 mult=2 m=2
XRLn     srcn outn 0 sky130_fd_pr__res_high_po_5p73 L=3.65 mult=2 m=2
Cw_outp  outp 0 40f
Cw_outn  outn 0 40f

* ----------------------------------------------------------------------------
* Bench clocks, 1 GHz, 50 ps edges, behind 50 ohm, and the clock tree of rx_afe
* ----------------------------------------------------------------------------

Vclk0    clk0_src   0 PULSE(0 {vdd} 1n   50p 50p 450p 1n)
Vclk180  clk180_src 0 PULSE(0 {vdd} 1.5n 50p 50p 450p 1n)
Rclk0    clk0_src   clk0   50
Rclk180  clk180_src clk180 50

Xbuf_s0  clk0   clks0 vdd_clk 0 rx_clkbuf
Xbuf_s1  clk180 clks1 vdd_clk 0 rx_clkbuf
Xbuf_d0a clk0   clkd  vdd_clk 0 rx_clkbuf
Xbuf_d0b clk0   clkd  vdd_clk 0 rx_clkbuf
Xbuf_d1a clk180 clkdn vdd_clk 0 rx_clkbuf
Xbuf_d1b clk180 clkdn vdd_clk 0 rx_clkbuf

Cw_clks0  clks0  0 20f
Cw_clks1  clks1  0 20f
Cw_clkd   clkd   0 100f
Cw_clkdn  clkdn  0 20f
Cw_clk250 clk250 0 60f
Cw_clk125 clk125 0 20f

* ----------------------------------------------------------------------------
* DACs, slicers, capture flops, demux and retime as in rx_phase
* ----------------------------------------------------------------------------
* DACs at codes 64 (phase 0) and 63 (phase 180), codes through 200 ohm
Rp0hi    p0hi vdd 200
Rp0lo    p0lo 0   200
Rp1hi    p1hi vdd 200
Rp1lo    p1lo 0   200
Xdac00  p0hi p0lo p0lo p0lo p0lo p0lo p0lo vcm_ref refp00 refn00 ib0 vdd 0 rx_thdac
Xdac01  p0hi p0lo p0lo p0lo p0lo p0lo p0lo vcm_ref refp01 refn01 ib1 vdd 0 rx_thdac
Xdac02  p0hi p0lo p0lo p0lo p0lo p0lo p0lo vcm_ref refp02 refn02 ib2 vdd 0 rx_thdac
Xdac03  p0hi p0lo p0lo p0lo p0lo p0lo p0lo vcm_ref refp03 refn03 ib3 vdd 0 rx_thdac
Xdac10  p1lo p1hi p1hi p1hi p1hi p1hi p1hi vcm_ref refp10 refn10 ib4 vdd 0 rx_thdac
Xdac11  p1lo p1hi p1hi p1hi p1hi p1hi p1hi vcm_ref refp11 refn11 ib5 vdd 0 rx_thdac
Xdac12  p1lo p1hi p1hi p1hi p1hi p1hi p1hi vcm_ref refp12 refn12 ib6 vdd 0 rx_thdac
Xdac13  p1lo p1hi p1hi p1hi p1hi p1hi p1hi vcm_ref refp13 refn13 ib7 vdd 0 rx_thdac

Xsl00  outp outn refp00 refn00 clks0 q00 qb00 vdd 0 rx_slicer
Xsl01  outp outn refp01 refn01 clks0 q01 qb01 vdd 0 rx_slicer
Xsl02  outp outn refp02 refn02 clks0 q02 qb02 vdd 0 rx_slicer
Xsl03  outp outn refp03 refn03 clks0 q03 qb03 vdd 0 rx_slicer
Xsl10  outp outn refp10 refn10 clks1 q10 qb10 vdd 0 rx_slicer
Xsl11  outp outn refp11 refn11 clks1 q11 qb11 vdd 0 rx_slicer
Xsl12  outp outn refp12 refn12 clks1 q12 qb12 vdd 0 rx_slicer
Xsl13  outp outn refp13 refn13 clks1 q13 qb13 vdd 0 rx_slicer

Xcap00 q00 clks0 c00 cb00 vdd_cap 0 rx_tspc_dff
Xcap01 q01 clks0 c01 cb01 vdd_cap 0 rx_tspc_dff
Xcap02 q02 clks0 c02 cb02 vdd_cap 0 rx_tspc_dff
Xcap03 q03 clks0 c03 cb03 vdd_cap 0 rx_tspc_dff
Xcap10 q10 clks1 c10 cb10 vdd_cap 0 rx_tspc_dff
Xcap11 q11 clks1 c11 cb11 vdd_cap 0 rx_tspc_dff
Xcap12 q12 clks1 c12 cb12 vdd_cap 0 rx_tspc_dff
Xcap13 q13 clks1 c13 cb13 vdd_cap 0 rx_tspc_dff

Xdm00  c00 clkd clk250 w0 w1 w2 w3 vdd_dmx 0 rx_demux4
Xdm01  c01 clkd clk250 w4 w5 w6 w7 vdd_dmx 0 rx_demux4
Xdm02  c02 clkd clk250 w8 w9 w10 w11 vdd_dmx 0 rx_demux4
Xrt0   c03 clkd clk250 e0 vdd_dmx 0 rx_retime
Xdm10  c10 clkd clk250 w12 w13 w14 w15 vdd_dmx 0 rx_demux4
Xdm11  c11 clkd clk250 w16 w17 w18 w19 vdd_dmx 0 rx_demux4
Xdm12  c12 clkd clk250 w20 w21 w22 w23 vdd_dmx 0 rx_demux4
Xrt1   c13 clkd clk250 e1 vdd_dmx 0 rx_retime

Xdiv   clkd clkdn clk250 clk125 vdd_div 0 rx_clkdiv

* wire estimates of rx_phase and the logic inputs of the lane
Cwq00 q00 0 5f
Cwq01 q01 0 5f
Cwq02 q02 0 5f
Cwq03 q03 0 5f
Cwq10 q10 0 5f
Cwq11 q11 0 5f
Cwq12 q12 0 5f
Cwq13 q13 0 5f
Cwc00 c00 0 10f
Cwc01 c01 0 10f
Cwc02 c02 0 10f
Cwc03 c03 0 10f
Cwc10 c10 0 10f
Cwc11 c11 0 10f
Cwc12 c12 0 10f
Cwc13 c13 0 10f
Cl0  w0  0 5f
Cl1  w1  0 5f
Cl2  w2  0 5f
Cl3  w3  0 5f
Cl4  w4  0 5f
Cl5  w5  0 5f
Cl6  w6  0 5f
Cl7  w7  0 5f
Cl8  w8  0 5f
Cl9  w9  0 5f
Cl10 w10 0 5f
Cl11 w11 0 5f
Cl12 w12 0 5f
Cl13 w13 0 5f
Cl14 w14 0 5f
Cl15 w15 0 5f
Cl16 w16 0 5f
Cl17 w17 0 5f
Cl18 w18 0 5f
Cl19 w19 0 5f
Cl20 w20 0 5f
Cl21 w21 0 5f
Cl22 w22 0 5f
Cl23 w23 0 5f
Cle0 e0  0 5f
Cle1 e1  0 5f

.control
set num_threads=1
option method=gear maxord=2 bypass=1
save v(vdd) v(clkd) v(clkdn) v(clk250) v(clk125) v(xdm00.s1) v(e0) v(e1)
save v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(w8) v(w9) v(w10) v(w11)
save v(w12) v(w13) v(w14) v(w15) v(w16) v(w17) v(w18) v(w19) v(w20) v(w21) v(w22) v(w23)
save i(vdd_clk) i(vdd_cap) i(vdd_dmx) i(vdd_div)
tran 2p 44n 0 10p
let vd = v(vdd)[0]
let vh = 0.5 * vd
let tstop = 44e-9
let ndec = 42
compose pat0 values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 1 0 1 1
compose pat1 values 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 0 1 1 0

* ----------------------------------------------------------------------------
* Divider clock edges, clk250 and clk125 counts
* ----------------------------------------------------------------------------

let ed = vector(43)
let n = 0
while n < 43
  let rise = n + 1
  meas tran trd when v(clkd)=vh rise=$&rise > /dev/null
  let ed[n] = trd
  let n = n + 1
end

let up250 = v(clk250) gt vh
let n250 = length(up250)
let rise250 = (up250[1,n250-1] - up250[0,n250-2]) gt 0.5
let count250 = floor(mean(rise250) * length(rise250) + 0.5)
let up125 = v(clk125) gt vh
let rise125 = (up125[1,n250-1] - up125[0,n250-2]) gt 0.5
let count125 = floor(mean(rise125) * length(rise125) + 0.5)
echo "clk250_edges = $&count250"
echo "clk125_edges = $&count125"
meas tran t250first when v(clk250)=vh rise=1 > /dev/null
let clk250_first_ns = t250first * 1e9
echo "clk250_first_ns = $&clk250_first_ns"

* ----------------------------------------------------------------------------
* Every word against the symbols: d3 holds the decision taken over by the
* last divider clock edge before the load, less two; the error bit is d3's
* ----------------------------------------------------------------------------

* Words start at the second decision, as in slicer_demux. The first evaluation
* after the operating point starts from fully precharged slicer nodes and
* resolves about 100 ps later than in steady state, after the next symbol has
* arrived at ss_100C_1v71, so it is a start-up decision and not a capture one.

let words = 0
let word_errors = 0
let clock_errors = 0
let delay_min = 1
let delay_max = 0
let t250_last = 0
let w = 1
while w <= count250
  meas tran t250 when v(clk250)=vh rise=$&w > /dev/null
  if w > 1
    if abs(t250 - t250_last - 4e-9) > 0.1e-9
      let clock_errors = clock_errors + 1
    end
  end
  let t250_last = t250
  let m = 0
  while ed[m + 1] < t250 & m < 41
    let m = m + 1
  end
  if t250 > ed[1]
    let delay_min = min(delay_min, t250 - ed[m])
    let delay_max = max(delay_max, t250 - ed[m])
  end
  let newest = m - 2
  let oldest = m - 5
  let tword = t250 + 2e-9
  if oldest >= 1 & newest < ndec & tword < tstop
    foreach p 0 1
      if $p = 0
        let pat = pat0
      else
        let pat = pat1
      end
      foreach j 0 1 2
        let bad = 0
        foreach d 0 1 2 3
          let index = 12 * $p + 4 * $j + $d
          let bit = oldest + $d
          let expect = pat[bit]
          meas tran wbit find v(w$&index) at=$&tword > /dev/null
          if abs(wbit / vd - expect) > 0.5
            let bad = 1
          end
        end
        let word_errors = word_errors + bad
        let words = words + 1
      end
      let expect = pat[newest]
      meas tran ebit find v(e$p) at=$&tword > /dev/null
      if abs(ebit / vd - expect) > 0.5
        let word_errors = word_errors + 1
      end
      let words = words + 1
    end
  end
  let w = w + 1
end
echo "words = $&words"
echo "word_errors = $&word_errors"
echo "clock_errors = $&clock_errors"
let clk250_delay_ps = delay_max * 1e12
let clk250_delay_min_ps = delay_min * 1e12
echo "clk250_delay_ps = $&clk250_delay_ps"
echo "clk250_delay_min_ps = $&clk250_delay_min_ps"

* clk125 rising edges against the nearest clk250 rising edge
let offset_max = 0
let j = 1
while j <= count125
  meas tran t125 when v(clk125)=vh rise=$&j > /dev/null
  if t125 > 6e-9
    let tfrom = t125 - 2e-9
    meas tran t250n when v(clk250)=vh rise=1 td=$&tfrom > /dev/null
    let offset_max = max(offset_max, abs(t125 - t250n))
  end
  let j = j + 1
end
let clk125_offset_ps = offset_max * 1e12
echo "clk125_offset_ps = $&clk125_offset_ps"

* ----------------------------------------------------------------------------
* Word load margins: first shift stage clock to q against the clk250 delay
* ----------------------------------------------------------------------------

let tcq_min = 1
let tcq_max = 0
let k = 4
while k < 36
  let tk = ed[k]
  let tnext = ed[k + 1] - 10e-12
  meas tran sa find v(xdm00.s1) at=$&tk > /dev/null
  meas tran sb find v(xdm00.s1) at=$&tnext > /dev/null
  if abs(sa - sb) > vh
    meas tran txs when v(xdm00.s1)=vh cross=1 td=$&tk > /dev/null
    let tcq_min = min(tcq_min, txs - tk)
    let tcq_max = max(tcq_max, txs - tk)
  end
  let k = k + 1
end
let tcq_shift_max_ps = tcq_max * 1e12
let setup_load_ps = (delay_min - tcq_max) * 1e12
let hold_load_ps = (1e-9 + tcq_min - delay_max) * 1e12
echo "tcq_shift_max_ps = $&tcq_shift_max_ps"
echo "setup_load_ps = $&setup_load_ps"
echo "hold_load_ps = $&hold_load_ps"

* ----------------------------------------------------------------------------
* Power: six clock buffers, eight capture flops, six demux and two retimes,
* divider
* ----------------------------------------------------------------------------

meas tran iclk avg i(vdd_clk) from=10n to=38n > /dev/null
meas tran icap avg i(vdd_cap) from=10n to=38n > /dev/null
meas tran idmx avg i(vdd_dmx) from=10n to=38n > /dev/null
meas tran idiv avg i(vdd_div) from=10n to=38n > /dev/null
let power_clkbuf_mw = -iclk * vd * 1e3
let power_capture_mw = -icap * vd * 1e3
let power_demux_mw = -idmx * vd * 1e3
let power_div_mw = -idiv * vd * 1e3
let power_mw = power_capture_mw + power_demux_mw + power_div_mw
let power_total_mw = power_mw + power_clkbuf_mw
echo "power_clkbuf_mw = $&power_clkbuf_mw"
echo "power_capture_mw = $&power_capture_mw"
echo "power_demux_mw = $&power_demux_mw"
echo "power_div_mw = $&power_div_mw"
echo "power_mw = $&power_mw"
echo "power_total_mw = $&power_total_mw"
.endc

.end
