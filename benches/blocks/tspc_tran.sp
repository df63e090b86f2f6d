tspc_tran: rx_tspc_dff capture, hand-over, divide-by-2 and clock pin charge
* ============================================================================
* tspc_tran.sp    TSPC flip-flop capture and toggle bench
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and clocks
* ----------------------------------------------------------------------------

Vdd   vdd 0 {vdd}
Vss   vss 0 0

Vclk  clk_src  0 PULSE(0 {vdd} 1n    50p 50p 450p 1n)
Vclkn clkn_src 0 PULSE(0 {vdd} 1.5n  50p 50p 450p 1n)
Vclkc clkc_src 0 PULSE(0 {vdd} 1n    50p 50p 450p 1n)
Rclk  clk_src  clk   50
Rclkn clkn_src clkn  50
Rclkc clkc_src clkc_r 50
Vamm  clkc_r   clkc  0

* ----------------------------------------------------------------------------
* 1 Gb/s data, 60 ps edges, 200 ps after each clock edge, behind 1 kohm
* ----------------------------------------------------------------------------

Vdata din_src 0 PWL(
+ 0 {vdd}  2195p {vdd}  2255p 0  5195p 0  5255p {vdd}  9195p {vdd}  9255p 0  11195p 0
+ 11255p {vdd}  12195p {vdd}  12255p 0  15195p 0  15255p {vdd}  16195p {vdd}  16255p 0  17195p 0
+ 17255p {vdd}  19195p {vdd}  19255p 0  21195p 0  21255p {vdd}  24195p {vdd}  24255p 0  25195p 0
+ 25255p {vdd}  26195p {vdd}  26255p 0  27195p 0  27255p {vdd}  28195p {vdd}  28255p 0  30195p 0
+ 30255p {vdd}  35195p {vdd}  35255p 0  36195p 0  36255p {vdd}  37195p {vdd}  37255p 0  41195p 0
+ 41255p {vdd}  44195p {vdd}  44255p 0  47195p 0  47255p {vdd}  48195p {vdd}  48255p 0  50195p 0
+ 50255p {vdd}  51195p {vdd}  51255p 0  53195p 0  53255p {vdd}  55195p {vdd}  55255p 0  56195p 0
+ 56255p {vdd}  58195p {vdd}  58255p 0  59195p 0  59255p {vdd}  60195p {vdd}  60255p 0  61195p 0
+ 61255p {vdd}  63195p {vdd}  63255p 0  64195p 0  64255p {vdd})
Rdata din_src din 1k

* ----------------------------------------------------------------------------
* Capture flop on the slicer clock, handed over half a period later to the
* first demux stage on the other clock, with the wire between them
* ----------------------------------------------------------------------------

Xcap  din   clk  q1  qb1  vdd vss rx_tspc_dff
Xsh   q1    clkn q2  qb2  vdd vss rx_tspc_dff
Cw_q1 q1    0    10f

* ----------------------------------------------------------------------------
* Toggle loaded by the next toggle's clock and a retime flop on clkn
* ----------------------------------------------------------------------------

Xdiv2 qb4   clk  q4  qb4  vdd vss rx_tspc_dff
Xdiv4 qb5   q4   q5  qb5  vdd vss rx_tspc_dff
Xrt   q4    clkn q6  qb6  vdd vss rx_tspc_dff

* start-up stress: a toggle forced to mid-rail in the operating point
Xdivm qbm   clk  qm  qbm  vdd vss rx_tspc_dff
Xdivml qbml qm   qml qbml vdd vss rx_tspc_dff
.ic v(qbm)=0.85 v(xdivm.a)=0.85 v(xdivm.b)=0.85

* ----------------------------------------------------------------------------
* Setup and hold: data toggling at fixed offsets from the clock edge, behind 1 kohm
* ----------------------------------------------------------------------------

