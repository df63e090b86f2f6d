demux_tran: rx_clkdiv, rx_demux4 and rx_retime with the clock buffers
* ============================================================================
* demux_tran.sp    Divider, demux and retime bench on both data phases
* ============================================================================

.include spice/rx_clkdiv.sp
.include spice/rx_demux4.sp
.include spice/rx_retime.sp

* ----------------------------------------------------------------------------
* Supplies: clock buffers, divider, demux and retime apart
* ----------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Vdd_div  vdd_div  0 {vdd}
Vdd_dmx  vdd_dmx  0 {vdd}
Vss      vss      0 0

* ----------------------------------------------------------------------------
* Bench clocks, 1 GHz, 50 ps edges, behind 50 ohm
* ----------------------------------------------------------------------------

Vclk0    clk0_src   0 PULSE(0 {vdd} 1n   50p 50p 450p 1n)
Vclk180  clk180_src 0 PULSE(0 {vdd} 1.5n 50p 50p 450p 1n)
Rclk0    clk0_src   clk0   50
Rclk180  clk180_src clk180 50

* ----------------------------------------------------------------------------
* Clock buffers: slicers of both phases, divider and demux, divider clkn
* ----------------------------------------------------------------------------

Xbuf_s0   clk0    clks0  vdd vss rx_clkbuf
Xbuf_s180 clk180  clks1  vdd vss rx_clkbuf
Xbuf_clk  clk0    clk    vdd vss rx_clkbuf
Xbuf_clkn clk180  clkn   vdd vss rx_clkbuf

* four slicer clock inputs of 10 fF each
Cslicer0  clks0  0 40f
Cslicer1  clks1  0 40f

* wire estimates
Cw_clks0  clks0  0 20f
Cw_clks1  clks1  0 20f
Cw_clk    clk    0 100f
Cw_clkn   clkn   0 20f
Cw_clk250 clk250 0 40f
Cw_clk125 clk125 0 10f

* ----------------------------------------------------------------------------
* Slicer SR latch outputs: 1 Gb/s, 60 ps edges, 410 ps after each bench
* clock edge (200 ps after the slicer clock at tt), behind 1 kohm
* ----------------------------------------------------------------------------

Vdata0 data0_src 0 PWL(
+ 0 {vdd}  2405p {vdd}  2465p 0  5405p 0  5465p {vdd}  9405p {vdd}  9465p 0  11405p 0
+ 11465p {vdd}  12405p {vdd}  12465p 0  15405p 0  15465p {vdd}  16405p {vdd}  16465p 0  17405p 0
+ 17465p {vdd}  19405p {vdd}  19465p 0  21405p 0  21465p {vdd}  24405p {vdd}  24465p 0  25405p 0
+ 25465p {vdd}  26405p {vdd}  26465p 0  27405p 0  27465p {vdd}  28405p {vdd}  28465p 0  30405p 0
+ 30465p {vdd}  35405p {vdd}  35465p 0  36405p 0  36465p {vdd}  37405p {vdd}  37465p 0  41405p 0
+ 41465p {vdd}  44405p {vdd}  44465p 0  47405p 0  47465p {vdd}  48405p {vdd}  48465p 0  50405p 0
+ 50465p {vdd}  51405p {vdd}  51465p 0)

Vdata180 data180_src 0 PWL(
+ 0 0  2905p 0  2965p {vdd}  6905p {vdd}  6965p 0  8905p 0  8965p {vdd}  9905p {vdd}
+ 9965p 0  12905p 0  12965p {vdd}  13905p {vdd}  13965p 0  14905p 0  14965p {vdd}  16905p {vdd}
+ 16965p 0  18905p 0  18965p {vdd}  21905p {vdd}  21965p 0  22905p 0  22965p {vdd}  23905p {vdd}
+ 23965p 0  24905p 0  24965p {vdd}  25905p {vdd}  25965p 0  27905p 0  27965p {vdd}  32905p {vdd}
+ 32965p 0  33905p 0  33965p {vdd}  34905p {vdd}  34965p 0  38905p 0  38965p {vdd}  41905p {vdd}
+ 41965p 0  44905p 0  44965p {vdd}  45905p {vdd}  45965p 0  47905p 0  47965p {vdd}  48905p {vdd}
+ 48965p 0  50905p 0  50965p {vdd}  52905p {vdd}  52965p 0)

