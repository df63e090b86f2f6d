v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rx_clkbuf.sch    Tapered clock buffer, four inverters
============================================================} -200 -450 0 0 0.4 0.4 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=clk_in}
C {opin.sym} -200 -210 0 0 {name=p2 lab=clk_out}
C {iopin.sym} -200 -170 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l2 lab=x1}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=clk_in}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
T {W 1.0u: duty cycle within 0.5 %} 160 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 520 -170 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 480 -200 0 0 {name=l7 lab=clk_in}
C {lab_pin.sym} 520 -200 0 0 {name=l8 lab=vss}
T {W 0.42u: minimum, 2 fF on the 50 ohm source} 460 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MP2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 90 0 0 {name=l10 lab=x2}
C {lab_pin.sym} 180 60 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=vdd}
T {W 2.5u: duty cycle within 0.5 %} 160 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 520 90 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 520 60 0 0 {name=l16 lab=vss}
T {W 1.0u: fanout 2.5} 460 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MP3 L=0.15 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 350 0 0 {name=l18 lab=x3}
C {lab_pin.sym} 180 320 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 220 320 0 0 {name=l20 lab=vdd}
T {W 2.5u x 4: duty cycle within 0.5 %} 160 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MN3 L=0.15 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l21 lab=x3}
C {lab_pin.sym} 520 350 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 520 320 0 0 {name=l24 lab=vss}
T {W 2.0u x 2: fanout 4} 460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=MP4 L=0.15 W=3.0 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 220 610 0 0 {name=l26 lab=clk_out}
C {lab_pin.sym} 180 580 0 0 {name=l27 lab=x3}
C {lab_pin.sym} 220 580 0 0 {name=l28 lab=vdd}
T {W 3.0u x 10: 210 fF rises in 90 ps at ss} 160 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=MN4 L=0.15 W=2.0 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l29 lab=clk_out}
C {lab_pin.sym} 520 610 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 480 580 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 520 580 0 0 {name=l32 lab=vss}
T {W 2.0u x 7: fanout 3, 210 fF falls in 63 ps at ss} 460 625 0 0 0.2 0.2 {}