Vclkw clkw_src 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rclkw clkw_src clkw 50
Vh0 dh0_src 0 PULSE(0 {vdd} 995p 60p 60p 940p 2n)
Rh0 dh0_src dh0 1k
Xh0 dh0 clkw qh0 qbh0 vdd vss rx_tspc_dff
Vh10 dh10_src 0 PULSE(0 {vdd} 1005p 60p 60p 940p 2n)
Rh10 dh10_src dh10 1k
Xh10 dh10 clkw qh10 qbh10 vdd vss rx_tspc_dff
Vh20 dh20_src 0 PULSE(0 {vdd} 1015p 60p 60p 940p 2n)
Rh20 dh20_src dh20 1k
Xh20 dh20 clkw qh20 qbh20 vdd vss rx_tspc_dff
Vh30 dh30_src 0 PULSE(0 {vdd} 1025p 60p 60p 940p 2n)
Rh30 dh30_src dh30 1k
Xh30 dh30 clkw qh30 qbh30 vdd vss rx_tspc_dff
Vh40 dh40_src 0 PULSE(0 {vdd} 1035p 60p 60p 940p 2n)
Rh40 dh40_src dh40 1k
Xh40 dh40 clkw qh40 qbh40 vdd vss rx_tspc_dff
Vh50 dh50_src 0 PULSE(0 {vdd} 1045p 60p 60p 940p 2n)
Rh50 dh50_src dh50 1k
Xh50 dh50 clkw qh50 qbh50 vdd vss rx_tspc_dff
Vh60 dh60_src 0 PULSE(0 {vdd} 1055p 60p 60p 940p 2n)
Rh60 dh60_src dh60 1k
Xh60 dh60 clkw qh60 qbh60 vdd vss rx_tspc_dff
Vh80 dh80_src 0 PULSE(0 {vdd} 1075p 60p 60p 940p 2n)
Rh80 dh80_src dh80 1k
Xh80 dh80 clkw qh80 qbh80 vdd vss rx_tspc_dff
Vs0 ds0_src 0 PULSE(0 {vdd} 995p 60p 60p 940p 2n)
Rs0 ds0_src ds0 1k
Xs0 ds0 clkw qs0 qbs0 vdd vss rx_tspc_dff
Vs10 ds10_src 0 PULSE(0 {vdd} 985p 60p 60p 940p 2n)
Rs10 ds10_src ds10 1k
Xs10 ds10 clkw qs10 qbs10 vdd vss rx_tspc_dff
Vs20 ds20_src 0 PULSE(0 {vdd} 975p 60p 60p 940p 2n)
Rs20 ds20_src ds20 1k
Xs20 ds20 clkw qs20 qbs20 vdd vss rx_tspc_dff
Vs30 ds30_src 0 PULSE(0 {vdd} 965p 60p 60p 940p 2n)
Rs30 ds30_src ds30 1k
Xs30 ds30 clkw qs30 qbs30 vdd vss rx_tspc_dff
Vs40 ds40_src 0 PULSE(0 {vdd} 955p 60p 60p 940p 2n)
Rs40 ds40_src ds40 1k
Xs40 ds40 clkw qs40 qbs40 vdd vss rx_tspc_dff
Vs50 ds50_src 0 PULSE(0 {vdd} 945p 60p 60p 940p 2n)
Rs50 ds50_src ds50 1k
Xs50 ds50 clkw qs50 qbs50 vdd vss rx_tspc_dff
Vs60 ds60_src 0 PULSE(0 {vdd} 935p 60p 60p 940p 2n)
Rs60 ds60_src ds60 1k
Xs60 ds60 clkw qs60 qbs60 vdd vss rx_tspc_dff
Vs80 ds80_src 0 PULSE(0 {vdd} 915p 60p 60p 940p 2n)
Rs80 ds80_src ds80 1k
Xs80 ds80 clkw qs80 qbs80 vdd vss rx_tspc_dff

* ----------------------------------------------------------------------------
* Clock pin charge on a flop of its own
* ----------------------------------------------------------------------------

Xpin  din   clkc q7  qb7  vdd vss rx_tspc_dff
Xpl   q7    clk  q8  qb8  vdd vss rx_tspc_dff

.control
set num_threads=1
tran 2p 66n
let vh = 0.5 * v(vdd)[0]

* operating point of the toggles
let qb4_op = v(qb4)[0]
let qb5_op = v(qb5)[0]
echo "div2_qb_op_v = $&qb4_op"
echo "div4_qb_op_v = $&qb5_op"

