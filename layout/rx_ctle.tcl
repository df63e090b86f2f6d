# ============================================================================
# rx_ctle.tcl    CTLE layout from the kit's device generators
# ============================================================================

drc off
snap internal
load rx_ctle_work
set out build/layout

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------

proc snapped {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Each via gets 0.06 um of its lower metal along y and of its upper metal
# along x, which meets the directional enclosure rules on columns and bands.
proc via1 {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] $y1 [expr {$x2 + 0.06}] $y2
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.06}] $y1 [expr {$x2 + 0.06}] $y2
    rect metal3 [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
    rect via2 $x1 $y1 $x2 $y2
}

proc via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal4 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect via3 $x1 $y1 $x2 $y2
}

# tap (li) to metal2
proc tapvia {x1 y1 x2 y2} {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect metal1 $x1 $y1 $x2 $y2
    via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

set count 0
proc place {device x y args} {
    global count
    incr count
    set name d$count
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bbox [box values]
    select clear
    return [lmap v $bbox {expr {$v / 200.0}}]
}

# ----------------------------------------------------------------------------
# Trunks in metal3 and the metal2 bands that tie to them
# ----------------------------------------------------------------------------

proc trunk {net x width y1 y2} {
    global trunks
    lappend trunks($net) [list $x $width]
    rect metal3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A band runs from xl to xr and on to the trunks of its net on the chosen
# side (left channel below x = 60 um, right channel above), with a via2 at
# each trunk.
proc band {net y1 y2 xl xr {side both}} {
    global trunks
    foreach t $trunks($net) {
        lassign $t x width
        if {($side eq "left" && $x > 60.0) || ($side eq "right" && $x < 60.0)} { continue }
        set xl [expr {min($xl, $x - $width / 2.0)}]
        set xr [expr {max($xr, $x + $width / 2.0)}]
        via2 [expr {$x - $width / 2.0 + 0.08}] $y1 [expr {$x + $width / 2.0 - 0.08}] $y2
    }
    rect metal2 $xl $y1 $xr $y2
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# pitch of the source and drain columns, and gate pad offsets above the
# diffusion edge (m1 pad bottom, poly head top)
proc pitch {l} { return [expr {$l < 0.2 ? 0.48 : 0.54}] }

# One row of devices at centre height y. Each entry of devices is
# {nf source drain gate}. Bands are {net low high} relative to y, inside the
# diffusion for sources and drains and above it for gates.
proc mosrow {device y w l x0 gap devices bands gates xl xr {side both}} {
    set p [pitch $l]
    set x $x0
    foreach entry $devices {
        lassign $entry nf source drain gate
        set bbox [place $device $x [expr {$y - $w / 2.0 - 0.44}] w $w l $l nf $nf guard 0]
        set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
        set x [expr {[lindex $bbox 2] + $gap}]

        # source and drain columns
        for {set i 0} {$i <= $nf} {incr i} {
            set xc [expr {$cx + ($i - $nf / 2.0) * $p}]
            set net [expr {$i % 2 ? $drain : $source}]
            set hit 0
            foreach b $bands {
                lassign $b bnet lo hi
                if {$bnet eq $net} {
                    via1 [expr {$xc - 0.13}] [expr {$y + $lo}] [expr {$xc + 0.13}] [expr {$y + $hi}]
                    set hit 1
                }
            }
            if {!$hit} { error "no band for $net" }
        }

        # gates joined in poly at both ends, then a metal1 plate up to the band
        set g0 [expr {$cx - ($nf - 1) / 2.0 * $p}]
        set g1 [expr {$cx + ($nf - 1) / 2.0 * $p}]
        if {$nf > 1} {
            rect poly [expr {$g0 - 0.165}] [expr {$y + $w / 2.0 + 0.11}] [expr {$g1 + 0.165}] [expr {$y + $w / 2.0 + 0.44}]
            rect poly [expr {$g0 - 0.165}] [expr {$y - $w / 2.0 - 0.11}] [expr {$g1 + 0.165}] [expr {$y - $w / 2.0 - 0.44}]
            set t0 [expr {$g0 + $p}]
        } else {
            set t0 $g0
        }
        # the bottom pads are left over and need metal1 area of their own
        set b1 [expr {$nf > 1 ? $g1 - $p : $g1}]
        rect metal1 [expr {$g0 - 0.145}] [expr {$y - $w / 2.0 - 0.16}] [expr {$b1 + 0.145}] [expr {$y - $w / 2.0 - 0.55}]
        foreach b $gates {
            lassign $b bnet lo hi
            if {$bnet eq $gate} {
                rect metal1 [expr {$t0 - 0.145}] [expr {$y + $w / 2.0 + 0.16}] [expr {$g1 + 0.145}] [expr {$y + $hi}]
                via1 [expr {$t0 - 0.13}] [expr {$y + $lo}] [expr {$g1 + 0.13}] [expr {$y + $hi}]
            }
        }
    }
    foreach b [concat $bands $gates] {
        lassign $b net lo hi
        band $net [expr {$y + $lo}] [expr {$y + $hi}] $xl $xr $side
    }
    return [expr {$x - $gap}]
}

# Dummy devices: source, drain and gate tied to the tap column in local
# interconnect laid over the whole device.
proc dummy {device y w l x nf tapx} {
    set bbox [place $device $x [expr {$y - $w / 2.0 - 0.44}] w $w l $l nf $nf guard 0]
    lassign $bbox x1 y1 x2 y2
    set p [pitch $l]
    set cx [expr {($x1 + $x2) / 2.0}]
    set g0 [expr {$cx - ($nf - 1) / 2.0 * $p}]
    set g1 [expr {$cx + ($nf - 1) / 2.0 * $p}]
    rect poly [expr {$g0 - 0.165}] [expr {$y + $w / 2.0 + 0.11}] [expr {$g1 + 0.165}] [expr {$y + $w / 2.0 + 0.44}]
    rect poly [expr {$g0 - 0.165}] [expr {$y - $w / 2.0 - 0.11}] [expr {$g1 + 0.165}] [expr {$y - $w / 2.0 - 0.44}]
    rect locali [expr {min($x1, $tapx)}] $y1 [expr {max($x2, $tapx)}] $y2
    rect metal1 [expr {$g0 - 0.145}] [expr {$y + $w / 2.0 + 0.16}] [expr {$g1 + 0.145}] [expr {$y + $w / 2.0 + 0.39}]
    rect metal1 [expr {$g0 - 0.145}] [expr {$y - $w / 2.0 - 0.16}] [expr {$g1 + 0.145}] [expr {$y - $w / 2.0 - 0.39}]
    return $x2
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set rowx    36.0
set tapl    34.8
set tapr    71.6
set top     108.0

# left channel: net, centre, width and the rows that each trunk serves.
# Trunks are kept short, and a quiet net runs between the two sides of each
# pair, because capacitance from sp to sn (or tp to tn, or between the
# outputs) adds to C_S and lifts the boost at every code.
foreach {net x width y1 y2} {
    tp       2.0  2.0    0.0  49.0
    vss      5.0  2.8    0.0  $top
    tn       8.0  2.0    0.0  49.0
    dsrc    10.8  2.4   36.0  63.0
    sp      13.6  2.0   36.0 101.0
    vdd     16.4  2.4   36.0  $top
    sn      19.2  2.0   36.0 101.0
    outp    21.8  2.0   50.0  $top
    ibias   23.8  0.8    0.0  $top
    outn    25.8  2.0   50.0  $top
    ctle_on 27.8  0.8   47.0 106.0
    ctle_off 29.2 0.8   47.0  $top
    inp     30.6  0.8   57.0  $top
    vcm_c   32.0  0.8   57.0  73.0
    inn     33.4  0.8   57.0  $top
} {
    trunk $net $x $width $y1 [subst $y2]
}

# right channel, between the rows and the boost bank; boost pins on top
foreach {net x width y2} {
    sp      80.0  1.2  57.0
    boost0  81.3  0.6  $top
    boost1  82.3  0.6  $top
    sn      83.6  1.2  57.0
    boost2  84.9  0.6  $top
    boost3  85.9  0.6  $top
} {
    trunk $net $x $width 0.0 [subst $y2]
}

# ----------------------------------------------------------------------------
# Tails: 110 units of W 4u L 0.25u a side in five rows, the 20 uA unit in
# the middle row
# ----------------------------------------------------------------------------

set tailbands {{tp 1.15 1.85} {vss -0.3 1.0} {ibias -0.75 -0.45} {tn -1.85 -0.9}}
set tailgates {{ibias 2.6 3.2}}
set sidea {22 vss tp ibias}
set sideb {22 vss tn ibias}
set unit  {1 vss ibias ibias}
set tailrows [list \
    [list  4.0 [list $sidea $sideb]] \
    [list 11.0 [list $sideb $sidea]] \
    [list 18.0 [list $sidea $unit $sideb]] \
    [list 25.0 [list $sideb $sidea]] \
    [list 32.0 [list $sidea $sideb]]]
foreach row $tailrows {
    lassign $row y devices
    mosrow sky130_fd_pr__nfet_01v8 $y 4.0 0.25 $rowx 0.6 $devices $tailbands $tailgates $rowx $tapr
    tapvia $tapl [expr {$y - 0.3}] [expr {$tapl + 0.52}] [expr {$y + 1.0}]
}

# ----------------------------------------------------------------------------
# Tail steering: W 80u as 8 fingers of 10u, tall enough for bands that
# keep 2 mA (4 mA in dsrc while ctle_off is asserted) near 1.3 mA/um
# ----------------------------------------------------------------------------

mosrow sky130_fd_pr__nfet_01v8 42.5 10.0 0.15 $rowx 0.5 {
    {8 tp sp ctle_on} {8 tp dsrc ctle_off} {8 tn dsrc ctle_off} {8 tn sn ctle_on}
} {{tp 3.45 4.9} {sp 1.85 3.3} {vss 1.1 1.7} {sn -0.5 0.95} {tn -2.1 -0.65} {dsrc -4.9 -2.25}} \
  {{ctle_on 5.7 6.2} {ctle_off 6.45 6.95}} $rowx $tapr left

# ----------------------------------------------------------------------------
# Input pair: 12 units of 4 fingers in ABBA order, dummies at both ends
# ----------------------------------------------------------------------------

set a {4 sp outn inp}
set b {4 sn outp inn}
set x [dummy sky130_fd_pr__nfet_01v8_lvt 54.0 6.0 0.15 $rowx 2 $tapl]
set x [mosrow sky130_fd_pr__nfet_01v8_lvt 54.0 6.0 0.15 [expr {$x + 0.5}] 0.4 \
    [list $a $b $b $a $a $b $b $a $a $b $b $a] \
    {{outn 1.75 2.9} {sp 0.35 1.6} {vss -0.2 0.2} {sn -1.6 -0.35} {outp -2.9 -1.75}} \
    {{inp 3.6 4.1} {inn 4.35 4.85}} $rowx $tapr]
dummy sky130_fd_pr__nfet_01v8_lvt 54.0 6.0 0.15 [expr {$x + 0.5}] 2 [expr {$tapr + 0.52}]

# ----------------------------------------------------------------------------
# Dummy pair that holds the output common mode while ctle_off is asserted
# ----------------------------------------------------------------------------

set c {4 dsrc outp vcm_c}
set d {4 dsrc outn vcm_c}
mosrow sky130_fd_pr__nfet_01v8_lvt 63.0 6.0 0.15 [expr {$rowx + 1.75}] 0.4 \
    [list $c $d $d $c $c $d $d $c $c $d $d $c] \
    {{outp 1.6 2.9} {dsrc -0.9 1.45} {outn -2.9 -1.05}} {{vcm_c 3.6 4.1}} $rowx $tapr

# ----------------------------------------------------------------------------
# Substrate taps: a ring around the rows with a strip between rows
# ----------------------------------------------------------------------------

# Tap diffusion and li reach 0.13 um past the contacts of the outer ring,
# because the contact cuts at the corners move with the ring's size.
foreach layer {psubdiff locali} {
    rect $layer [expr {$tapl - 0.13}] 0.77 [expr {$tapl + 0.65}] 67.7
    rect $layer [expr {$tapr - 0.13}] 0.77 [expr {$tapr + 0.65}] 67.7
    rect $layer [expr {$tapl - 0.13}] 0.77 [expr {$tapr + 0.65}] 1.2
    rect $layer [expr {$tapl - 0.13}] 67.27 [expr {$tapr + 0.65}] 67.7
}
rect psubdiffcont $tapl 0.9 [expr {$tapl + 0.52}] 67.57
rect psubdiffcont $tapr 0.9 [expr {$tapr + 0.52}] 67.57
foreach y {0.9 7.7 14.7 21.7 28.7 35.7 50.0 59.1 67.4} {
    rect psubdiffcont $tapl $y [expr {$tapr + 0.52}] [expr {$y + 0.17}]
}

# ----------------------------------------------------------------------------
# Resistors: loads, R_S and the dummy pair's centre tap
# ----------------------------------------------------------------------------

set ry 85.0
set resbands {
    {outn 67.45 69.0} {vcm_c 69.2 69.6} {outp 69.8 71.5} {sn 71.7 72.2}
    {vdd 96.4 99.2} {sp 99.5 100.3} {inp 100.6 101.1} {inn 101.4 101.9}
}
proc bandrange {net} {
    global resbands
    foreach b $resbands { if {[lindex $b 0] eq $net} { return [lrange $b 1 2] } }
    error "no band for $net"
}

# The vdd band carries both loads (4 mA) and the output bands 2 mA each, so
# they are 2.8 um and 1.55 to 1.7 um wide to stay near 1.4 mA/um.

# Each resistor: device, width, length, bodies, centre x, top net, bottom net.
# The body is drawn 0.16 um shorter than l, and its contact head sits just
# beyond it.
foreach {device w l nx x topnet bottomnet} {
    sky130_fd_pr__res_high_po_5p73 5.73  3.65 2 43.0 vdd outn
    sky130_fd_pr__res_high_po_5p73 5.73  3.65 2 56.0 vdd outp
    sky130_fd_pr__res_high_po_5p73 5.73 15.2  2 69.0 sp  sn
    sky130_fd_pr__res_high_po_0p69 0.69 20.75 1 77.0 inp vcm_c
    sky130_fd_pr__res_high_po_0p69 0.69 20.75 1 79.0 inn vcm_c
} {
    set pitch [expr {$w + 0.48}]
    set width [expr {$nx * $w + ($nx - 1) * 0.48}]
    set half [expr {($l - 0.16) / 2.0}]
    place $device [expr {$x - $width / 2.0}] [expr {$ry - $half - 2.16}] l $l nx $nx guard 0
    set strip [expr {min($w - 0.3, 2.0) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set bx [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}]
        lassign [bandrange $topnet] lo hi
        rect metal1 [expr {$bx - $strip}] [expr {$ry + $half + 0.3}] [expr {$bx + $strip}] $hi
        via1 [expr {$bx - $strip}] $lo [expr {$bx + $strip}] $hi
        lassign [bandrange $bottomnet] lo hi
        rect metal1 [expr {$bx - $strip}] [expr {$ry - $half - 0.3}] [expr {$bx + $strip}] $lo
        via1 [expr {$bx - $strip}] $lo [expr {$bx + $strip}] $hi
    }
}
foreach b $resbands {
    lassign $b net lo hi
    band $net $lo $hi $rowx 80.0 left
}

# ----------------------------------------------------------------------------
# Enable inverter
# ----------------------------------------------------------------------------

set iy 105.0
band vss      [expr {$iy - 1.6}] [expr {$iy - 1.2}] $rowx 48.0 left
band vdd      [expr {$iy - 2.3}] [expr {$iy - 1.9}] $rowx 48.0 left
band ctle_on  [expr {$iy - 0.15}] [expr {$iy + 0.15}] $rowx 48.0 left
band ctle_off [expr {$iy + 1.2}] [expr {$iy + 1.6}] $rowx 48.0 left

# Both devices have their gate pad on top only, so the source column runs
# down to its band.
foreach {device w x source sourcelow sourcehigh head foot} {
    sky130_fd_pr__nfet_01v8 0.5 39.0 vss 1.6 1.2 0.44 0.13
    sky130_fd_pr__pfet_01v8 1.0 43.0 vdd 2.3 1.9 0.5  0.31
} {
    set bbox [place $device $x [expr {$iy - $w / 2.0 - $foot}] w $w l 0.15 nf 1 guard 0 botc 0]
    set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set cy [expr {[lindex $bbox 3] - $w / 2.0 - $head}]
    if {abs($cy - $iy) > 0.01} { error "$device centred at $cy" }
    set pad [expr {$device eq "sky130_fd_pr__pfet_01v8" ? 0.205 : 0.16}]
    via1 [expr {$cx + 0.11}] [expr {$iy - 0.13}] [expr {$cx + 0.37}] [expr {$iy + 0.13}]
    rect metal1 [expr {$cx - 0.355}] [expr {$iy - $sourcelow}] [expr {$cx - 0.125}] $iy
    via1 [expr {$cx - 0.37}] [expr {$iy - $sourcelow}] [expr {$cx - 0.11}] [expr {$iy - $sourcehigh}]
    rect metal1 [expr {$cx - 0.145}] [expr {$iy + $w / 2.0 + $pad}] [expr {$cx + 0.145}] [expr {$iy + 1.6}]
    via1 [expr {$cx - 0.13}] [expr {$iy + 1.2}] [expr {$cx + 0.13}] [expr {$iy + 1.6}]
}

# well and taps of the inverter
rect nwell 41.6 [expr {$iy - 1.0}] 45.6 [expr {$iy + 1.0}]
rect nsubdiffcont 44.2 [expr {$iy - 0.3}] 44.7 [expr {$iy + 0.3}]
rect mcon 44.28 [expr {$iy - 0.22}] 44.62 [expr {$iy + 0.22}]
rect metal1 44.2 [expr {$iy - 2.3}] 44.7 [expr {$iy + 0.3}]
via1 44.24 [expr {$iy - 2.3}] 44.66 [expr {$iy - 1.9}]
tapvia 37.2 [expr {$iy - 1.6}] 37.7 [expr {$iy - 1.2}]
rect psubdiffcont 37.2 [expr {$iy - 1.6}] 37.7 [expr {$iy + 0.4}]

# ----------------------------------------------------------------------------
# Boost bank: two halves in opposite orientation. Each half has a row of
# switches between a row of eight unit capacitors (the 8C branch) on one
# side and the 1C, 2C and 4C branches on the other.
# ----------------------------------------------------------------------------

set bankx 92.0
set slot  7.2
proc slotx {k} { global bankx slot; return [expr {$bankx + $k * $slot}] }

# One unit capacitor centred at x, y; returns the centre of its 4.1u square.
proc unitcap {x y} {
    set bbox [place sky130_fd_pr__cap_mim_m3_1 [expr {$x - 2.98}] [expr {$y - 2.25}] w 4.1 l 4.1 nx 1 ny 1]
    lassign $bbox x1 y1 x2 y2
    if {abs(($x1 + $x2) / 2.0 - $x) > 0.01 || abs(($y1 + $y2) / 2.0 - $y) > 0.01} {
        error "capacitor placed at $bbox"
    }
}

# dy shifts the half, top is the net of the top plates, common the net that
# the switches return to, bottom the prefix of the bottom-plate nets
proc half {dy top common} {
    set lowcap  [expr {$dy + 4.0}]
    set sy      [expr {$dy + 9.0}]
    set highcap [expr {$dy + 15.5}]

    # caps: slot ranges of the 1C, 2C and 4C branches below, 8C above
    foreach {first last} {0 0  1 2  3 6} {
        for {set k $first} {$k <= $last} {incr k} {
            unitcap [slotx $k] $lowcap
            if {$k < $last} {
                rect metal3 [expr {[slotx $k] + 2.9}] [expr {$lowcap - 2.25}] [expr {[slotx [expr {$k + 1}]] - 2.9}] [expr {$lowcap + 2.25}]
            }
            # top plate down to the bus
            rect metal4 [expr {[slotx $k] - 2.2}] [expr {$dy + 0.5}] [expr {[slotx $k] + 0.6}] [expr {$lowcap - 1.6}]
        }
    }
    for {set k 0} {$k < 8} {incr k} {
        unitcap [slotx $k] $highcap
        if {$k < 7} {
            rect metal3 [expr {[slotx $k] + 2.9}] [expr {$highcap - 2.25}] [expr {[slotx [expr {$k + 1}]] - 2.9}] [expr {$highcap + 2.25}]
        }
        rect metal4 [expr {[slotx $k] - 2.2}] [expr {$highcap + 1.6}] [expr {[slotx $k] + 0.6}] [expr {$dy + 18.8}]
    }

    # top-plate buses to the trunk of their net
    global trunks
    foreach {lo hi} [list $dy [expr {$dy + 1.0}] [expr {$dy + 18.3}] [expr {$dy + 19.3}]] {
        lassign [lindex $trunks($top) end] x w
        rect metal4 [expr {$x - $w / 2.0}] $lo [expr {[slotx 7] + 2.3}] $hi
        via3 [expr {$x - $w / 2.0 + 0.1}] [expr {$lo + 0.1}] [expr {$x + $w / 2.0 - 0.1}] [expr {$hi - 0.1}]
    }

    # switches: W 0.7u single fingers, source down to the common band,
    # drain up through a via stack to the branch strip in metal3
    foreach {code slots count drop} {0 0 1 low  1 1 2 low  2 4 4 low  3 7 8 high} {
        set centre [slotx $slots]
        set xs [expr {$centre - ($count - 1) * 0.6}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$xs + $i * 1.2}]
            set bbox [place sky130_fd_pr__nfet_01v8 [expr {$x - 0.385}] [expr {$sy - 0.48}] w 0.7 l 0.15 nf 1 guard 0 botc 0]
            set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
            set cy [expr {[lindex $bbox 3] - 0.35 - 0.44}]
            if {abs($cy - $sy) > 0.01} { error "switch centred at $cy" }
            via1 [expr {$cx + 0.11}] [expr {$sy - 0.13}] [expr {$cx + 0.37}] [expr {$sy + 0.13}]
            rect metal2 [expr {$cx + 0.06}] [expr {$sy - 0.2}] [expr {$cx + 0.42}] [expr {$sy + 0.2}]
            via2 [expr {$cx + 0.1}] [expr {$sy - 0.14}] [expr {$cx + 0.38}] [expr {$sy + 0.14}]
            rect metal1 [expr {$cx - 0.355}] [expr {$sy - 1.8}] [expr {$cx - 0.125}] $sy
            via1 [expr {$cx - 0.37}] [expr {$sy - 1.8}] [expr {$cx - 0.11}] [expr {$sy - 1.2}]
            set glo [expr {$sy + 1.0 + $code * 0.6}]
            rect metal1 [expr {$cx - 0.145}] [expr {$sy + 0.51}] [expr {$cx + 0.145}] [expr {$glo + 0.4}]
            via1 [expr {$cx - 0.13}] $glo [expr {$cx + 0.13}] [expr {$glo + 0.4}]
        }
        set x1 [expr {$xs - 0.3}]
        set x2 [expr {$xs + ($count - 1) * 1.2 + 0.7}]
        rect metal3 $x1 [expr {$sy - 0.3}] $x2 [expr {$sy + 0.3}]
        # The plate is widened by 1.5 um before the drop leaves it, because
        # other metal3 must keep 1.34 um from the MIM layer.
        if {$drop eq "low"} {
            rect metal3 [expr {$centre - 2.98}] [expr {$lowcap + 2.0}] [expr {$centre + 2.98}] [expr {$lowcap + 3.75}]
            rect metal3 [expr {$centre - 0.5}] [expr {$lowcap + 3.7}] [expr {$centre + 0.5}] [expr {$sy + 0.3}]
        } else {
            rect metal3 [expr {$centre - 2.98}] [expr {$highcap - 3.75}] [expr {$centre + 2.98}] [expr {$highcap - 2.0}]
            rect metal3 [expr {$centre - 0.5}] [expr {$sy - 0.3}] [expr {$centre + 0.5}] [expr {$highcap - 3.7}]
        }
    }
    band $common [expr {$sy - 1.8}] [expr {$sy - 1.2}] [slotx -0.4] [expr {[slotx 7] + 5.0}] right
    foreach code {0 1 2 3} {
        set glo [expr {$sy + 1.0 + $code * 0.6}]
        band boost$code $glo [expr {$glo + 0.4}] [slotx -0.4] [expr {[slotx 7] + 5.0}] right
    }
    rect psubdiff [expr {[slotx -0.4] - 0.2}] [expr {$sy - 1.0}] [expr {[slotx 7] + 5.2}] [expr {$sy - 0.83}]
    rect locali [expr {[slotx -0.4] - 0.2}] [expr {$sy - 1.0}] [expr {[slotx 7] + 5.2}] [expr {$sy - 0.83}]
    rect psubdiffcont [slotx -0.4] [expr {$sy - 1.0}] [expr {[slotx 7] + 5.0}] [expr {$sy - 0.83}]
}

half  0.0 sp sn
half 22.0 sn sp

# ----------------------------------------------------------------------------
# Pins and output
# ----------------------------------------------------------------------------

flatten rx_ctle
load rx_ctle
set index 0
foreach net {inp inn outp outn boost3 boost2 boost1 boost0 ctle_off ibias vdd vss} {
    lassign [lindex $trunks($net) 0] x width
    rect metal3 [expr {$x - $width / 2.0}] [expr {$top - 1.0}] [expr {$x + $width / 2.0}] $top
    label $net c metal3
    port make [incr index]
}
gds write $out/rx_ctle.gds
save $out/rx_ctle.mag

# ----------------------------------------------------------------------------
# Netlist for simulation: flat, capacitance only, parallel devices merged
# ----------------------------------------------------------------------------

# extract writes its .ext files where Magic runs
cd $out
flatten rx_ctle_flat
load rx_ctle_flat

# Inner nets are labelled as in the schematic, on their metal3 trunks and on
# the strips of the boost bank, because benches probe them by name.
foreach {net y} {tp 20.0 tn 20.0 sp 50.0 sn 50.0 dsrc 50.0 ctle_on 50.0 vcm_c 60.0} {
    lassign [lindex $trunks($net) 0] x width
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
}
foreach {prefix dy} {ca 0.0 cb 22.0} {
    foreach code {0 1 2 3} slots {0 1 4 7} {
        box values [slotx $slots]um [expr {$dy + 9.0}]um [slotx $slots]um [expr {$dy + 9.0}]um
        label $prefix$code c metal3
    }
}
set named {inp inn outp outn boost3 boost2 boost1 boost0 ctle_off ibias vdd vss
           tp tn sp sn dsrc ctle_on vcm_c ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3}

select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o rx_ctle_flat.spice

proc number {text} {
    array set scale {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.eE]+)([TGMkmunpf]?)$} $text -> mantissa suffix]} {
        error "rx_ctle_flat.spice: cannot read the value $text"
    }
    return [expr {$mantissa * ($suffix eq "" ? 1.0 : $scale($suffix))}]
}

