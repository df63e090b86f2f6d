term_z: differential resistance and side capacitance of rx_term
* ============================================================================
* term_z.sp    Termination resistance and capacitance a side
* ============================================================================

* vcm_in held at the bias block's 0.65 vdd, which sets the pad bias of the
* ESD junctions
Vdd      vdd    0  {vdd}
Vcm      vcm_in 0  {0.65 * vdd}

* differential test current, 1 A in at inp and out at inn
Ip       0      inp  dc 0 ac 1 0
In       0      inn  dc 0 ac 1 180

Xterm    inp inn vcm_in vdd 0 rx_term

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac dec 1 1meg 1g

* the tap is a virtual ground, so each side is one leg beside its capacitance
let zdiff = v(inp) - v(inn)
let rdiff = real(zdiff[0])
let yside = 1 / v(inp)
let last = length(yside) - 1
let cside = imag(yside[last]) / (2 * pi * frequency[last]) * 1e15
echo "term_rdiff_ohm = $&rdiff"
echo "term_cside_ff = $&cside"
.endc
.end
