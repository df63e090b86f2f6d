# ============================================================================
# rx_term.tcl    100 ohm line termination drawn in Magic
# ============================================================================
# Run from the project root by make layout. Every wire is drawn below, and the
# devices come from the PDK's own generators. Units are microns.

set out build/layout

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack from metal $from up to metal $to, metals grown 0.1 um around the cuts
proc vias {from to x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts   {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect [lindex $metals $level]              [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Legs: one row of ten L 2.3u segments, D A B B A A B B A D, with a shared
# guard ring. A is inp, B is inn, D are dummies tied to vss.
set leg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
             w 5.73 l 2.3 nx 10 guard 1 viagl 100 viagr 100]
set feed [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
             w 5.73 l 6.0 nx 1 guard 1 viagl 100 viagr 100]
# makecell skips the dialog's 30 um limit, which the rules do not have
set bypass [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
             w 31.5 l 31.5]
set up_diode [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 \
             w 2.63 l 12.37 viagl 100 viagr 100]
set down_diode [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 \
             w 2.63 l 12.37 viagl 100 viagr 100]

load rx_term -silent
select top cell

place $leg        xlegs   0     0
place $feed       xfeed   26    16.5
place $bypass     xbypass -4    26.7
place $up_diode   xd1    -28   -26
place $down_diode xd2    -21   -26
place $down_diode xd4     21   -26
place $up_diode   xd3     28   -26

# ----------------------------------------------------------------------------
# Legs to the pad strips and the tap
# ----------------------------------------------------------------------------

set order {D A B B A A B B A D}
set pitch 6.21
set first -27.945

# Pad strips 4 um wide for the line current, inp on metal3 and inn on metal2.
# The inn stubs pass under inp 2 um wide, which keeps inp to inn small.
rect metal3 -40   -10 23.9 -6
rect metal2 -17.6 -16 40   -12
rect metal2 -24.6   6 28.5  9

for {set i 0} {$i < 10} {incr i} {
    set x [expr {$first + $i * $pitch}]
    set left  [expr {$x - 2.0}]
    set right [expr {$x + 2.0}]
    switch [lindex $order $i] {
        A {
            rect metal1 $left -10 $right -2
            vias 1 3 [expr {$left + 0.2}] -9.8 [expr {$right - 0.2}] -6.2
        }
        B {
            rect metal1 $left -5.5 $right -2
            rect metal1 [expr {$x - 1.0}] -11 [expr {$x + 1.0}] -5.5
            rect metal1 $left -16 $right -11
            vias 1 2 [expr {$left + 0.2}] -15.8 [expr {$right - 0.2}] -12.2
        }
        D {
            # both heads to the guard ring beside them
            set ring [expr {$i == 0 ? -31.49 : 31.49}]
            set edge [expr {$i == 0 ? -30.7 : 30.7}]
            rect metal1 [expr {min($ring, $edge)}] 1.5 [expr {max($ring, $edge)}] 2.8
            rect metal1 [expr {min($ring, $edge)}] -2.8 [expr {max($ring, $edge)}] -1.5
            continue
        }
    }
    rect metal1 $left 2 $right 9
    vias 1 2 [expr {$left + 0.2}] 6.2 [expr {$right - 0.2}] 8.8
}

# ----------------------------------------------------------------------------
# Tap to the feed resistor and the MIM top plate
# ----------------------------------------------------------------------------

# feed: bottom head to the tap strip, top head up to the vcm_in pin
rect metal1 24.2 8 28 13.5
vias 1 2 24.4 6.2 27.8 8.8
rect metal1 24 19.5 28 25
vias 1 2 24.2 21.8 27.8 24.8
rect metal2 24 21.5 28 45

# MIM top plate down to the tap strip through via2 and via3
rect metal4 -1.0 9 1.0 11.6
rect metal4 -1.5 5.5 1.5 9.2
vias 2 4 -0.5 6.2 0.5 8.8

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# vdd and vss buses on metal2, vss also on metal4 up both sides
rect metal2 -40 -39 40 -36
rect metal2 -40 -45 40 -42
rect metal4 -35.5 -45 -32.2 43
rect metal4  32.2 -45  35.5 43
vias 2 4 -35.3 -44.8 -32.4 -42.2
vias 2 4  32.4 -44.8  35.3 -42.2

# leg guard ring to both vss columns
rect metal1 -35.5 -1 -31.26 1
rect metal1  31.26 -1 35.5 1
vias 1 4 -35.3 -0.8 -32.4 0.8
vias 1 4  32.4 -0.8  35.3 0.8

# feed guard ring (right side) to the right vss column
rect metal1 29 15.5 35.5 17.5
vias 1 4 32.4 15.7 35.3 17.3

# MIM bottom plate (metal4 strip on its right) to the right vss column
rect metal4 12.18 38 35.5 41

# ----------------------------------------------------------------------------
# ESD diodes
# ----------------------------------------------------------------------------

# pad side: inp drops on metal3, inn drops on metal2, to the diode centres
foreach x {-28 -21} {
    rect metal3 [expr {$x - 1.2}] -21.8 [expr {$x + 1.2}] -6
    vias 1 3 [expr {$x - 1.0}] -21.6 [expr {$x + 1.0}] -20.2
}
foreach x {21 28} {
    rect metal2 [expr {$x - 1.2}] -21.8 [expr {$x + 1.2}] -12
    vias 1 2 [expr {$x - 1.0}] -21.6 [expr {$x + 1.0}] -20.2
}

# pd2nw: n ring to vdd from its bottom, outer p ring to vss on both sides
foreach x {-28 28} {
    rect metal1 [expr {$x - 1.855}] -32.95 [expr {$x + 1.855}] -32.525
    rect metal1 [expr {$x - 1.0}] -39 [expr {$x + 1.0}] -32.525
    vias 1 2 [expr {$x - 0.8}] -38.8 [expr {$x + 0.8}] -36.2
    foreach side {-1 1} {
        set inner [expr {$x + $side * 2.315}]
        set outer [expr {$x + $side * 3.5}]
        rect metal1 [expr {min($inner, $outer)}] -45 [expr {max($inner, $outer)}] -26
    }
    vias 1 2 [expr {$x - 3.3}] -44.8 [expr {$x - 2.6}] -42.2
    vias 1 2 [expr {$x + 2.6}] -44.8 [expr {$x + 3.3}] -42.2
}

# pw2nd: p ring to vss from its bottom
foreach x {-21 21} {
    rect metal1 [expr {$x - 1.855}] -32.95 [expr {$x + 1.855}] -32.525
    rect metal1 [expr {$x - 1.0}] -45 [expr {$x + 1.0}] -32.525
    vias 1 2 [expr {$x - 0.8}] -44.8 [expr {$x + 0.8}] -42.2
}

# ----------------------------------------------------------------------------
# Pins and output
# ----------------------------------------------------------------------------

pin inp    metal3 -40 -10 -38  -6
pin inn    metal2  38 -16  40 -12
pin vcm_in metal2  24  43  28  45
pin vdd    metal2 -40 -39 -38 -36
pin vss    metal2 -40 -45 -38 -42
box values -10um 6um -9um 9um
label tap c metal2

set cells [list rx_term $leg $feed $bypass $up_diode $down_diode]
foreach cell $cells {cellname filepath $cell $out}
writeall force {*}$cells
gds write $out/rx_term.gds

# ----------------------------------------------------------------------------
# Netlist for simulation: flat, capacitance only, as the sign-off extracts it
# ----------------------------------------------------------------------------

# extract writes its .ext files where Magic runs
cd $out
flatten rx_term_flat
load rx_term_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o rx_term_flat.spice

# Junctions get rs_int=0, as in the PDK's own ESD wrapper. The plain models
# divide 600e-12 or 981e-12 ohm by the area in um2, and the internal node of
# that series resistance stalls transient runs. Magic writes the area and
# perimeter here in um2 x 1e12 and um x 1e6.
set source [open rx_term_flat.spice]
set netlist [open rx_term.spice w]
set junctions 0
while {[gets $source line] >= 0} {
    if {[regexp {^(X\S+ \S+ \S+ sky130_fd_pr__diode_\S+) perim=(\S+) area=(\S+)$} $line -> device perim area]} {
        set line [format "%s area=%.6g perim=%.6g rs_int=0" $device [expr {$area * 1e-12}] [expr {$perim * 1e-6}]]
        incr junctions
    }
    puts $netlist [regsub {rx_term_flat} $line rx_term]
}
close $source
close $netlist

# a junction left without rs_int would bring the stall back
if {$junctions != 4} {
    puts stderr "rx_term.spice: $junctions of 4 junctions rewritten"
    file delete rx_term.spice
    exit 1
}
quit -noprompt
