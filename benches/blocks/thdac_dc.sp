thdac_dc: rx_thdac transfer over all codes, INL, common mode, supply
* ============================================================================
* thdac_dc.sp    rx_thdac DC sweep of all 128 codes
* ============================================================================

.param code = 0
.param bit6 = {floor(code / 64) - 2 * floor(code / 128)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* ----------------------------------------------------------------------------
* Supplies and common-mode reference
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vcm   vcms  0 {vdd - 0.5}
Rcm   vcms  vcm_ref 10

* ----------------------------------------------------------------------------
* Bias current, 1.2 V across a res_high_po replica as in rx_bias
* ----------------------------------------------------------------------------

* The replica makes ibias follow both the sheet resistance corner and the
* resistor's temperature coefficient, so I x R of the DAC stays constant.
Vrep  reptop 0 1.2
Xrep  reptop repbot vss sky130_fd_pr__res_high_po W=1.41 L=259.5 mult=1 m=1
Vrepm repbot 0 0
Fbias 0 ibias Vrepm 1

* ----------------------------------------------------------------------------
* Code bits from the logic and the DAC
* ----------------------------------------------------------------------------

Vc6   code6 0 {vdd * bit6}
Vc5   code5 0 {vdd * bit5}
Vc4   code4 0 {vdd * bit4}
Vc3   code3 0 {vdd * bit3}
Vc2   code2 0 {vdd * bit2}
Vc1   code1 0 {vdd * bit1}
Vc0   code0 0 {vdd * bit0}

Xdut  code6 code5 code4 code3 code2 code1 code0 vcm_ref refp refn ibias vdd vss rx_thdac

.control
set num_threads=1
option noinit

* sweep every code
let diff = vector(128) * 0
let cm = vector(128) * 0
let idd = vector(128) * 0
let k = 0
while k < 128
  alterparam code = $&k
  reset
  op
  let diff[k] = v(refp) - v(refn)
  let cm[k] = (v(refp) + v(refn)) / 2 - v(vcm_ref)
  let idd[k] = -i(Vdd)
  let k = k + 1
end

* step and endpoint INL
let codes = vector(128)
let step = (diff[127] - diff[0]) / 127
let line = diff[0] + step * codes
let inl = abs(diff - line)
let step_mv = step * 1e3
let inl_mv = vecmax(inl) * 1e3
let zero_mv = (diff[63] + diff[64]) / 2 * 1e3
let full_scale_mv = (diff[127] - diff[0]) * 1e3
let dnl_mv = vecmax(abs(diff[1,127] - diff[0,126] - step)) * 1e3
let cmsel = vector(3)
let cmsel[0] = abs(cm[0])
let cmsel[1] = abs(cm[64])
let cmsel[2] = abs(cm[127])
let cm_offset_mv = vecmax(cmsel) * 1e3
let cm_worst_all_mv = vecmax(abs(cm)) * 1e3
let idd_ua = vecmax(idd) * 1e6
let ibias_ua = i(Vrepm) * 1e6
echo "step_mv = $&step_mv"
echo "inl_mv = $&inl_mv"
echo "dnl_mv = $&dnl_mv"
echo "zero_mv = $&zero_mv"
echo "full_scale_mv = $&full_scale_mv"
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_worst_all_mv = $&cm_worst_all_mv"
echo "supply_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
.endc

.end