* capture check against the pattern
compose pattern values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1
let errors = 0
let shift_errors = 0
let m = 2
while m < 64
  let tsample = 1.025e-9 + m * 1e-9 + 400e-12
  let tshift = tsample + 900e-12
  meas tran qcap find v(q1) at=$&tsample > /dev/null
  meas tran qshift find v(q2) at=$&tshift > /dev/null
  let expect = pattern[m - 1]
  if abs(qcap / v(vdd)[0] - expect) > 0.5
    let errors = errors + 1
  end
  if abs(qshift / v(vdd)[0] - expect) > 0.5
    let shift_errors = shift_errors + 1
  end
  let m = m + 1
end
echo "capture_errors = $&errors"
echo "shift_errors = $&shift_errors"
echo "captured_bits = 62"

* clock to q of the toggle, rising and falling q
meas tran tedge1 when v(clk)=vh rise=10 > /dev/null
meas tran tedge2 when v(clk)=vh rise=11 > /dev/null
meas tran tq1 when v(q4)=vh cross=1 td=$&tedge1 > /dev/null
meas tran tq2 when v(q4)=vh cross=1 td=$&tedge2 > /dev/null
let tcq_a = (tq1 - tedge1) * 1e12
let tcq_b = (tq2 - tedge2) * 1e12
meas tran tq1r when v(q4)=vh rise=1 td=$&tedge1 > /dev/null
let tcq_rise_ps = tcq_a
let tcq_fall_ps = tcq_b
if tq1r > tq1 + 1p
  let tcq_rise_ps = tcq_b
  let tcq_fall_ps = tcq_a
end
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"

* divide-by-2 and divide-by-4 periods over ten cycles
meas tran t2a when v(q4)=vh rise=4 > /dev/null
meas tran t2b when v(q4)=vh rise=14 > /dev/null
meas tran t4a when v(q5)=vh rise=3 > /dev/null
meas tran t4b when v(q5)=vh rise=8 > /dev/null
let div2_period_ps = (t2b - t2a) / 10 * 1e12
let div4_period_ps = (t4b - t4a) / 5 * 1e12
echo "div2_period_ps = $&div2_period_ps"
echo "div4_period_ps = $&div4_period_ps"
meas tran t2first when v(q4)=vh rise=1 > /dev/null
let div2_first_ns = t2first * 1e9
echo "div2_first_rise_ns = $&div2_first_ns"
meas tran tma when v(qm)=vh rise=4 > /dev/null
meas tran tmb when v(qm)=vh rise=14 > /dev/null
let div2_mid_period_ps = (tmb - tma) / 10 * 1e12
echo "div2_mid_start_period_ps = $&div2_mid_period_ps"
meas tran tmfirst when v(qm)=vh rise=1 > /dev/null
let div2_mid_first_ns = tmfirst * 1e9
echo "div2_mid_start_first_rise_ns = $&div2_mid_first_ns"

* smallest passing offsets: hold after and setup before the clock edge
let last_fail = -10
foreach offset 0 10 20 30 40 50 60 80
  let bad = 0
  let m = 2
  while m < 12
    let tsample = 1.025e-9 + m * 1e-9 + 500e-12
    meas tran qw find v(qh$offset) at=$&tsample > /dev/null
    let expect = 1 - (m - 1) % 2
    if abs(qw / v(vdd)[0] - expect) > 0.5
      let bad = 1
    end
    let m = m + 1
  end
  if bad > 0
    let last_fail = max(last_fail, $offset)
  end
end
let hold_req_ps = last_fail + 10
echo "hold_req_ps = $&hold_req_ps"
let last_fail = -10
foreach offset 0 10 20 30 40 50 60 80
  let bad = 0
  let m = 2
  while m < 12
    let tsample = 1.025e-9 + m * 1e-9 + 500e-12
    meas tran qw find v(qs$offset) at=$&tsample > /dev/null
    let expect = 1 - m % 2
    if abs(qw / v(vdd)[0] - expect) > 0.5
      let bad = 1
    end
    let m = m + 1
  end
  if bad > 0
    let last_fail = max(last_fail, $offset)
  end
end
let setup_req_ps = last_fail + 10
echo "setup_req_ps = $&setup_req_ps"

* clock pin charge over one rising edge, as a capacitance
meas tran qpin integ i(vamm) from=20.98n to=21.48n > /dev/null
let cclk_ff = qpin / v(vdd)[0] * 1e15
echo "cclk_ff = $&cclk_ff"
.endc

.end