Rd0   data0_src   din0   1k
Rd1   data180_src din1   1k
Rd2   data0_src   din2   1k
Rd3   data180_src din3   1k
Rd4   data0_src   din4   1k
Rd5   data180_src din5   1k
Re0   data0_src   dine0  1k
Re1   data180_src dine1  1k

* ----------------------------------------------------------------------------
* Divider, six demultiplexers, two retimes
* ----------------------------------------------------------------------------

Xdiv  clk clkn clk250 clk125 vdd_div vss rx_clkdiv

Xdm0  din0 clk clk250 w00 w01 w02 w03 vdd_dmx vss rx_demux4
Xdm1  din1 clk clk250 w10 w11 w12 w13 vdd_dmx vss rx_demux4
Xdm2  din2 clk clk250 w20 w21 w22 w23 vdd_dmx vss rx_demux4
Xdm3  din3 clk clk250 w30 w31 w32 w33 vdd_dmx vss rx_demux4
Xdm4  din4 clk clk250 w40 w41 w42 w43 vdd_dmx vss rx_demux4
Xdm5  din5 clk clk250 w50 w51 w52 w53 vdd_dmx vss rx_demux4
Xrt0  dine0 clk clk250 e0 vdd_dmx vss rx_retime
Xrt1  dine1 clk clk250 e1 vdd_dmx vss rx_retime

* logic input and wire on every word bit
Cl00 w00 0 5f
Cl01 w01 0 5f
Cl02 w02 0 5f
Cl03 w03 0 5f
Cl10 w10 0 5f
Cl11 w11 0 5f
Cl12 w12 0 5f
Cl13 w13 0 5f
Cl20 w20 0 5f
Cl21 w21 0 5f
Cl22 w22 0 5f
Cl23 w23 0 5f
Cl30 w30 0 5f
Cl31 w31 0 5f
Cl32 w32 0 5f
Cl33 w33 0 5f
Cl40 w40 0 5f
Cl41 w41 0 5f
Cl42 w42 0 5f
Cl43 w43 0 5f
Cl50 w50 0 5f
Cl51 w51 0 5f
Cl52 w52 0 5f
Cl53 w53 0 5f
Cle0 e0 0 5f
Cle1 e1 0 5f

.control
set num_threads=1
save v(clk) v(clkn) v(clk250) v(clk125) v(din0) v(din1) v(xdm0.s1) v(e0) v(e1)
save v(w00) v(w01) v(w02) v(w03) v(w10) v(w11) v(w12) v(w13) v(w20) v(w21) v(w22) v(w23)
save v(w30) v(w31) v(w32) v(w33) v(w40) v(w41) v(w42) v(w43) v(w50) v(w51) v(w52) v(w53)
save v(vdd) i(vdd) i(vdd_div) i(vdd_dmx) v(xdiv.div2) v(xdiv.div4) v(xdiv.ret250) v(xdiv.div8)
tran 2p 50n 0 5p
let vdd_v = v(vdd)[0]
let vh = 0.5 * vdd_v
let tstop = 50e-9

* clk250 and clk125 rising edges
let up250 = (v(clk250) gt vh)
let n250 = length(up250)
let rise250 = (up250[1,n250-1] - up250[0,n250-2]) gt 0.5
let count250 = floor(mean(rise250) * length(rise250) + 0.5)
let up125 = (v(clk125) gt vh)
let rise125 = (up125[1,n250-1] - up125[0,n250-2]) gt 0.5
let count125 = floor(mean(rise125) * length(rise125) + 0.5)
echo "clk250_edges = $&count250"
echo "clk125_edges = $&count125"

meas tran tclk0 when v(clk)=vh rise=1 > /dev/null
meas tran t250first when v(clk250)=vh rise=1 > /dev/null
let clk250_first_ns = t250first * 1e9
echo "clk250_first_ns = $&clk250_first_ns"

compose pattern0 values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0
compose pattern180 values 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0

