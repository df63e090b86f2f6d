ctle_ac: rx_ctle gain, boost per code, headroom, level spacing
* ============================================================================
* ctle_ac.sp    CTLE gain, boost, headroom and level spacing
* ============================================================================

.include spice/rx_pad.sp

* supplies and bias
Vdd      vdd    0  {vdd}
Vddctle  vddc   0  {vdd}
Vvref    vref_s 0  1.2
Rvref    vref_s vref 1k
Xbias    vref vcm_in vcm_ref ibias idac idac idac idac idac idac idac idac vdd 0 rx_bias
* DAC bias pins into one diode bank
Xdacs    idac idac 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8

* differential drive, 50 ohm per side
Vd       vd     0  dc 0 ac 1
Ep       sp0 vcm_in vd 0  0.5
En       sn0 vcm_in vd 0 -0.5
Rsp      sp0    inp  50
Rsn      sn0    inn  50

* controls
Vb3      boost3 0  0
Vb2      boost2 0  0
Vb1      boost1 0  0
Vb0      boost0 0  0
Voff     ctle_off 0 0

* device under test with termination
Xterm    inp inn vcm_in vdd 0 rx_term
Xpadp    inp 0 rx_pad
Xpadn    inn 0 rx_pad
Xdut     inp inn outp outn boost3 boost2 boost1 boost0 ctle_off ibias vddc 0 rx_ctle
* eight idle slicers (clock low, references at vcm_ref) and the wire estimate
Cwslp    outp 0 40f
Cwsln    outn 0 40f
Xslc0    outp outn vcm_ref vcm_ref 0 q0 qb0 vdd 0 rx_slicer
Xslc1    outp outn vcm_ref vcm_ref 0 q1 qb1 vdd 0 rx_slicer
Xslc2    outp outn vcm_ref vcm_ref 0 q2 qb2 vdd 0 rx_slicer
Xslc3    outp outn vcm_ref vcm_ref 0 q3 qb3 vdd 0 rx_slicer
Xslc4    outp outn vcm_ref vcm_ref 0 q4 qb4 vdd 0 rx_slicer
Xslc5    outp outn vcm_ref vcm_ref 0 q5 qb5 vdd 0 rx_slicer
Xslc6    outp outn vcm_ref vcm_ref 0 q6 qb6 vdd 0 rx_slicer
Xslc7    outp outn vcm_ref vcm_ref 0 q7 qb7 vdd 0 rx_slicer

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* quiescent point
op
let vsup = v(vdd)
set vsup = "$&vsup"
let cm_out = (v(outp) + v(outn)) / 2
let power = -i(Vddctle) * vsup * 1000
let tail = @m.xdut.xm21.msky130_fd_pr__nfet_01v8[id] * 1000
echo "ctle_power_mw = $&power"
echo "out_cm_v = $&cm_out"
echo "tail_ma = $&tail"
let id1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let rl = (v(vddc) - v(outn)) / id1
let gmms = gm * 1000
echo "load_ohm = $&rl"
echo "pair_gm_ms = $&gmms"
set rl = "$&rl"
set gm = "$&gm"

* headroom at a 200 mV single-ended excursion
alter Vd dc = 0.8
op
let hp1 = (v(outn) - v(xdut.sp) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let hp2 = (v(outp) - v(xdut.sn) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let ht1 = (v(xdut.tp) - @m.xdut.xm21.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let ht2 = (v(xdut.tn) - @m.xdut.xm22.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
* degeneration from the current that the excursion pushes through it
let irs = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xm23.msky130_fd_pr__nfet_01v8[id]
let rs = (v(xdut.sp) - v(xdut.sn)) / irs
let ratio = 2 * $rl / rs
let gmrs = $gm * rs / 2
echo "degeneration_ohm = $&rs"
echo "gain_ratio_lin = $&ratio"
echo "gm_rs_half = $&gmrs"
let hpair = hp1
if hp2 < hp1
  let hpair = hp2
end
let htail = ht1
if ht2 < ht1
  let htail = ht2
end
echo "headroom_pair_mv = $&hpair"
echo "headroom_tail_mv = $&htail"

* level spacing from the four PAM4 levels (pad at -400, -133, 133, 400 mV)
alter Vd dc = -0.8
op
let lv = v(outp) - v(outn)
set level0 = "$&lv"
let pad0 = v(inp) - v(inn)
set pad0 = "$&pad0"
alter Vd dc = -0.266667
op
let lv = v(outp) - v(outn)
set level1 = "$&lv"
alter Vd dc = 0.266667
op
let lv = v(outp) - v(outn)
set level2 = "$&lv"
alter Vd dc = 0.8
op
let level3 = v(outp) - v(outn)
let step = $level1 - $level0
if $level2 - $level1 < step
  let step = $level2 - $level1
end
if level3 - $level2 < step
  let step = level3 - $level2
end
let rlm = 3 * step / (level3 - $level0)
let outer_dc = 1000 * (level3 - $level0) / 2
let outer_pad = 1000 * (v(inp) - v(inn) - $pad0) / 2
let gain_lin = outer_dc / outer_pad
echo "rlm = $&rlm"
echo "outer_pad_mv = $&outer_pad"
echo "outer_dc_mv = $&outer_dc"
echo "dc_gain_lin = $&gain_lin"

* pair switched off: outputs must hold the common mode at any input
alter Voff dc = $vsup
alter Vd dc = -0.8
op
let dneg = abs(v(outp) - v(outn)) * 1000
set dneg = "$&dneg"
alter Vd dc = 0.8
op
let offdiff = abs(v(outp) - v(outn)) * 1000
if $dneg > offdiff
  let offdiff = $dneg
end
let cm_off = (v(outp) + v(outn)) / 2
echo "off_diff_mv = $&offdiff"
echo "off_cm_v = $&cm_off"
alter Voff dc = 0
alter Vd dc = 0

* gain at DC and 1 GHz for every boost code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = ($code - 2 * floor($code / 2)) * $vsup
  let b1 = (floor($code / 2) - 2 * floor($code / 4)) * $vsup
  let b2 = (floor($code / 4) - 2 * floor($code / 8)) * $vsup
  let b3 = floor($code / 8) * $vsup
  alter Vb0 dc = $&b0
  alter Vb1 dc = $&b1
  alter Vb2 dc = $&b2
  alter Vb3 dc = $&b3
  ac lin 1 1e5 1e5
  let glow = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set glow = "$&glow"
  ac lin 1 1e9 1e9
  let ghigh = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let bst = ghigh - $glow
  echo "boost_db_c$code = $&bst"
  if $code = 0
    echo "dc_gain_db_c0 = $glow"
    echo "peak_1g_db_c0 = $&ghigh"
  end
  if $code = 15
    echo "dc_gain_db_c15 = $glow"
    echo "peak_1g_db_c15 = $&ghigh"
    echo "boost_db = $&bst"
  end
end

* peak of the top code
ac dec 40 1e6 2e10
let gdb = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gmax = vecmax(gdb)
let fpeak = 0
let n = 0
while n < length(gdb)
  if gdb[n] = gmax
    let fpeak = frequency[n] / 1e9
  end
  let n = n + 1
end
echo "gain_max_db_c15 = $&gmax"
echo "peak_freq_ghz_c15 = $&fpeak"
.endc
.end
