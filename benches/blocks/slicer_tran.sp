slicer_tran: rx_slicer decisions, resolve time, energy and kickback on the real front end
* ============================================================================
* slicer_tran.sp    rx_slicer decisions, resolve time, energy, kickback
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bandgap reference and bias
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vdds   vdds   0 {vdd}
Vref   vrefsrc 0 1.2
Rref   vrefsrc vref 1k
Xbias  vref vcm_in vcm_ref ibias_ctle ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd 0 rx_bias

* ----------------------------------------------------------------------------
* Transmitter level across the pads, termination and CTLE
* ----------------------------------------------------------------------------

* Around the measured threshold (ibase), one input a decision, changed 400 ps
* before each rising edge of the bench clock: 100, 1, 10 mV of both signs.
Vnet   net    0 pwl(
+ 0 100m  1.1n 100m  1.12n -100m  2.1n -100m  2.12n 1m  3.1n 1m  3.12n -1m  4.1n -1m  4.12n 10m
+ 5.1n 10m  5.12n -10m  6.1n -10m  6.12n 100m  7.1n 100m  7.12n -1m  8.1n -1m  8.12n 1m  9.1n 1m
+ 9.12n -100m  10.1n -100m  10.12n 1m  11.1n 1m  11.12n 10m  12.1n 10m  12.12n -1m  13.1n -1m
+ 13.12n -1m  14.1n -1m  14.12n 100m  15.1n 100m  15.12n -10m  16.1n -10m  16.12n -1m  17.1n -1m
+ 17.12n 1m  18.1n 1m  18.12n -100m  19.1n -100m  19.12n 1m)
Vbase  base   0 0
Vgain  scale  0 1
Bitx   padn   padp i = v(base) + v(net) * v(scale)
Rtx    padp   padn 100
Xterm  padp padn vcm_in vdd 0 rx_term
Voff   ctle_off 0 0
Xctle  padp padn outp outn 0 0 0 0 ctle_off ibias_ctle vdd 0 rx_ctle
Cwp    outp   0 40f
Cwn    outn   0 40f

* ----------------------------------------------------------------------------
* Clock through 50 ohm and the slicer clock buffer
* ----------------------------------------------------------------------------

Vclk   clks   0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rclk   clks   clkin 50
Xcb    clkin clk vdd 0 rx_clkbuf

* ----------------------------------------------------------------------------
* Slicer on its DAC at code 74 (+42 mV), three more on the same phase, loads
* ----------------------------------------------------------------------------

Vhigh  vhigh  0 {vdd}
Xdac   vhigh 0 0 vhigh 0 vhigh 0 vcm_ref refp refn ibias0 vdd 0 rx_thdac
Xdut   outp outn refp refn clk q qb vdds 0 rx_slicer
Xdac1  vhigh vhigh 0 0 0 0 vhigh vcm_ref rp1 rn1 ibias1 vdd 0 rx_thdac
Xs1    outp outn rp1 rn1 clk q1 qb1 vdd 0 rx_slicer
Xs2    outp outn rp1 rn1 clk q2 qb2 vdd 0 rx_slicer
Xs3    outp outn rp1 rn1 clk q3 qb3 vdd 0 rx_slicer
Cop    outp   0 40f
Con    outn   0 40f
Cwq    q      0 4f
Cwqb   qb     0 4f

* ----------------------------------------------------------------------------
* Input capacitance copies, clock held low (precharge) and high (evaluate)
* ----------------------------------------------------------------------------

Vddc   vddc   0 {vdd}
Vcl    clkl   0 0
Vch    clkh   0 {vdd}
Vac    cmac   0 1.5
Vacl   cmac   inl dc 0 ac 1
Vach   cmac   inh dc 0 ac 1
Xcl    inl cmac cmac cmac clkl ql qbl vddc 0 rx_slicer
Xch    inh cmac cmac cmac clkh qh qbh vddc 0 rx_slicer

.control
set num_threads=1
option noinit

let vd = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let qv = 0
let ctlegain = 0
let vplus = 0
let vzero = 0

* CTLE gain and the slicer's threshold at code 74, by bisection of the level
alter vgain dc = 0
alter vbase dc = 1e-3
op
let vd = v(vdd)
let vplus = v(outp) - v(outn)
destroy all
alter vbase dc = -1e-3
op
let ctlegain = (vplus - v(outp) + v(outn)) / 2e-3
let vzero = (vplus + v(outp) - v(outn)) / 2
let lo = (v(refp) - v(refn) - vzero - 20e-3) / ctlegain
let hi = (v(refp) - v(refn) - vzero + 20e-3) / ctlegain
destroy all
let n = 0
while n < 9
  let mid = (lo + hi) / 2
  alter vbase dc = $&mid
  tran 1p 3.4n 0 10p
  let qv = v(q)[length(v(q)) - 1]
  if qv > vd / 2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let mid = (lo + hi) / 2
let inverse = 1 / ctlegain
alter vbase dc = $&mid
alter vgain dc = $&inverse

tran 1p 20.5n 0 10p
linearize
let half = vd / 2

* decisions, each read 50 ps before the next rising edge of the bench clock
set signs = ( 1 0 1 0 1 0 1 0 1 0 1 1 0 0 1 0 0 1 0 1 )
let errors = 0
let k = 0
foreach expect $signs
  let index = 1450 + k * 1000
  let qnow = v(q)[index]
  let qbnow = v(qb)[index]
  if $expect = 1
    if qnow < 0.9 * vd | qbnow > 0.1 * vd
      let errors = errors + 1
    end
  else
    if qnow > 0.1 * vd | qbnow < 0.9 * vd
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "decision_errors = $&errors"

* resolve time of the 1 mV decisions that toggle q, slicer clock and q at vdd/2
let tworst = 0
foreach k 2 3 7 8 10 12 17 19
  let index = 450 + $k * 1000
  while v(clk)[index] < half
    let index = index + 1
  end
  let tclk = index
  let qstart = v(q)[index]
  let limit = index + 900
  while abs(v(q)[index] - qstart) < half & index < limit
    let index = index + 1
  end
  if index - tclk > tworst
    let tworst = index - tclk
  end
end
echo "t_resolve_1mv_ps = $&tworst"

* energy of the slicer's own supply over 16 decisions
let charge = integ(i(Vdds))
let energy = -(charge[18500] - charge[2500]) * vd / 16 * 1e15
echo "energy_fj = $&energy"

* reference kick: worst common-mode and differential excursion after start-up
let refcm = (v(refp) + v(refn)) / 2
let refd = v(refp) - v(refn)
let kickback_mv = (vecmax(refcm[2000,20000]) - vecmin(refcm[2000,20000])) * 1e3
let kickback_diff_mv = (vecmax(refd[2000,20000]) - vecmin(refd[2000,20000])) * 1e3
let sigcm = (v(outp) + v(outn)) / 2
let signal_kick_mv = (vecmax(sigcm[2000,20000]) - vecmin(sigcm[2000,20000])) * 1e3
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "signal_kick_mv = $&signal_kick_mv"

* input capacitance at 1 GHz
ac lin 1 1g 1g
let cinl = abs(imag(i(Vacl))) / (2 * pi * 1e9) * 1e15
let cinh = abs(imag(i(Vach))) / (2 * pi * 1e9) * 1e15
echo "cin_precharge_ff = $&cinl"
echo "cin_evaluate_ff = $&cinh"
.endc

.end
