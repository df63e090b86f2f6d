v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
rx_slicer.sch    StrongARM slicer with reference pair and SR latch
==============================================================} -200 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -200 -800 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -760 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -720 0 0 {name=p3 lab=refp}
C {ipin.sym} -200 -680 0 0 {name=p4 lab=refn}
C {ipin.sym} -200 -640 0 0 {name=p5 lab=clk}
C {opin.sym} 2300 -600 0 0 {name=p6 lab=q}
C {opin.sym} 2300 -560 0 0 {name=p7 lab=qb}
C {iopin.sym} -200 -520 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -480 0 0 {name=p9 lab=vss}
T {StrongARM core} 0 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 320 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 320 400 0 0 {name=l13 lab=vss}
T {W 1u: 1.5 fF on clk} 360 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l14 lab=dl}
C {lab_pin.sym} 120 280 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 80 250 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 120 250 0 0 {name=l17 lab=vss}
T {W 1u: low kickback, offset left to the trim} 160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l18 lab=dl}
C {lab_pin.sym} 320 280 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 280 250 0 0 {name=l20 lab=refn}
C {lab_pin.sym} 320 250 0 0 {name=l21 lab=vss}
T {W 1u: low kickback, offset left to the trim} 360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l22 lab=dr}
C {lab_pin.sym} 620 280 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 580 250 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 620 250 0 0 {name=l25 lab=vss}
T {W 1u: low kickback, offset left to the trim} 660 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=dr}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 780 250 0 0 {name=l28 lab=refp}
C {lab_pin.sym} 820 250 0 0 {name=l29 lab=vss}
T {W 1u: low kickback, offset left to the trim} 860 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l30 lab=outl}
C {lab_pin.sym} 220 130 0 0 {name=l31 lab=dl}
C {lab_pin.sym} 180 100 0 0 {name=l32 lab=outr}
C {lab_pin.sym} 220 100 0 0 {name=l33 lab=vss}
T {W 1u: regeneration gm} 260 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l34 lab=outr}
C {lab_pin.sym} 720 130 0 0 {name=l35 lab=dr}
C {lab_pin.sym} 680 100 0 0 {name=l36 lab=outl}
C {lab_pin.sym} 720 100 0 0 {name=l37 lab=vss}
T {W 1u: regeneration gm} 760 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 220 -70 0 0 {name=l39 lab=outl}
C {lab_pin.sym} 180 -100 0 0 {name=l40 lab=outr}
C {lab_pin.sym} 220 -100 0 0 {name=l41 lab=vdd}
T {W 0.84u: latch pull-up} 260 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 720 -70 0 0 {name=l43 lab=outr}
C {lab_pin.sym} 680 -100 0 0 {name=l44 lab=outl}
C {lab_pin.sym} 720 -100 0 0 {name=l45 lab=vdd}
T {W 0.84u: latch pull-up} 760 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l47 lab=outl}
C {lab_pin.sym} -20 -100 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 20 -100 0 0 {name=l49 lab=vdd}
T {W 0.84u: precharge in 400 ps} 60 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l51 lab=outr}
C {lab_pin.sym} 880 -100 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 920 -100 0 0 {name=l53 lab=vdd}
T {W 0.84u: precharge in 400 ps} 960 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l55 lab=dl}
C {lab_pin.sym} -20 -350 0 0 {name=l56 lab=clk}
C {lab_pin.sym} 20 -350 0 0 {name=l57 lab=vdd}
T {W 0.42u: precharge, small dl cap} 60 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -380 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 920 -320 0 0 {name=l59 lab=dr}
C {lab_pin.sym} 880 -350 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 920 -350 0 0 {name=l61 lab=vdd}
T {W 0.42u: precharge, small dl cap} 960 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l62 lab=outr}
C {lab_pin.sym} 20 -570 0 0 {name=l63 lab=outl}
C {lab_pin.sym} -20 -600 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 20 -600 0 0 {name=l65 lab=vdd}
T {W 0.42u: equalizer, no memory of last decision} 60 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l66 lab=dr}
C {lab_pin.sym} 920 -570 0 0 {name=l67 lab=dl}
C {lab_pin.sym} 880 -600 0 0 {name=l68 lab=clk}
C {lab_pin.sym} 920 -600 0 0 {name=l69 lab=vdd}
T {W 0.42u: equalizer, no memory of last decision} 960 -585 0 0 0.2 0.2 {}
T {Output buffers} 1200 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l71 lab=sl}
C {lab_pin.sym} 1180 -600 0 0 {name=l72 lab=outl}
C {lab_pin.sym} 1220 -600 0 0 {name=l73 lab=vdd}
T {W 0.42u: small load on outl, outr} 1260 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 0 {name=l74 lab=sl}
C {lab_pin.sym} 1220 -420 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1180 -450 0 0 {name=l76 lab=outl}
C {lab_pin.sym} 1220 -450 0 0 {name=l77 lab=vss}
T {W 0.42u: small load on outl, outr} 1260 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 -220 0 0 {name=l79 lab=sr}
C {lab_pin.sym} 1180 -250 0 0 {name=l80 lab=outr}
C {lab_pin.sym} 1220 -250 0 0 {name=l81 lab=vdd}
T {W 0.42u: small load on outl, outr} 1260 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l82 lab=sr}
C {lab_pin.sym} 1220 -70 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l84 lab=outr}
C {lab_pin.sym} 1220 -100 0 0 {name=l85 lab=vss}
T {W 0.42u: small load on outl, outr} 1260 -85 0 0 0.2 0.2 {}
T {SR latch} 1600 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 -570 0 0 {name=l87 lab=q}
C {lab_pin.sym} 1580 -600 0 0 {name=l88 lab=outl}
C {lab_pin.sym} 1620 -600 0 0 {name=l89 lab=vdd}
T {W 0.42u: sets q, more gives hysteresis} 1660 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -450 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1620 -420 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 -450 0 0 {name=l92 lab=sr}
C {lab_pin.sym} 1620 -450 0 0 {name=l93 lab=vss}
T {W 0.84u: resets q over the keeper} 1660 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1620 -220 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 1580 -250 0 0 {name=l96 lab=outr}
C {lab_pin.sym} 1620 -250 0 0 {name=l97 lab=vdd}
T {W 0.42u: sets q, more gives hysteresis} 1660 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 1620 -70 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l100 lab=sl}
C {lab_pin.sym} 1620 -100 0 0 {name=l101 lab=vss}
T {W 0.84u: resets q over the keeper} 1660 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=M24 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1920 -570 0 0 {name=l103 lab=q}
C {lab_pin.sym} 1880 -600 0 0 {name=l104 lab=qb}
C {lab_pin.sym} 1920 -600 0 0 {name=l105 lab=vdd}
T {L 0.3u: weak keeper} 1960 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -450 0 0 {name=M25 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -480 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1920 -420 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1880 -450 0 0 {name=l108 lab=qb}
C {lab_pin.sym} 1920 -450 0 0 {name=l109 lab=vss}
T {L 0.3u: weak keeper} 1960 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 0 {name=M26 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1920 -220 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 1880 -250 0 0 {name=l112 lab=q}
C {lab_pin.sym} 1920 -250 0 0 {name=l113 lab=vdd}
T {L 0.3u: weak keeper} 1960 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M27 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 1920 -70 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1880 -100 0 0 {name=l116 lab=q}
C {lab_pin.sym} 1920 -100 0 0 {name=l117 lab=vss}
T {L 0.3u: weak keeper} 1960 -85 0 0 0.2 0.2 {}