# Magic writes each finger and each unit capacitor as a device of its own.
# Fingers with the same gate, bulk, size and pair of diffusion nets become one
# instance with m and mult, as the schematic writes them, so that the kit's
# mismatch still scales with the whole area. Each diffusion net keeps the
# junction area and perimeter that Magic gave it, spread evenly over the m
# copies. Resistors stay single instances, because ngspice loses m inside
# the kit's nested resistor subcircuits.
set source [open rx_ctle_flat.spice]
set lines [split [string map {"\n+" " "} [read $source]] "\n"]
close $source

set found 0
set groups {}
set single {}
set wiring {}
foreach line $lines {
    if {[regexp {^\.subckt rx_ctle_flat (.*)$} $line -> ports]} {
        set header ".subckt rx_ctle [regexp -all -inline {\S+} $ports]"
    }
    # Substrate capacitors carry a comment that ngspice does not need, and
    # cthresh 0 leaves empty capacitors between neighbours.
    if {[string match C* $line]} {
        if {![regexp {^C\S* (\S+) (\S+) (\S+)( \$ .*)?$} $line -> one other farads]} {
            error "rx_ctle_flat.spice: cannot read '$line'"
        }
        if {[number $farads] > 0} {
            lappend wiring [list {*}[lsort [list $one $other]] $farads]
        }
    }
    if {![regexp {^X\S+ (.*)$} $line -> body]} { continue }
    incr found
    set words [regexp -all -inline {\S+} $body]
    set at [lsearch -regexp $words {^sky130_fd_pr__}]
    set model [lindex $words $at]
    set nodes [lrange $words 0 [expr {$at - 1}]]
    array unset size
    foreach pair [lrange $words [expr {$at + 1}] end] {
        lassign [split $pair =] key text
        set size([string tolower $key]) $text
    }
    if {[info exists size(m)]} { error "rx_ctle_flat.spice: $model already has m" }

    if {[string match *fet_* $model]} {
        lassign $nodes drain gate source bulk
        set key [list $model $gate $bulk {*}[lsort [list $drain $source]] $size(w) $size(l)]
        foreach {net a p} [list $drain $size(ad) $size(pd) $source $size(as) $size(ps)] {
            if {![info exists area($key,$net)]} {
                set area($key,$net) 0.0
                set perimeter($key,$net) 0.0
            }
            set area($key,$net) [expr {$area($key,$net) + [number $a]}]
            set perimeter($key,$net) [expr {$perimeter($key,$net) + [number $p]}]
        }
    } elseif {[string match *cap_mim_* $model]} {
        set key [list $model {*}$nodes $size(w) $size(l)]
    } else {
        lappend single $body
        continue
    }
    if {![info exists instances($key)]} {
        lappend groups $key
        set instances($key) 0
    }
    incr instances($key)
}

