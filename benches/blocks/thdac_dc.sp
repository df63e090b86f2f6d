thdac_dc: rx_thdac transfer over all codes at the real reference common mode
* ============================================================================
* thdac_dc.sp    rx_thdac DC sweep of all 128 codes on the real bias
* ============================================================================

.include spice/rx_pad.sp

.param code = 0
.param bit6 = {floor(code / 64) - 2 * floor(code / 128)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* ----------------------------------------------------------------------------
* Supply, bandgap reference, bias and the CTLE whose common mode vcm_ref copies
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vref   vrefsrc 0 1.2
Rref   vrefsrc vref 1k
Xbias  vref vcm_in vcm_ref ibias_ctle ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd 0 rx_bias
Xterm  padp padn vcm_in vdd 0 rx_term
Xpadp  padp   0 rx_pad
Xpadn  padn   0 rx_pad
Xctle  padp padn outp outn 0 0 0 0 0 ibias_ctle vdd 0 rx_ctle

* ----------------------------------------------------------------------------
* Code bits from the logic and the DAC, loaded by its slicer
* ----------------------------------------------------------------------------

Vc6    code6  0 {vdd * bit6}
Vc5    code5  0 {vdd * bit5}
Vc4    code4  0 {vdd * bit4}
Vc3    code3  0 {vdd * bit3}
Vc2    code2  0 {vdd * bit2}
Vc1    code1  0 {vdd * bit1}
Vc0    code0  0 {vdd * bit0}
Vddd   vddd   0 {vdd}
Xdut   code6 code5 code4 code3 code2 code1 code0 vcm_ref refp refn ibias0 vddd 0 rx_thdac
Vclk   clk    0 0
Xslc   outp outn refp refn clk q qb vdd 0 rx_slicer

.control
set num_threads=1
option noinit

* sweep every code
let diff = vector(128) * 0
let cm = vector(128) * 0
let idd = vector(128) * 0
let headroom = vector(4) * 0
let k = 0
while k < 128
  alterparam code = $&k
  reset
  op
  let diff[k] = v(refp) - v(refn)
  let cm[k] = (v(refp) + v(refn) - v(outp) - v(outn)) / 2
  let idd[k] = -i(Vddd)
  if k = 0 | k = 127
    let j = k / 127 * 2
    let headroom[j] = @m.xdut.xm52.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm52.msky130_fd_pr__pfet_01v8[vdsat]
    let headroom[j + 1] = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]
    let sink = @m.xdut.xm57.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm57.msky130_fd_pr__nfet_01v8[vdsat]
  end
  let k = k + 1
end

* step, endpoint INL and gain against 4 mV a code
let codes = vector(128)
let step = (diff[127] - diff[0]) / 127
let line = diff[0] + step * codes
let inl = abs(diff - line)
let step_mv = step * 1e3
let gain_error_pct = (step / 4e-3 - 1) * 100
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
let source_headroom_mv = vecmin(headroom) * 1e3
let sink_headroom_mv = sink * 1e3
let idd_ua = vecmax(idd) * 1e6
let vcm_ref_v = v(vcm_ref)
echo "step_mv = $&step_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "inl_mv = $&inl_mv"
echo "dnl_mv = $&dnl_mv"
echo "zero_mv = $&zero_mv"
echo "full_scale_mv = $&full_scale_mv"
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_worst_all_mv = $&cm_worst_all_mv"
echo "source_headroom_mv = $&source_headroom_mv"
echo "sink_headroom_mv = $&sink_headroom_mv"
echo "supply_ua = $&idd_ua"
echo "vcm_ref_v = $&vcm_ref_v"
.endc

.end
