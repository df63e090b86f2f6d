v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rx_tspc_dff.sch    TSPC flip-flop, positive edge
============================================================} -200 -450 0 0 0.4 0.4 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -210 0 0 {name=p2 lab=clk}
C {opin.sym} -200 -170 0 0 {name=p3 lab=q}
C {opin.sym} -200 -130 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l2 lab=x1}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=d}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
T {W 0.84u: a rises within half a period} 160 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 520 -170 0 0 {name=l6 lab=a}
C {lab_pin.sym} 480 -200 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 520 -200 0 0 {name=l8 lab=vdd}
T {W 0.84u: a rises within half a period} 460 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=a}
C {lab_pin.sym} 820 -170 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l11 lab=d}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=vss}
T {W 0.42u: minimum, light d load} 760 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1120 -170 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1080 -200 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 1120 -200 0 0 {name=l16 lab=vdd}
T {W 0.84u: precharges b within half a period} 1060 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1420 -170 0 0 {name=l18 lab=y1}
C {lab_pin.sym} 1380 -200 0 0 {name=l19 lab=a}
C {lab_pin.sym} 1420 -200 0 0 {name=l20 lab=vss}
T {W 1.0u: b falls in 50 ps at ss} 1360 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l21 lab=y1}
C {lab_pin.sym} 1720 -170 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1680 -200 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 1720 -200 0 0 {name=l24 lab=vss}
T {W 1.0u: b falls in 50 ps at ss} 1660 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=M7 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 220 90 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 180 60 0 0 {name=l27 lab=b}
C {lab_pin.sym} 220 60 0 0 {name=l28 lab=vdd}
T {W 1.2u: qb rise sets tcq of falling q} 160 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 520 90 0 0 {name=l30 lab=y2}
C {lab_pin.sym} 480 60 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 520 60 0 0 {name=l32 lab=vss}
T {W 0.84u: weaker than b pull-down, small q glitch} 460 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l33 lab=y2}
C {lab_pin.sym} 820 90 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 780 60 0 0 {name=l35 lab=b}
C {lab_pin.sym} 820 60 0 0 {name=l36 lab=vss}
T {W 0.84u: weaker than b pull-down, small q glitch} 760 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 90 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1080 60 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 1120 60 0 0 {name=l40 lab=vdd}
T {W 1.5u: drives a toggle clock pin} 1060 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=M11 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1420 90 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1380 60 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 1420 60 0 0 {name=l44 lab=vss}
T {W 0.75u: drives a toggle clock pin} 1360 105 0 0 0.2 0.2 {}
