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
T {Split tails} 0 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.7 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l10 lab=tails}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 220 -300 0 0 {name=l13 lab=vss}
T {W 1u L 0.7u: weak tail, pair current set by the switch, not by the gate common mode} 260 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M2 L=0.7 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l14 lab=tailr}
C {lab_pin.sym} 220 -20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 -50 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 220 -50 0 0 {name=l17 lab=vss}
T {L 0.7u: matched to M1, so both pairs get the same gm} 260 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=0.3 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l18 lab=tails}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l20 lab=clkd}
C {lab_pin.sym} 220 200 0 0 {name=l21 lab=vss}
T {W 4u L 0.3u: full tail once the integration is done} 260 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M4 L=0.3 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l22 lab=tailr}
C {lab_pin.sym} 220 480 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 180 450 0 0 {name=l24 lab=clkd}
C {lab_pin.sym} 220 450 0 0 {name=l25 lab=vss}
T {L 0.3u: matched to M3} 260 465 0 0 0.2 0.2 {}
T {Tail delay} 1200 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M5 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 1420 -330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 1420 -300 0 0 {name=l29 lab=vdd}
T {L 0.5u: about 50 ps at ss} 1460 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 1420 -20 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1380 -50 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 1420 -50 0 0 {name=l33 lab=vss}
T {L 0.5u: about 50 ps at ss} 1460 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l34 lab=clkd}
C {lab_pin.sym} 1420 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l36 lab=clkb}
C {lab_pin.sym} 1420 200 0 0 {name=l37 lab=vdd}
T {drives both full tails} 1460 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l38 lab=clkd}
C {lab_pin.sym} 1420 480 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1380 450 0 0 {name=l40 lab=clkb}
C {lab_pin.sym} 1420 450 0 0 {name=l41 lab=vss}
T {drives both full tails} 1460 465 0 0 0.2 0.2 {}
T {Signal and reference pairs} 2400 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=M9 L=0.5 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 2620 -270 0 0 {name=l43 lab=tails}
C {lab_pin.sym} 2580 -300 0 0 {name=l44 lab=inp}
C {lab_pin.sym} 2620 -300 0 0 {name=l45 lab=vss}
T {W 4u L 0.5u: 4 mV a pair} 2660 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -50 0 0 {name=M10 L=0.5 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -80 0 0 {name=l46 lab=xc}
C {lab_pin.sym} 2620 -20 0 0 {name=l47 lab=tails}
C {lab_pin.sym} 2580 -50 0 0 {name=l48 lab=inn}
C {lab_pin.sym} 2620 -50 0 0 {name=l49 lab=vss}
T {W 4u L 0.5u: 4 mV a pair} 2660 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M11 L=0.5 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l50 lab=xb}
C {lab_pin.sym} 2620 230 0 0 {name=l51 lab=tailr}
C {lab_pin.sym} 2580 200 0 0 {name=l52 lab=refn}
C {lab_pin.sym} 2620 200 0 0 {name=l53 lab=vss}
T {equal to the signal pair} 2660 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 450 0 0 {name=M12 L=0.5 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 420 0 0 {name=l54 lab=xd}
C {lab_pin.sym} 2620 480 0 0 {name=l55 lab=tailr}
C {lab_pin.sym} 2580 450 0 0 {name=l56 lab=refp}
C {lab_pin.sym} 2620 450 0 0 {name=l57 lab=vss}
T {equal to the signal pair} 2660 465 0 0 0.2 0.2 {}
T {Cascodes} 3600 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -300 0 0 {name=M13 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 0 {name=l58 lab=dl}
C {lab_pin.sym} 3820 -270 0 0 {name=l59 lab=xa}
C {lab_pin.sym} 3780 -300 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 3820 -300 0 0 {name=l61 lab=vss}
T {keeps the latch swing off the inputs} 3860 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -50 0 0 {name=M14 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -80 0 0 {name=l62 lab=dr}
C {lab_pin.sym} 3820 -20 0 0 {name=l63 lab=xc}
C {lab_pin.sym} 3780 -50 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 3820 -50 0 0 {name=l65 lab=vss}
T {keeps the latch swing off the inputs} 3860 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=M15 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l66 lab=dl}
C {lab_pin.sym} 3820 230 0 0 {name=l67 lab=xb}
C {lab_pin.sym} 3780 200 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 3820 200 0 0 {name=l69 lab=vss}
T {keeps the latch swing off the inputs} 3860 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 450 0 0 {name=M16 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 420 0 0 {name=l70 lab=dr}
C {lab_pin.sym} 3820 480 0 0 {name=l71 lab=xd}
C {lab_pin.sym} 3780 450 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 3820 450 0 0 {name=l73 lab=vss}
T {keeps the latch swing off the inputs} 3860 465 0 0 0.2 0.2 {}
T {Latch} 0 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M17 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l74 lab=outl}
C {lab_pin.sym} 220 1130 0 0 {name=l75 lab=dl}
C {lab_pin.sym} 180 1100 0 0 {name=l76 lab=outr}
C {lab_pin.sym} 220 1100 0 0 {name=l77 lab=vss}
T {W 4u: regeneration gm, latch offset} 260 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1350 0 0 {name=M18 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1320 0 0 {name=l78 lab=outr}
C {lab_pin.sym} 220 1380 0 0 {name=l79 lab=dr}
C {lab_pin.sym} 180 1350 0 0 {name=l80 lab=outl}
C {lab_pin.sym} 220 1350 0 0 {name=l81 lab=vss}
T {W 4u: regeneration gm, latch offset} 260 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=M19 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l82 lab=outl}
C {lab_pin.sym} 220 1570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l84 lab=outr}
C {lab_pin.sym} 220 1600 0 0 {name=l85 lab=vdd}
T {W 3u: latch pull-up} 260 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1850 0 0 {name=M20 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1880 0 0 {name=l86 lab=outr}
C {lab_pin.sym} 220 1820 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 180 1850 0 0 {name=l88 lab=outl}
C {lab_pin.sym} 220 1850 0 0 {name=l89 lab=vdd}
T {W 3u: latch pull-up} 260 1865 0 0 0.2 0.2 {}
T {Precharge and equalizers} 1200 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=M21 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 0 {name=l90 lab=outl}
C {lab_pin.sym} 1420 1070 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l92 lab=clk}
C {lab_pin.sym} 1420 1100 0 0 {name=l93 lab=vdd}
T {W 2u: outl back to vdd within the half period} 1460 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1350 0 0 {name=M22 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1380 0 0 {name=l94 lab=outr}
C {lab_pin.sym} 1420 1320 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1380 1350 0 0 {name=l96 lab=clk}
C {lab_pin.sym} 1420 1350 0 0 {name=l97 lab=vdd}
T {W 2u: outr back to vdd within the half period} 1460 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=M23 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l98 lab=dl}
C {lab_pin.sym} 1420 1570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 1600 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 1420 1600 0 0 {name=l101 lab=vdd}
T {W 3u: recharges dl, the cascodes and the pair at 1.5 V common mode} 1460 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1850 0 0 {name=M24 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1880 0 0 {name=l102 lab=dr}
C {lab_pin.sym} 1420 1820 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1380 1850 0 0 {name=l104 lab=clk}
C {lab_pin.sym} 1420 1850 0 0 {name=l105 lab=vdd}
T {W 3u: recharges dr, the cascodes and the pair at 1.5 V common mode} 1460 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2100 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 0 {name=l106 lab=outl}
C {lab_pin.sym} 1420 2070 0 0 {name=l107 lab=outr}
C {lab_pin.sym} 1380 2100 0 0 {name=l108 lab=clk}
C {lab_pin.sym} 1420 2100 0 0 {name=l109 lab=vdd}
T {equalizer, no memory of last decision} 1460 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2350 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2380 0 0 {name=l110 lab=dl}
C {lab_pin.sym} 1420 2320 0 0 {name=l111 lab=dr}
C {lab_pin.sym} 1380 2350 0 0 {name=l112 lab=clk}
C {lab_pin.sym} 1420 2350 0 0 {name=l113 lab=vdd}
T {W 1u: equalizer, no memory of last decision} 1460 2365 0 0 0.2 0.2 {}
T {Output buffers} 2400 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=M27 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1130 0 0 {name=l114 lab=sl}
C {lab_pin.sym} 2620 1070 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2580 1100 0 0 {name=l116 lab=outl}
C {lab_pin.sym} 2620 1100 0 0 {name=l117 lab=vdd}
T {W 1.26u: trips at 0.54 vdd, sl rises fast} 2660 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1350 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1320 0 0 {name=l118 lab=sl}
C {lab_pin.sym} 2620 1380 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2580 1350 0 0 {name=l120 lab=outl}
C {lab_pin.sym} 2620 1350 0 0 {name=l121 lab=vss}
T {W 0.42u: sl starts low every cycle, so outl sees no state} 2660 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=M29 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1630 0 0 {name=l122 lab=sr}
C {lab_pin.sym} 2620 1570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2580 1600 0 0 {name=l124 lab=outr}
C {lab_pin.sym} 2620 1600 0 0 {name=l125 lab=vdd}
T {W 1.26u: trips at 0.54 vdd, sr rises fast} 2660 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1850 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1820 0 0 {name=l126 lab=sr}
C {lab_pin.sym} 2620 1880 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2580 1850 0 0 {name=l128 lab=outr}
C {lab_pin.sym} 2620 1850 0 0 {name=l129 lab=vss}
T {W 0.42u: sr starts low every cycle, so outr sees no state} 2660 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1100 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 0 {name=l130 lab=nl}
C {lab_pin.sym} 3020 1070 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2980 1100 0 0 {name=l132 lab=sl}
C {lab_pin.sym} 3020 1100 0 0 {name=l133 lab=vdd}
T {W 0.42u: nl back high within the precharge} 3060 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1350 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1320 0 0 {name=l134 lab=nl}
C {lab_pin.sym} 3020 1380 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2980 1350 0 0 {name=l136 lab=sl}
C {lab_pin.sym} 3020 1350 0 0 {name=l137 lab=vss}
T {W 0.84u: nl falls fast to set lq} 3060 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1600 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 0 {name=l138 lab=nr}
C {lab_pin.sym} 3020 1570 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2980 1600 0 0 {name=l140 lab=sr}
C {lab_pin.sym} 3020 1600 0 0 {name=l141 lab=vdd}
T {W 0.42u: nr back high within the precharge} 3060 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1850 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1820 0 0 {name=l142 lab=nr}
C {lab_pin.sym} 3020 1880 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2980 1850 0 0 {name=l144 lab=sr}
C {lab_pin.sym} 3020 1850 0 0 {name=l145 lab=vss}
T {W 0.84u: nr falls fast to set lqb} 3060 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1100 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1130 0 0 {name=l146 lab=hl}
C {lab_pin.sym} 3420 1070 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3380 1100 0 0 {name=l148 lab=nl}
C {lab_pin.sym} 3420 1100 0 0 {name=l149 lab=vdd}
T {W 0.84u: hl rises fast to reset lqb} 3460 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1350 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1320 0 0 {name=l150 lab=hl}
C {lab_pin.sym} 3420 1380 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3380 1350 0 0 {name=l152 lab=nl}
C {lab_pin.sym} 3420 1350 0 0 {name=l153 lab=vss}
T {W 0.42u: hl back low within the precharge} 3460 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1600 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1630 0 0 {name=l154 lab=hr}
C {lab_pin.sym} 3420 1570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 3380 1600 0 0 {name=l156 lab=nr}
C {lab_pin.sym} 3420 1600 0 0 {name=l157 lab=vdd}
T {W 0.84u: hr rises fast to reset lq} 3460 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1850 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1820 0 0 {name=l158 lab=hr}
C {lab_pin.sym} 3420 1880 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3380 1850 0 0 {name=l160 lab=nr}
C {lab_pin.sym} 3420 1850 0 0 {name=l161 lab=vss}
T {W 0.42u: hr back low within the precharge} 3460 1865 0 0 0.2 0.2 {}
T {SR latch} 4000 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1100 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1130 0 0 {name=l162 lab=lq}
C {lab_pin.sym} 4220 1070 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 4180 1100 0 0 {name=l164 lab=nl}
C {lab_pin.sym} 4220 1100 0 0 {name=l165 lab=vdd}
T {W 1.26u: sets lq, full-swing gate} 4260 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1350 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1320 0 0 {name=l166 lab=lq}
C {lab_pin.sym} 4220 1380 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 4180 1350 0 0 {name=l168 lab=hr}
C {lab_pin.sym} 4220 1350 0 0 {name=l169 lab=vss}
T {W 0.84u: resets lq, full-swing gate} 4260 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1600 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1630 0 0 {name=l170 lab=lqb}
C {lab_pin.sym} 4220 1570 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 4180 1600 0 0 {name=l172 lab=nr}
C {lab_pin.sym} 4220 1600 0 0 {name=l173 lab=vdd}
T {W 1.26u: sets lqb, full-swing gate} 4260 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1850 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1820 0 0 {name=l174 lab=lqb}
C {lab_pin.sym} 4220 1880 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 4180 1850 0 0 {name=l176 lab=hl}
C {lab_pin.sym} 4220 1850 0 0 {name=l177 lab=vss}
T {W 0.84u: resets lqb, full-swing gate} 4260 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2100 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 2130 0 0 {name=l178 lab=lq}
C {lab_pin.sym} 4220 2070 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 4180 2100 0 0 {name=l180 lab=lqb}
C {lab_pin.sym} 4220 2100 0 0 {name=l181 lab=vdd}
T {L 0.15u: keeper on light nodes, quick out of metastability} 4260 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2350 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 2320 0 0 {name=l182 lab=lq}
C {lab_pin.sym} 4220 2380 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 4180 2350 0 0 {name=l184 lab=lqb}
C {lab_pin.sym} 4220 2350 0 0 {name=l185 lab=vss}
T {L 0.15u: keeper on light nodes, quick out of metastability} 4260 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2600 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 2630 0 0 {name=l186 lab=lqb}
C {lab_pin.sym} 4220 2570 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 4180 2600 0 0 {name=l188 lab=lq}
C {lab_pin.sym} 4220 2600 0 0 {name=l189 lab=vdd}
T {L 0.15u: keeper on light nodes, quick out of metastability} 4260 2615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2850 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 2820 0 0 {name=l190 lab=lqb}
C {lab_pin.sym} 4220 2880 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 4180 2850 0 0 {name=l192 lab=lq}
C {lab_pin.sym} 4220 2850 0 0 {name=l193 lab=vss}
T {L 0.15u: keeper on light nodes, quick out of metastability} 4260 2865 0 0 0.2 0.2 {}
T {Output drivers} 4800 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1100 0 0 {name=M47 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1130 0 0 {name=l194 lab=q}
C {lab_pin.sym} 5020 1070 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 4980 1100 0 0 {name=l196 lab=lqb}
C {lab_pin.sym} 5020 1100 0 0 {name=l197 lab=vdd}
T {W 1.26u: drives the capture flop and the wire} 5060 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1350 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1320 0 0 {name=l198 lab=q}
C {lab_pin.sym} 5020 1380 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 4980 1350 0 0 {name=l200 lab=lqb}
C {lab_pin.sym} 5020 1350 0 0 {name=l201 lab=vss}
T {W 0.84u: drives the capture flop and the wire} 5060 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1600 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1630 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 5020 1570 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 4980 1600 0 0 {name=l204 lab=lq}
C {lab_pin.sym} 5020 1600 0 0 {name=l205 lab=vdd}
T {W 0.42u: qb has no load in the lane} 5060 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1850 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1820 0 0 {name=l206 lab=qb}
C {lab_pin.sym} 5020 1880 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4980 1850 0 0 {name=l208 lab=lq}
C {lab_pin.sym} 5020 1850 0 0 {name=l209 lab=vss}
T {W 0.42u: qb has no load in the lane} 5060 1865 0 0 0.2 0.2 {}
