v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
rx_ctle.sch    source-degenerated CTLE with boost bank
==================================================} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -380 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=boost3}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=boost2}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=boost1}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=boost0}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=ctle_off}
C {ipin.sym} -400 -140 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p12 lab=vss}
T {input pair and loads} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -200 0 0 {name=R1 L=3.65 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
T {L 3.65u with R6: R_L 137 ohm, I R_L 0.27 V} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 150 -200 0 0 {name=R6 L=3.65 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 150 -230 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 150 -170 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 130 -200 0 0 {name=l118 lab=vss}
T {other half of R_L, its own instance: ngspice drops m on this wrapper cell unless another line of the deck passes m to res_high_po} 190 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -200 0 0 {name=R2 L=3.65 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=vss}
T {L 3.65u with R7: as R1} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 450 -200 0 0 {name=R7 L=3.65 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 450 -230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 450 -170 0 0 {name=l120 lab=outp}
C {lab_pin.sym} 430 -200 0 0 {name=l121 lab=vss}
T {as R6} 490 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {W 144u nf 24: gm 31 mS, gm R_S / 2 near 7 (6 at ss), low Vgs for tail room} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
T {W 144u nf 24: gm 31 mS, gm R_S / 2 near 7 (6 at ss), low Vgs for tail room} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 150 100 0 0 {name=R3 L=15.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 150 70 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 150 130 0 0 {name=l16 lab=sn}
C {lab_pin.sym} 130 100 0 0 {name=l17 lab=vss}
T {L 15.2u with R8: R_S 467 ohm, DC gain near 0.51, outer level 140 to 210 mV} 190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 450 100 0 0 {name=R8 L=15.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 450 70 0 0 {name=l122 lab=sp}
C {lab_pin.sym} 450 130 0 0 {name=l123 lab=sn}
C {lab_pin.sym} 430 100 0 0 {name=l124 lab=vss}
T {as R6} 490 80 0 0 0.2 0.2 {}
T {boost bank, halves in opposite orientation} -400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=4.1 L=4.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l18 lab=sp}
C {lab_pin.sym} 0 330 0 0 {name=l19 lab=ca0}
T {4.1u square, 34 fF: half of the unit branch, zero kept with the larger R_S} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 390 0 0 {name=M10 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 360 0 0 {name=l20 lab=ca0}
C {lab_pin.sym} -40 390 0 0 {name=l21 lab=boost0}
C {lab_pin.sym} 0 420 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 0 390 0 0 {name=l23 lab=vss}
T {1 x W 0.7u: R_on C pole sets top-code boost, 9.3 dB at ss and 7.6 dB at ff} 20 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C2 model=cap_mim_m3_1 W=4.1 L=4.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l24 lab=sn}
C {lab_pin.sym} 0 530 0 0 {name=l25 lab=cb0}
T {other half, reversed} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 590 0 0 {name=M11 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 560 0 0 {name=l26 lab=cb0}
C {lab_pin.sym} -40 590 0 0 {name=l27 lab=boost0}
C {lab_pin.sym} 0 620 0 0 {name=l28 lab=sp}
C {lab_pin.sym} 0 590 0 0 {name=l29 lab=vss}
T {as above} 20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C3 model=cap_mim_m3_1 W=4.1 L=4.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l30 lab=sp}
C {lab_pin.sym} 300 330 0 0 {name=l31 lab=ca1}
T {2 x 4.1u square: half of the 2C branch} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 390 0 0 {name=M12 L=0.15 W=0.7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 360 0 0 {name=l32 lab=ca1}
C {lab_pin.sym} 260 390 0 0 {name=l33 lab=boost1}
C {lab_pin.sym} 300 420 0 0 {name=l34 lab=sn}
C {lab_pin.sym} 300 390 0 0 {name=l35 lab=vss}
T {2 x W 0.7u: as the unit branch} 320 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C4 model=cap_mim_m3_1 W=4.1 L=4.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l36 lab=sn}
C {lab_pin.sym} 300 530 0 0 {name=l37 lab=cb1}
T {other half, reversed} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 590 0 0 {name=M13 L=0.15 W=0.7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 560 0 0 {name=l38 lab=cb1}
C {lab_pin.sym} 260 590 0 0 {name=l39 lab=boost1}
C {lab_pin.sym} 300 620 0 0 {name=l40 lab=sp}
C {lab_pin.sym} 300 590 0 0 {name=l41 lab=vss}
T {as above} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C5 model=cap_mim_m3_1 W=4.1 L=4.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 600 330 0 0 {name=l43 lab=ca2}
T {4 x 4.1u square: half of the 4C branch} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 390 0 0 {name=M14 L=0.15 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 360 0 0 {name=l44 lab=ca2}
C {lab_pin.sym} 560 390 0 0 {name=l45 lab=boost2}
C {lab_pin.sym} 600 420 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 600 390 0 0 {name=l47 lab=vss}
T {4 x W 0.7u: as the unit branch} 620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C6 model=cap_mim_m3_1 W=4.1 L=4.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l48 lab=sn}
C {lab_pin.sym} 600 530 0 0 {name=l49 lab=cb2}
T {other half, reversed} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 590 0 0 {name=M15 L=0.15 W=0.7 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 560 0 0 {name=l50 lab=cb2}
C {lab_pin.sym} 560 590 0 0 {name=l51 lab=boost2}
C {lab_pin.sym} 600 620 0 0 {name=l52 lab=sp}
C {lab_pin.sym} 600 590 0 0 {name=l53 lab=vss}
T {as above} 620 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C7 model=cap_mim_m3_1 W=4.1 L=4.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l54 lab=sp}
C {lab_pin.sym} 900 330 0 0 {name=l55 lab=ca3}
T {8 x 4.1u square: half of the 8C branch} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 390 0 0 {name=M16 L=0.15 W=0.7 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 360 0 0 {name=l56 lab=ca3}
C {lab_pin.sym} 860 390 0 0 {name=l57 lab=boost3}
C {lab_pin.sym} 900 420 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 900 390 0 0 {name=l59 lab=vss}
T {8 x W 0.7u: as the unit branch} 920 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C8 model=cap_mim_m3_1 W=4.1 L=4.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l60 lab=sn}
C {lab_pin.sym} 900 530 0 0 {name=l61 lab=cb3}
T {other half, reversed} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 590 0 0 {name=M17 L=0.15 W=0.7 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 560 0 0 {name=l62 lab=cb3}
C {lab_pin.sym} 860 590 0 0 {name=l63 lab=boost3}
C {lab_pin.sym} 900 620 0 0 {name=l64 lab=sp}
C {lab_pin.sym} 900 590 0 0 {name=l65 lab=vss}
T {as above} 920 570 0 0 0.2 0.2 {}
T {tails and mirror} -400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M20 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l69 lab=vss}
T {W 4u L 0.25u: unit of the 20 uA mirror} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M21 L=0.25 W=4 nf=1 mult=110 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l70 lab=tp}
C {lab_pin.sym} 280 800 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 320 830 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l73 lab=vss}
T {110 units: 2 mA tail, Vdsat near 0.1 V} 340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M22 L=0.25 W=4 nf=1 mult=110 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l74 lab=tn}
C {lab_pin.sym} 580 800 0 0 {name=l75 lab=ibias}
C {lab_pin.sym} 620 830 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l77 lab=vss}
T {110 units: 2 mA tail, Vdsat near 0.1 V} 640 780 0 0 0.2 0.2 {}
T {tail steering} -400 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M23 L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l78 lab=sp}
C {lab_pin.sym} -20 1000 0 0 {name=l79 lab=ctle_on}
C {lab_pin.sym} 20 1030 0 0 {name=l80 lab=tp}
C {lab_pin.sym} 20 1000 0 0 {name=l81 lab=vss}
T {W 80u: 20 mV drop at 2 mA} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M24 L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l82 lab=sn}
C {lab_pin.sym} 280 1000 0 0 {name=l83 lab=ctle_on}
C {lab_pin.sym} 320 1030 0 0 {name=l84 lab=tn}
C {lab_pin.sym} 320 1000 0 0 {name=l85 lab=vss}
T {W 80u: 20 mV drop at 2 mA} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M25 L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l86 lab=dsrc}
C {lab_pin.sym} 580 1000 0 0 {name=l87 lab=ctle_off}
C {lab_pin.sym} 620 1030 0 0 {name=l88 lab=tp}
C {lab_pin.sym} 620 1000 0 0 {name=l89 lab=vss}
T {W 80u: as M23} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M26 L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l90 lab=dsrc}
C {lab_pin.sym} 880 1000 0 0 {name=l91 lab=ctle_off}
C {lab_pin.sym} 920 1030 0 0 {name=l92 lab=tn}
C {lab_pin.sym} 920 1000 0 0 {name=l93 lab=vss}
T {W 80u: as M23} 940 980 0 0 0.2 0.2 {}
T {dummy pair at the input common mode} -400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M27 L=0.15 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l94 lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=vcm_c}
C {lab_pin.sym} 20 1230 0 0 {name=l96 lab=dsrc}
C {lab_pin.sym} 20 1200 0 0 {name=l97 lab=vss}
T {W 144u nf 24: Vgs of the pair, so trim and mission CM agree} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=M28 L=0.15 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 280 1200 0 0 {name=l99 lab=vcm_c}
C {lab_pin.sym} 320 1230 0 0 {name=l100 lab=dsrc}
C {lab_pin.sym} 320 1200 0 0 {name=l101 lab=vss}
T {as M27} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1200 0 0 {name=R4 L=20.75 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 600 1230 0 0 {name=l103 lab=vcm_c}
C {lab_pin.sym} 580 1200 0 0 {name=l104 lab=vss}
T {W 0.69u L 20.75u: 10 kohm input centre tap, 0.69u as no drawn res_high_po is 1u wide} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1200 0 0 {name=R5 L=20.75 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l105 lab=inn}
C {lab_pin.sym} 800 1230 0 0 {name=l106 lab=vcm_c}
C {lab_pin.sym} 780 1200 0 0 {name=l107 lab=vss}
T {as R4} 840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l109 lab=ctle_off}
C {lab_pin.sym} 20 1430 0 0 {name=l110 lab=ctle_on}
C {lab_pin.sym} 20 1400 0 0 {name=l111 lab=vdd}
T {W 1u: enable inverter} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l112 lab=ctle_on}
C {lab_pin.sym} 280 1400 0 0 {name=l113 lab=ctle_off}
C {lab_pin.sym} 320 1430 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l115 lab=vss}
T {W 0.5u: enable inverter} 340 1380 0 0 0.2 0.2 {}
