slicer_tran: rx_slicer decisions, resolve time, energy and kickback
* ============================================================================
* slicer_tran.sp    rx_slicer decisions, resolve time, energy, kickback
* ============================================================================

.param vcm   = {vdd - 0.5}
.param vrefd = 40m

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vclk  clks  0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rclk  clks  clk 50

* ----------------------------------------------------------------------------
* Net input, one value per decision, changed 400 ps before each rising edge
* ----------------------------------------------------------------------------

Vnet net 0 pwl(
+ 0 100m  1.1n 100m  1.12n -100m  2.1n -100m  2.12n 1m  3.1n 1m  3.12n -1m  4.1n -1m  4.12n 10m
+ 5.1n 10m  5.12n -10m  6.1n -10m  6.12n 100m  7.1n 100m  7.12n -1m  8.1n -1m  8.12n 1m  9.1n 1m
+ 9.12n -100m  10.1n -100m  10.12n 1m  11.1n 1m  11.12n 10m  12.1n 10m  12.12n -1m  13.1n -1m
+ 13.12n -1m  14.1n -1m  14.12n 100m  15.1n 100m  15.12n -10m  16.1n -10m  16.12n -1m  17.1n -1m
+ 17.12n 1m  18.1n 1m  18.12n -100m  19.1n -100m  19.12n 1m)

* Signal pair from the CTLE output resistance
Bip   sip   0 v = {vcm} + ({vrefd} + v(net)) / 2
Bin   sin   0 v = {vcm} - ({vrefd} + v(net)) / 2
Rip   sip   inp 300
Rin   sin   inn 300

* Reference pair from the DAC (1 kohm and its 200 fF MIM)
Vrp   srp   0 {vcm + vrefd / 2}
Vrn   srn   0 {vcm - vrefd / 2}
Rrp   srp   refp 1k
Rrn   srn   refn 1k
Crp   refp  0 200f
Crn   refn  0 200f

* ----------------------------------------------------------------------------
* Slicer and its load (TSPC flop input and wire)
* ----------------------------------------------------------------------------

Xdut  inp inn refp refn clk q qb vdd vss rx_slicer
Cwq   q     0 4f
Cwqb  qb    0 4f

* ----------------------------------------------------------------------------
* Input capacitance copies, clock held low (precharge) and high (evaluate)
* ----------------------------------------------------------------------------

Vddc  vddc  0 {vdd}
Vcl   clkl  0 0
Vch   clkh  0 {vdd}
Vcmc  cmc   0 {vcm}
Vacl  cmc   inl  dc 0 ac 1
Vach  cmc   inh  dc 0 ac 1
Xcl   inl cmc cmc cmc clkl ql qbl vddc vss rx_slicer
Xch   inh cmc cmc cmc clkh qh qbh vddc vss rx_slicer

.control
set num_threads=1
option noinit
tran 1p 20.5n
linearize
let vd = v(vdd)[0]
let half = vd / 2

* decisions, each sampled 50 ps before the next rising edge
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

* resolve time of the 1 mV decisions that toggle q, clk and q at vdd/2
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

* energy over 16 decisions
let charge = integ(i(Vdd))
let energy = -(charge[18500] - charge[2500]) * vd / 16 * 1e15
echo "energy_fj = $&energy"

* clock charge over one rising edge
let clkcharge = integ(i(Vclk))
let clk_cap_ff = -(clkcharge[10800] - clkcharge[10450]) / vd * 1e15
echo "clk_cap_ff = $&clk_cap_ff"

* kickback on the reference nodes after start-up
let kickp = abs(v(refp) - v(srp))
let kickn = abs(v(refn) - v(srn))
let kickd = abs(v(refp) - v(refn) - v(srp) + v(srn))
let kickback_mv = vecmax(kickp[2000,20000]) * 1e3
if vecmax(kickn[2000,20000]) * 1e3 > kickback_mv
  let kickback_mv = vecmax(kickn[2000,20000]) * 1e3
end
let kickback_diff_mv = vecmax(kickd[2000,20000]) * 1e3
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"

* input capacitance at 1 GHz
ac lin 1 1g 1g
let cinl = abs(imag(i(Vacl))) / (2 * pi * 1e9) * 1e15
let cinh = abs(imag(i(Vach))) / (2 * pi * 1e9) * 1e15
echo "cin_precharge_ff = $&cinl"
echo "cin_evaluate_ff = $&cinh"
.endc

.end