* every word after 6 ns against the patterns, both phases
let words = 0
let word_errors = 0
let clock_errors = 0
let delay_min = 1
let delay_max = 0
let t250_last = 0
let j = 1
while j <= count250
  meas tran t250 when v(clk250)=vh rise=$&j > /dev/null
  if t250 - t250_last < 3.9e-9
    if j > 1
      let clock_errors = clock_errors + 1
    end
  end
  if t250 - t250_last > 4.1e-9
    if j > 1
      let clock_errors = clock_errors + 1
    end
  end
  let t250_last = t250
  if t250 > 6e-9
    if t250 < tstop - 2.2e-9
      let m = floor((t250 - tclk0) / 1e-9)
      let mrise = m + 1
      meas tran tclkm when v(clk)=vh rise=$&mrise > /dev/null
      let delay = t250 - tclkm
      let delay_min = min(delay_min, delay)
      let delay_max = max(delay_max, delay)
      let tword = t250 + 2e-9
      foreach dm 0 1 2 3 4 5
        let bad = 0
        foreach bit 0 1 2 3
          meas tran wbit find v(w$dm$bit) at=$&tword > /dev/null
          let idx = m - 4 + $bit
          let expect = pattern180[idx]
          if $dm % 2 = 0
            let expect = pattern0[idx]
          end
          if abs(wbit / vdd_v - expect) > 0.5
            let bad = 1
          end
        end
        let words = words + 1
        let word_errors = word_errors + bad
      end
      meas tran ebit0 find v(e0) at=$&tword > /dev/null
      meas tran ebit1 find v(e1) at=$&tword > /dev/null
      let idx = m - 1
      if abs(ebit0 / vdd_v - pattern0[idx]) > 0.5
        let word_errors = word_errors + 1
      end
      if abs(ebit1 / vdd_v - pattern180[idx]) > 0.5
        let word_errors = word_errors + 1
      end
      let words = words + 2
    end
  end
  let j = j + 1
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

* setup and hold at the demux inputs, one transition of each phase after 20 ns
meas tran tx0 when v(din0)=vh cross=1 td=20n > /dev/null
meas tran tx1 when v(din1)=vh cross=1 td=20n > /dev/null
let tback0 = tx0 - 1e-9
let tback1 = tx1 - 1e-9
meas tran tc0 when v(clk)=vh rise=1 td=$&tback0 > /dev/null
meas tran tc1 when v(clk)=vh rise=1 td=$&tback1 > /dev/null
let hold_p0_ps = (tx0 - tc0) * 1e12
let setup_p0_ps = (tc0 + 1e-9 - tx0) * 1e12
let hold_p180_ps = (tx1 - tc1) * 1e12
let setup_p180_ps = (tc1 + 1e-9 - tx1) * 1e12
echo "setup_p0_ps = $&setup_p0_ps"
echo "hold_p0_ps = $&hold_p0_ps"
echo "setup_p180_ps = $&setup_p180_ps"
echo "hold_p180_ps = $&hold_p180_ps"

* shift register clock to q at its slowest and fastest, against clk250
let tcq_min = 1
let tcq_max = 0
let k = 1
while k <= 8
  let tfrom = 20e-9 + (k - 1) * 2e-9
  meas tran txs when v(xdm0.s1)=vh cross=1 td=$&tfrom > /dev/null
  let tback = txs - 1e-9
  meas tran tcs when v(clk)=vh rise=1 td=$&tback > /dev/null
  let tcq_min = min(tcq_min, txs - tcs)
  let tcq_max = max(tcq_max, txs - tcs)
  let k = k + 1
end
let setup_load_ps = (delay_min - tcq_max) * 1e12
let hold_load_ps = (1e-9 + tcq_min - delay_max) * 1e12
let tcq_shift_max_ps = tcq_max * 1e12
echo "tcq_shift_max_ps = $&tcq_shift_max_ps"
echo "setup_load_ps = $&setup_load_ps"
echo "hold_load_ps = $&hold_load_ps"

* power of divider, six demux and two retimes, and of the four clock buffers
meas tran idiv avg i(vdd_div) from=10n to=50n > /dev/null
meas tran idmx avg i(vdd_dmx) from=10n to=50n > /dev/null
meas tran iclk avg i(vdd) from=10n to=50n > /dev/null
let power_div_mw = -idiv * vdd_v * 1e3
let power_demux_mw = -idmx * vdd_v * 1e3
let power_mw = power_div_mw + power_demux_mw
let power_clkbuf_mw = -iclk * vdd_v * 1e3
echo "power_div_mw = $&power_div_mw"
echo "power_demux_mw = $&power_demux_mw"
echo "power_mw = $&power_mw"
echo "power_clkbuf4_mw = $&power_clkbuf_mw"
.endc

.end