# Sorted, so that the deck and its mismatch draw do not follow Magic's order,
# which changes from run to run.
set devices {}
set merged 0
foreach key [lsort $groups] {
    set m $instances($key)
    incr merged $m
    set copies [expr {$m > 1 ? " m=$m mult=$m" : ""}]
    if {[string match *fet_* [lindex $key 0]]} {
        lassign $key model gate bulk first second w l
        # a shorted dummy has one diffusion net, shared by drain and source
        set sides [expr {$first eq $second ? 2.0 : 1.0}]
        set junctions {}
        foreach net [list $first $second] side {d s} {
            lappend junctions [format "a$side=%.6g p$side=%.6g" \
                [expr {$area($key,$net) / $m / $sides}] [expr {$perimeter($key,$net) / $m / $sides}]]
        }
        lappend devices "$first $gate $second $bulk $model [join $junctions] w=$w l=$l$copies"
    } else {
        lassign $key model upper lower w l
        lappend devices "$upper $lower $model w=$w l=$l$copies"
    }
}
set devices [concat $devices [lsort $single]]

if {![info exists header] || $found == 0 || $merged + [llength $single] != $found} {
    puts stderr "rx_ctle.spice: [expr {$merged + [llength $single]}] of $found devices written"
    exit 1
}

# a label that missed its net leaves a device on a net with Magic's name
foreach device $devices {
    foreach word $device {
        if {[string match sky130_fd_pr__* $word]} { break }
        if {$word ni $named} {
            puts stderr "rx_ctle.spice: net $word has no name from the schematic"
            exit 1
        }
    }
}
set netlist [open rx_ctle.spice w]
puts $netlist "* rx_ctle, extracted by Magic with parallel devices merged by layout/rx_ctle.tcl"
puts $netlist $header
set index 0
foreach device $devices { puts $netlist "X[incr index] $device" }
set index 0
foreach wire [lsort $wiring] { puts $netlist "C[incr index] [join $wire]" }
puts $netlist ".ends"
close $netlist
quit -noprompt
