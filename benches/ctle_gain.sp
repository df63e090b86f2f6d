ctle_gain: rx_ctle alone, low-frequency gain, top-code boost, output common mode
* ============================================================================
* ctle_gain.sp    rx_ctle alone at the termination's operating point
* ============================================================================

* tail reference as rx_bias gives it (bias_op: 17.22, 20.18 and 23.70 uA at
* ss_100C_1v71, tt_27C_1v80 and ff_0C_1v89), picked by the corner's supply
.param ibias_ua = {vdd < 1.75 ? 17.22 : (vdd > 1.85 ? 23.70 : 20.18)}

* supplies and bias
Vdd      vdd    0  {vdd}
Vctle    vddc   0  {vdd}
Ibias    vdd    ibias  {ibias_ua * 1u}

* termination output: common mode 0.65 vdd, 50 ohm line in parallel with
* the 50 ohm leg (25 ohm a side), 200 fF of pad and ESD a side
Vcm      cm     0  {0.65 * vdd}
Vd       vd     0  dc 0 ac 1
Ep       sp0    cm vd 0  0.5
En       sn0    cm vd 0 -0.5
Rsp      sp0    inp  25
Rsn      sn0    inn  25
Cpadp    inp    0  200f
Cpadn    inn    0  200f

* top boost code, pair on
Vb3      boost3 0  {vdd}
Vb2      boost2 0  {vdd}
Vb1      boost1 0  {vdd}
Vb0      boost0 0  {vdd}
Voff     ctle_off 0 0

* device under test, loaded by eight slicer inputs (5 fF each) and 40 fF of wire a side
Xdut     inp inn outp outn boost3 boost2 boost1 boost0 ctle_off ibias vddc 0 rx_ctle
Cloadp   outp   0  80f
Cloadn   outn   0  80f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* quiescent point
op
let cm_out = (v(outp) + v(outn)) / 2
let supply = -i(Vctle) * 1000
echo "out_cm_v = $&cm_out"
echo "ctle_supply_ma = $&supply"

* pair and tail Vds at a 200 mV single-ended excursion of either sign
alter Vd dc = 0.4
op
let vp = v(outn) - v(xdut.sp)
let vn = v(outp) - v(xdut.sn)
let vt = v(xdut.tp)
let vu = v(xdut.tn)
set pairp = "$&vp"
set pairn = "$&vn"
set tailp = "$&vt"
set tailn = "$&vu"
alter Vd dc = -0.4
op
let pairmin = v(outn) - v(xdut.sp)
let tailmin = v(xdut.tp)
if v(outp) - v(xdut.sn) < pairmin
  let pairmin = v(outp) - v(xdut.sn)
end
if v(xdut.tn) < tailmin
  let tailmin = v(xdut.tn)
end
if $pairp < pairmin
  let pairmin = $pairp
end
if $pairn < pairmin
  let pairmin = $pairn
end
if $tailp < tailmin
  let tailmin = $tailp
end
if $tailn < tailmin
  let tailmin = $tailn
end
alter Vd dc = 0
echo "pair_vds_min_v = $&pairmin"
echo "tail_vds_min_v = $&tailmin"

* gain at 100 kHz and 1 GHz, top code
ac lin 1 1e5 1e5
let glow = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
set glow = "$&glow"
ac lin 1 1e9 1e9
let ghigh = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let boost = ghigh - $glow
echo "lf_gain_db = $glow"
echo "gain_1g_db = $&ghigh"
echo "boost_db = $&boost"
.endc
.end
